// Test fixture for the logic bench, not the product: the burst state machine and its enables with
// codes written over the bus, and two faults that the bench's own checks must catch. Register 0x40
// bit 0 leaves bias_en high in STOP and bit 1 steps coded while the gate is open; 0x41 and 0x42 hold
// coded and codee.
module ermin_logic
  import ermin_pkg::*;
#(
  parameter int LANES = 4
) (
  input  logic                         wclk,
  input  logic                         rst_n,
  input  logic [LANES-1:0]             lp_p,
  input  logic [LANES-1:0]             lp_n,
  input  logic                         clk_lp_p,
  input  logic                         clk_lp_n,
  input  logic [LANES-1:0]             bclk,
  input  logic [LANES-1:0][7:0]        data_byte,
  input  logic [LANES-1:0]             bclke,
  input  logic [LANES-1:0][7:0]        edge_byte,
  output logic                         bias_en,
  output logic                         clkterm_en,
  output logic                         clkctle_en,
  output logic                         clkrx_en,
  output logic                         gate_en,
  output logic [9:0]                   coded,
  output logic [8:0]                   codee,
  output logic [LANES-1:0]             term_en,
  output logic [LANES-1:0]             ctle_en,
  output logic [LANES-1:0]             dtap_en,
  output logic [LANES-1:0]             etap_en,
  output logic [LANES-1:0]             ddes_en,
  output logic [LANES-1:0]             edes_en,
  output logic [LANES-1:0]             div_rstb,
  output logic [LANES-1:0]             cal,
  output logic [LANES-1:0][5:0]        deskew_data,
  output logic [LANES-1:0][5:0]        deskew_edge,
  output logic [LANES-1:0][3:0][4:0]   phase_trim,
  output logic [LANES-1:0][3:0][4:0]   sampler_trim,
  input  logic [7:0]                   reg_addr,
  input  logic                         reg_write,
  input  logic [31:0]                  reg_wdata,
  input  logic                         reg_read,
  output logic [31:0]                  reg_rdata,
  output logic [LANES-1:0]             lane_failed,
  output logic [LANES-1:0]             lane_trained
);

  typedef enum logic [2:0] {STOP, REQUEST, ENTRY, SYNC, DATA, TRAIL} state_t;

  state_t           state [LANES];
  logic [1:0]       first_stage [LANES], second_stage [LANES], accepted [LANES];
  logic [3:0]       stable [LANES];
  logic [7:0]       sync_words [LANES];
  logic [LANES-1:0] awake;
  logic [3:0]       gate_words;
  logic [1:0]       faults;
  logic [5:0]       step_words;
  // read by the harness as the product's lane states are
  logic [LANES-1:0][2:0] lane_state /* verilator public_flat_rd */;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      for (int lane = 0; lane < LANES; lane++) begin
        state[lane] <= STOP;
        first_stage[lane] <= 2'b11;
        second_stage[lane] <= 2'b11;
        accepted[lane] <= 2'b11;
        stable[lane] <= '0;
        sync_words[lane] <= '0;
      end
      gate_words <= '0;
      faults <= '0;
      coded <= 10'd512;
      codee <= 9'd256;
      step_words <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        first_stage[lane] <= {lp_p[lane], lp_n[lane]};
        second_stage[lane] <= first_stage[lane];
        if (second_stage[lane] != first_stage[lane]) stable[lane] <= '0;
        else if (stable[lane] != 4'hF) stable[lane] <= stable[lane] + 4'd1;
        if (stable[lane] == 4'd2) accepted[lane] <= second_stage[lane];
        sync_words[lane] <= sync_words[lane] + 8'd1;
        case (state[lane])
          STOP:    if (accepted[lane] == LP_01) state[lane] <= REQUEST;
          REQUEST: if (accepted[lane] == LP_10) state[lane] <= ENTRY;
                   else if (accepted[lane] == LP_11) state[lane] <= STOP;
          ENTRY:   if (accepted[lane] == LP_00) begin
                     state[lane] <= SYNC;
                     sync_words[lane] <= '0;
                   end else if (accepted[lane] == LP_11) state[lane] <= STOP;
          SYNC:    if (sync_words[lane] == 8'd40) state[lane] <= DATA;
          DATA:    if (second_stage[lane] == LP_11) state[lane] <= TRAIL;
          TRAIL:   if (accepted[lane] == LP_11) state[lane] <= STOP;
          default: state[lane] <= STOP;
        endcase
      end
      if (|awake) begin
        if (gate_words != 4'hF) gate_words <= gate_words + 4'd1;
      end else gate_words <= '0;

      if (reg_write && reg_addr == 8'h40) faults <= reg_wdata[1:0];
      if (reg_write && reg_addr == 8'h41) coded <= reg_wdata[9:0];
      if (reg_write && reg_addr == 8'h42) codee <= reg_wdata[8:0];
      step_words <= step_words + 6'd1;
      if (faults[1] && gate_en && step_words == '0) coded <= coded + 10'd1;
    end
  end

  always_comb
    for (int lane = 0; lane < LANES; lane++) awake[lane] = state[lane] != STOP;

  always_comb
    for (int lane = 0; lane < LANES; lane++) lane_state[lane] = 3'(state[lane]);

  assign bias_en    = |awake || faults[0];
  assign clkterm_en = |awake;
  assign clkctle_en = |awake;
  assign clkrx_en   = |awake;
  assign gate_en    = gate_words >= 4'd6;

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      term_en[lane]  = state[lane] == ENTRY || state[lane] == SYNC || state[lane] == DATA || state[lane] == TRAIL;
      ctle_en[lane]  = awake[lane];
      dtap_en[lane]  = state[lane] != TRAIL;
      etap_en[lane]  = state[lane] != DATA && state[lane] != TRAIL;
      ddes_en[lane]  = state[lane] == SYNC || state[lane] == DATA;
      edes_en[lane]  = state[lane] == SYNC;
      div_rstb[lane] = awake[lane] && gate_en;
    end

  assign cal          = '0;
  assign deskew_data  = {LANES{6'd32}};
  assign deskew_edge  = {LANES{6'd32}};
  assign phase_trim   = {LANES * 4{5'd16}};
  assign sampler_trim = '0;
  assign reg_rdata    = '0;
  assign lane_failed  = '0;
  assign lane_trained = '1;

endmodule
