// Register bus on wclk
//
// A write takes effect on the wclk edge at which reg_write is high, and a read returns its data on
// reg_rdata from the edge at which reg_read is high until the next read. Start and clear bits read
// back as zero, and the sticky lane status bits are cleared by writing ones to them.
module ermin_registers
  import ermin_pkg::*;
#(
  parameter int LANES = 4
) (
  input  logic                   wclk,
  input  logic                   rst_n,

  input  logic [7:0]             reg_addr,
  input  logic                   reg_write,
  // every register fits in the low byte or less
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]            reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                   reg_read,
  output logic [31:0]            reg_rdata,

  // settings and commands
  output logic                   train_start,
  output logic                   tracking_en,
  output logic [LANES-1:0]       error_clear,
  output logic [7:0]             filter_words,
  output logic [7:0]             gate_delay,
  output logic [7:0]             div_reset_words,
  output logic [7:0]             sync_timeout_words,
  output logic [7:0]             vote_threshold,
  output logic [7:0]             sweep_step,
  output logic [7:0]             window_words,
  output logic [7:0]             mismatch_limit,
  output logic [7:0]             lock_bursts,
  output logic [7:0]             eye_shift,
  output logic [7:0]             eye_min_words,
  output logic [4:0]             deskew_ratio,
  output logic [4:0]             phase_ratio,
  // the TRACK_GAIN register, 3:0 codes at full agreement and 7:4 the rate shift
  output logic [7:0]             track_gain,
  output logic [3:0]             track_steps_max,
  output logic [7:0]             edge_vote_words,
  output logic [7:0]             settle_words,

  // status
  input  train_phase_t           phase,
  input  logic [9:0]             coded,
  input  logic [8:0]             codee,
  input  logic [8:0]             edge_first,
  input  logic [8:0]             edge_second,
  input  logic signed [11:0]     offset_mean,
  input  logic [1:0]             clock_lp,
  input  logic                   clock_burst,
  input  logic [LANES-1:0][2:0] lane_state,
  input  logic [LANES-1:0]       failed,
  input  logic [LANES-1:0]       trained,
  input  logic [LANES-1:0][7:0]  flags,
  input  logic [LANES-1:0]       sync_timeout,
  input  logic [LANES-1:0]       aborted,
  input  logic [LANES-1:0]       late_entry,
  input  logic [LANES-1:0][31:0] error_total,
  input  logic [LANES-1:0][5:0]  deskew_data,
  input  logic [LANES-1:0][5:0]  deskew_edge,
  input  logic [LANES-1:0][3:0][4:0] phase_trim,
  input  logic [LANES-1:0][3:0][4:0] sampler_trim,
  input  logic [LANES-1:0][8:0]  lane_first,
  input  logic [LANES-1:0][8:0]  lane_second,
  input  logic [LANES-1:0][1:0][9:0] eye_left,
  input  logic [LANES-1:0][1:0][9:0] eye_right
);

  // addresses
  localparam logic [7:0] ADDR_CONTROL        = 8'h00;
  localparam logic [7:0] ADDR_STATUS         = 8'h01;
  localparam logic [7:0] ADDR_LP_FILTER      = 8'h02;
  localparam logic [7:0] ADDR_GATE_DELAY     = 8'h03;
  localparam logic [7:0] ADDR_DIV_RESET      = 8'h04;
  localparam logic [7:0] ADDR_SYNC_TIMEOUT   = 8'h05;
  localparam logic [7:0] ADDR_VOTE_THRESHOLD = 8'h06;
  localparam logic [7:0] ADDR_SWEEP_STEP     = 8'h07;
  localparam logic [7:0] ADDR_SWEEP_WORDS    = 8'h08;
  localparam logic [7:0] ADDR_MISMATCH_LIMIT = 8'h09;
  localparam logic [7:0] ADDR_LOCK_BURSTS    = 8'h0A;
  localparam logic [7:0] ADDR_EYE_SHIFT      = 8'h0B;
  localparam logic [7:0] ADDR_EYE_MIN_WORDS  = 8'h0C;
  localparam logic [7:0] ADDR_DESKEW_RATIO   = 8'h0D;
  localparam logic [7:0] ADDR_PHASE_RATIO    = 8'h0E;
  localparam logic [7:0] ADDR_CODES          = 8'h0F;
  localparam logic [7:0] ADDR_EDGES          = 8'h10;
  localparam logic [7:0] ADDR_OFFSET_MEAN    = 8'h11;
  localparam logic [7:0] ADDR_CLOCK_BURSTS   = 8'h12;
  localparam logic [7:0] ADDR_TRACK_GAIN           = 8'h13;
  localparam logic [7:0] ADDR_TRACK_STEPS_MAX      = 8'h14;
  localparam logic [7:0] ADDR_EDGE_VOTE_WORDS      = 8'h15;
  localparam logic [7:0] ADDR_HS_SETTLE            = 8'h16;
  localparam logic [7:0] ADDR_LANE_BASE      = 8'h20;

  // writes above the maximum load the maximum, so the bits above it stay zero
  localparam int EDGE_VOTE_BITS = $clog2(EDGE_VOTE_WORDS_MAX + 1);

  logic                  auto_train;
  logic [EDGE_VOTE_BITS-1:0] edge_vote_value;
  logic                  auto_pending;
  // the three flags that a lane raises for one word, held until written with ones
  logic [LANES-1:0]      sticky_sync_timeout;
  logic [LANES-1:0]      sticky_abort;
  logic [LANES-1:0]      sticky_late_entry;
  logic [LANES-1:0][7:0] sticky;
  logic [31:0]           clock_bursts;
  logic                  clock_bursts_full;
  logic [31:0]           clock_bursts_next;
  logic                  global_window;
  logic                  lane_window;
  logic [31:0]           global_value;
  logic [31:0]           lane_value;
  logic [31:0]           read_value;
  logic [31:0]           address_select;
  logic [7:0]            lane_select;
  logic [LANES-1:0]      lane_selected;
  // a lane's eyes are read whole, since Icarus takes no variable index ahead of a constant one
  logic [1:0][9:0]       lane_eye_left;
  logic [1:0][9:0]       lane_eye_right;

  function automatic logic [31:0] pack_trims(input logic [3:0][4:0] trims);
    return {3'd0, trims[3], 3'd0, trims[2], 3'd0, trims[1], 3'd0, trims[0]};
  endfunction

  // address decode
  assign global_window = reg_addr < ADDR_LANE_BASE;
  assign lane_window   = (reg_addr >= ADDR_LANE_BASE) && (reg_addr < ADDR_LANE_BASE + 8'(8 * LANES));

  always_comb begin
    for (int index = 0; index < 32; index++) address_select[index] = global_window && reg_addr[4:0] == 5'(index);
    for (int index = 0; index < 8; index++)  lane_select[index] = reg_addr[2:0] == 3'(index);
    for (int lane = 0; lane < LANES; lane++)
      lane_selected[lane] = lane_window && int'(reg_addr[7:3]) - int'(ADDR_LANE_BASE[7:3]) == lane;
  end

  assign edge_vote_words = 8'(edge_vote_value);

  always_comb begin
    for (int lane = 0; lane < LANES; lane++)
      sticky[lane] = (8'(sticky_sync_timeout[lane]) << FLAG_SYNC_TIMEOUT) | (8'(sticky_abort[lane]) << FLAG_ABORT)
                   | (8'(sticky_late_entry[lane]) << FLAG_LATE_ENTRY);
  end

  assign {clock_bursts_full, clock_bursts_next} = {1'b0, clock_bursts} + 33'd1;

  // writes
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      train_start        <= 1'b0;
      tracking_en        <= 1'b1;
      auto_train         <= 1'b1;
      auto_pending       <= 1'b1;
      error_clear        <= '0;
      filter_words       <= 8'(LP_FILTER_WORDS_RESET);
      gate_delay         <= 8'(GATE_DELAY_WORDS_RESET);
      div_reset_words    <= 8'(DIV_RESET_AFTER_GATE_WORDS);
      sync_timeout_words <= 8'(SYNC_TIMEOUT_WORDS_RESET);
      vote_threshold     <= 8'(VOTE_THRESHOLD_RESET);
      sweep_step         <= 8'(SWEEP_STEP_RESET);
      window_words       <= 8'(SWEEP_WORDS_RESET);
      mismatch_limit     <= 8'(MISMATCH_LIMIT_RESET);
      lock_bursts        <= 8'(LOCK_BURSTS_RESET);
      eye_shift          <= 8'(EYE_SHIFT_RESET);
      eye_min_words      <= 8'(EYE_MIN_WORDS_RESET);
      deskew_ratio       <= 5'(DESKEW_RATIO_RESET);
      phase_ratio        <= 5'(PHASE_RATIO_RESET);
      track_gain         <= {4'(TRACK_RATE_SHIFT_RESET), 4'(TRACK_FULL_CODES_RESET)};
      track_steps_max    <= 4'(TRACK_STEPS_MAX_RESET);
      edge_vote_value    <= EDGE_VOTE_BITS'(EDGE_VOTE_WORDS_RESET);
      settle_words       <= 8'(HS_SETTLE_WORDS_RESET);
      sticky_sync_timeout <= '0;
      sticky_abort        <= '0;
      sticky_late_entry   <= '0;
      clock_bursts       <= 32'd0;
    end else begin
      // training starts once after reset when auto_train is set
      train_start  <= auto_pending && auto_train;
      auto_pending <= 1'b0;
      error_clear  <= '0;

      for (int lane = 0; lane < LANES; lane++) begin
        if (reg_write && lane_selected[lane] && lane_select[0]) begin
          sticky_sync_timeout[lane] <= sticky_sync_timeout[lane] && !reg_wdata[FLAG_SYNC_TIMEOUT];
          sticky_abort[lane]        <= sticky_abort[lane] && !reg_wdata[FLAG_ABORT];
          sticky_late_entry[lane]   <= sticky_late_entry[lane] && !reg_wdata[FLAG_LATE_ENTRY];
        end else begin
          sticky_sync_timeout[lane] <= sticky_sync_timeout[lane] || sync_timeout[lane];
          sticky_abort[lane]        <= sticky_abort[lane] || aborted[lane];
          sticky_late_entry[lane]   <= sticky_late_entry[lane] || late_entry[lane];
        end
        if (reg_write && lane_selected[lane] && lane_select[1]) error_clear[lane] <= 1'b1;
      end
      if (clock_burst && !clock_bursts_full) clock_bursts <= clock_bursts_next;

      if (reg_write && address_select[ADDR_CONTROL[4:0]]) begin
        if (reg_wdata[0]) train_start <= 1'b1;
        tracking_en <= reg_wdata[1];
        auto_train  <= reg_wdata[2];
        if (reg_wdata[3]) error_clear <= '1;
      end
      if (reg_write && address_select[ADDR_LP_FILTER[4:0]])      filter_words       <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_GATE_DELAY[4:0]])     gate_delay         <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_DIV_RESET[4:0]])      div_reset_words    <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_SYNC_TIMEOUT[4:0]])   sync_timeout_words <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_VOTE_THRESHOLD[4:0]]) vote_threshold     <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_SWEEP_STEP[4:0]])     sweep_step         <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_SWEEP_WORDS[4:0]])    window_words       <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_MISMATCH_LIMIT[4:0]]) mismatch_limit     <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_LOCK_BURSTS[4:0]])    lock_bursts        <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_EYE_SHIFT[4:0]])      eye_shift          <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_EYE_MIN_WORDS[4:0]])  eye_min_words      <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_DESKEW_RATIO[4:0]])   deskew_ratio       <= reg_wdata[4:0];
      if (reg_write && address_select[ADDR_PHASE_RATIO[4:0]])    phase_ratio        <= reg_wdata[4:0];
      if (reg_write && address_select[ADDR_TRACK_GAIN[4:0]])     track_gain         <= reg_wdata[7:0];
      if (reg_write && address_select[ADDR_TRACK_STEPS_MAX[4:0]]) track_steps_max   <= reg_wdata[3:0];
      if (reg_write && address_select[ADDR_EDGE_VOTE_WORDS[4:0]])
        edge_vote_value <= (reg_wdata[7:0] > 8'(EDGE_VOTE_WORDS_MAX)) ? EDGE_VOTE_BITS'(EDGE_VOTE_WORDS_MAX)
                                                                        : EDGE_VOTE_BITS'(reg_wdata[7:0]);
      if (reg_write && address_select[ADDR_HS_SETTLE[4:0]])      settle_words       <= reg_wdata[7:0];
    end
  end

  // reads, one-hot selections ORed together
  always_comb begin
    global_value = 32'd0;
    global_value |= {32{address_select[ADDR_CONTROL[4:0]]}}        & {29'd0, auto_train, tracking_en, 1'b0};
    global_value |= {32{address_select[ADDR_STATUS[4:0]]}}         & {16'(failed), 8'(trained), 3'd0, clock_lp, phase};
    global_value |= {32{address_select[ADDR_LP_FILTER[4:0]]}}      & {24'd0, filter_words};
    global_value |= {32{address_select[ADDR_GATE_DELAY[4:0]]}}     & {24'd0, gate_delay};
    global_value |= {32{address_select[ADDR_DIV_RESET[4:0]]}}      & {24'd0, div_reset_words};
    global_value |= {32{address_select[ADDR_SYNC_TIMEOUT[4:0]]}}   & {24'd0, sync_timeout_words};
    global_value |= {32{address_select[ADDR_VOTE_THRESHOLD[4:0]]}} & {24'd0, vote_threshold};
    global_value |= {32{address_select[ADDR_SWEEP_STEP[4:0]]}}     & {24'd0, sweep_step};
    global_value |= {32{address_select[ADDR_SWEEP_WORDS[4:0]]}}    & {24'd0, window_words};
    global_value |= {32{address_select[ADDR_MISMATCH_LIMIT[4:0]]}} & {24'd0, mismatch_limit};
    global_value |= {32{address_select[ADDR_LOCK_BURSTS[4:0]]}}    & {24'd0, lock_bursts};
    global_value |= {32{address_select[ADDR_EYE_SHIFT[4:0]]}}      & {24'd0, eye_shift};
    global_value |= {32{address_select[ADDR_EYE_MIN_WORDS[4:0]]}}  & {24'd0, eye_min_words};
    global_value |= {32{address_select[ADDR_DESKEW_RATIO[4:0]]}}   & {27'd0, deskew_ratio};
    global_value |= {32{address_select[ADDR_PHASE_RATIO[4:0]]}}    & {27'd0, phase_ratio};
    global_value |= {32{address_select[ADDR_CODES[4:0]]}}          & {7'd0, codee, 6'd0, coded};
    global_value |= {32{address_select[ADDR_EDGES[4:0]]}}          & {7'd0, edge_second, 7'd0, edge_first};
    global_value |= {32{address_select[ADDR_OFFSET_MEAN[4:0]]}}    & 32'(offset_mean);
    global_value |= {32{address_select[ADDR_CLOCK_BURSTS[4:0]]}}   & clock_bursts;
    global_value |= {32{address_select[ADDR_TRACK_GAIN[4:0]]}}     & {24'd0, track_gain};
    global_value |= {32{address_select[ADDR_TRACK_STEPS_MAX[4:0]]}} & {28'd0, track_steps_max};
    global_value |= {32{address_select[ADDR_EDGE_VOTE_WORDS[4:0]]}} & {24'd0, edge_vote_words};
    global_value |= {32{address_select[ADDR_HS_SETTLE[4:0]]}}      & {24'd0, settle_words};

    lane_value = 32'd0;
    for (int lane = 0; lane < LANES; lane++) begin
      lane_value |= {32{lane_selected[lane] && lane_select[0]}}
                  & {18'd0, trained[lane], failed[lane], 1'b0, lane_state[lane],
                     flags[lane] | sticky[lane]};
      lane_value |= {32{lane_selected[lane] && lane_select[1]}} & error_total[lane];
      lane_value |= {32{lane_selected[lane] && lane_select[2]}} & {18'd0, deskew_edge[lane], 2'd0, deskew_data[lane]};
      lane_value |= {32{lane_selected[lane] && lane_select[3]}} & pack_trims(phase_trim[lane]);
      lane_value |= {32{lane_selected[lane] && lane_select[4]}} & pack_trims(sampler_trim[lane]);
      lane_value |= {32{lane_selected[lane] && lane_select[5]}} & {7'd0, lane_second[lane], 7'd0, lane_first[lane]};
      lane_eye_left  = eye_left[lane];
      lane_eye_right = eye_right[lane];
      lane_value |= {32{lane_selected[lane] && lane_select[6]}} & {6'd0, lane_eye_right[0], 6'd0, lane_eye_left[0]};
      lane_value |= {32{lane_selected[lane] && lane_select[7]}} & {6'd0, lane_eye_right[1], 6'd0, lane_eye_left[1]};
    end

    read_value = global_value | lane_value;
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)        reg_rdata <= 32'd0;
    else if (reg_read) reg_rdata <= read_value;
  end

endmodule
