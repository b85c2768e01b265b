// Sampler offset trims of every lane, found by one search
//
// At a trim start every code returns to zero and the search visits the samplers in turn, data even,
// data odd, edge even and edge odd of lane 0 first. The visited sampler takes the search's code
// while the others keep theirs, and the search counts only that sampler's bits of the words that its
// lane observes with cal settled. A failed lane is skipped, so a lane that never enters HS holds up
// the others only until the sequencer fails it.
module ermin_trim_control #(
  parameter int LANES = 4
) (
  input  logic                       wclk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [LANES-1:0]           failed,
  input  logic [LANES-1:0]           observe,
  input  logic [LANES-1:0][15:0]     data_word,
  input  logic [LANES-1:0][15:0]     edge_word,
  output logic [LANES-1:0][3:0][4:0] sampler_trim,
  output logic [LANES-1:0]           trim_done,
  output logic [LANES-1:0]           trim_saturated
);

  localparam int LANE_BITS = (LANES > 1) ? $clog2(LANES) : 1;

  logic [LANE_BITS-1:0] lane;
  logic [1:0]           sampler;
  logic                 active;
  logic                 launch;
  logic [LANE_BITS-1:0] lane_next;
  logic [1:0]           sampler_next;
  logic                 active_next;
  logic                 launch_next;
  logic                 advance;
  logic                 skip;
  logic [15:0]          word;
  logic [7:0]           bits;
  logic [4:0]           ones;
  logic                 seen;
  logic [4:0]           ones_held;
  logic                 seen_held;
  logic [4:0]           trim_next;
  logic                 done;
  logic                 saturated;
  logic                 last_sampler;
  logic                 last_lane;
  // trim, busy and the signed value are for a bench that drives the search alone
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]           trim;
  logic                 busy;
  logic signed [5:0]    trim_value;
  /* verilator lint_on UNUSEDSIGNAL */

  // the visited sampler's bits, even samplers on the even raw bits
  always_comb begin
    word = '0;
    seen = 1'b0;
    for (int each = 0; each < LANES; each++) begin
      if (LANE_BITS'(each) == lane) begin
        word = sampler[1] ? edge_word[each] : data_word[each];
        seen = observe[each];
      end
    end
    for (int bit_index = 0; bit_index < 8; bit_index++) bits[bit_index] = word[2 * bit_index + int'(sampler[0])];
    ones = 5'd0;
    for (int bit_index = 0; bit_index < 8; bit_index++) ones = ones + 5'(bits[bit_index]);
  end

  ermin_trim_search search (
    .wclk, .rst_n, .start(launch), .observe(active && !launch && seen_held), .ones(ones_held), .samples(5'd8),
    .trim, .trim_next, .trim_value, .busy, .done, .saturated
  );

  // The count goes to the search one word later, so that the lane's word, its choice and the count
  // are not on one path with the search's own arithmetic.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      ones_held <= '0;
      seen_held <= 1'b0;
    end else begin
      ones_held <= ones;
      seen_held <= seen;
    end
  end

  assign last_sampler = (sampler == 2'd3);
  assign last_lane    = (int'(lane) == LANES - 1);
  // The search's done still holds its last sampler's result in the word that launches the next.
  assign advance      = active && !launch && (failed[lane] || done);
  assign skip         = advance && failed[lane];

  always_comb begin
    lane_next    = lane;
    sampler_next = sampler;
    active_next  = active;
    launch_next  = 1'b0;
    if (start) begin
      lane_next    = '0;
      sampler_next = '0;
      active_next  = 1'b1;
      launch_next  = 1'b1;
    end else if (advance) begin
      if (!failed[lane] && !last_sampler) begin
        sampler_next = sampler + 2'd1;
        launch_next  = 1'b1;
      end else if (last_lane) begin
        active_next = 1'b0;
      end else begin
        lane_next    = lane + 1'b1;
        sampler_next = 2'd0;
        launch_next  = 1'b1;
      end
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      lane           <= '0;
      sampler        <= '0;
      active         <= 1'b0;
      launch         <= 1'b0;
      trim_done      <= '0;
      trim_saturated <= '0;
    end else begin
      lane    <= lane_next;
      sampler <= sampler_next;
      active  <= active_next;
      launch  <= launch_next;
      if (start) begin
        trim_done      <= '0;
        trim_saturated <= '0;
      end else if (advance && !failed[lane]) begin
        if (saturated)    trim_saturated[lane] <= 1'b1;
        if (last_sampler) trim_done[lane] <= 1'b1;
      end
    end
  end

  // The visited sampler follows the search's trim in the same word, so each code is a register that
  // loads the search's next trim. A skipped sampler returns to the zero of the start.
  for (genvar each = 0; each < LANES; each++) begin : lanes
    for (genvar visited = 0; visited < 4; visited++) begin : samplers
      always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n)
          sampler_trim[each][visited] <= 5'd0;
        else if (active_next && lane_next == LANE_BITS'(each) && sampler_next == 2'(visited))
          sampler_trim[each][visited] <= trim_next;
        else if (start || (skip && lane == LANE_BITS'(each) && sampler == 2'(visited)))
          sampler_trim[each][visited] <= 5'd0;
      end
    end
  end

endmodule
