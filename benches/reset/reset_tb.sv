// Reset test of ermin_logic with every input driven
`timescale 1ps / 1ps
module reset_tb;
  import ermin_pkg::*;

  localparam int LANES = 4;
  localparam int WORD_PS = 2000;
  localparam int BYTE_PS = 1000;
  localparam int RUN_WORDS = 400;

  logic                         wclk;
  logic                         rst_n;
  logic [LANES-1:0]             lp_p;
  logic [LANES-1:0]             lp_n;
  logic                         clk_lp_p;
  logic                         clk_lp_n;
  logic [LANES-1:0]             bclk;
  logic [LANES-1:0][7:0]        data_byte;
  logic [LANES-1:0]             bclke;
  logic [LANES-1:0][7:0]        edge_byte;
  logic                         bias_en;
  logic                         clkterm_en;
  logic                         clkctle_en;
  logic                         clkrx_en;
  logic                         gate_en;
  logic [9:0]                   coded;
  logic [8:0]                   codee;
  logic [LANES-1:0]             term_en;
  logic [LANES-1:0]             ctle_en;
  logic [LANES-1:0]             dtap_en;
  logic [LANES-1:0]             etap_en;
  logic [LANES-1:0]             ddes_en;
  logic [LANES-1:0]             edes_en;
  logic [LANES-1:0]             div_rstb;
  logic [LANES-1:0]             cal;
  logic [LANES-1:0][5:0]        deskew_data;
  logic [LANES-1:0][5:0]        deskew_edge;
  logic [LANES-1:0][3:0][4:0]   phase_trim;
  logic [LANES-1:0][3:0][4:0]   sampler_trim;
  logic [7:0]                   reg_addr;
  logic                         reg_write;
  logic [31:0]                  reg_wdata;
  logic                         reg_read;
  logic [31:0]                  reg_rdata;
  logic [LANES-1:0]             lane_failed;
  logic [LANES-1:0]             lane_trained;

  // A new output port of ermin_logic has no net here, so the bench stops compiling until it is added.
  ermin_logic #(.LANES(LANES)) dut (.*);

  // every output bit, in port order
  logic [1023:0] outputs;
  int            output_bits;
  always_comb begin
    outputs = {bias_en, clkterm_en, clkctle_en, clkrx_en, gate_en, coded, codee, term_en, ctle_en,
               dtap_en, etap_en, ddes_en, edes_en, div_rstb, cal, deskew_data, deskew_edge,
               phase_trim, sampler_trim, reg_rdata, lane_failed, lane_trained};
  end
  assign output_bits = $bits({bias_en, clkterm_en, clkctle_en, clkrx_en, gate_en, coded, codee,
                              term_en, ctle_en, dtap_en, etap_en, ddes_en, edes_en, div_rstb, cal,
                              deskew_data, deskew_edge, phase_trim, sampler_trim, reg_rdata,
                              lane_failed, lane_trained});

  // word clock
  initial wclk = 1'b0;
  always #(WORD_PS / 2) wclk = !wclk;

  // byte clocks run while the gate, the lane's dividers and its tap are on
  logic [LANES-1:0] data_clock_on;
  logic [LANES-1:0] edge_clock_on;
  logic             byte_phase;
  initial byte_phase = 1'b0;
  always #(BYTE_PS / 2) byte_phase = !byte_phase;
  assign data_clock_on = {LANES{gate_en}} & div_rstb & dtap_en;
  assign edge_clock_on = {LANES{gate_en}} & div_rstb & etap_en;
  assign bclk  = {LANES{byte_phase}} & data_clock_on;
  assign bclke = {LANES{byte_phase}} & edge_clock_on;

  // line bits: HS zeros, the sync byte, then PRBS7, sent from the first byte after LP-00
  logic       hs;
  int         hs_bytes;
  logic [6:0] prbs_state;
  logic [7:0] next_byte;

  always @(posedge byte_phase) begin
    if (!hs) begin
      hs_bytes  <= 0;
      next_byte = 8'd0;
    end else begin
      hs_bytes <= hs_bytes + 1;
      if (hs_bytes < 12)       next_byte = 8'd0;
      else if (hs_bytes == 12) next_byte = SYNC_BYTE;
      else begin
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
          next_byte[bit_index] = prbs_state[6] ^ prbs_state[5];
          prbs_state = {prbs_state[5:0], next_byte[bit_index]};
        end
      end
    end
    #20;
    for (int lane = 0; lane < LANES; lane++) begin
      data_byte[lane] <= data_clock_on[lane] ? next_byte : data_byte[lane];
      edge_byte[lane] <= edge_clock_on[lane] ? next_byte : edge_byte[lane];
    end
  end

  // unknown bits, checked on every falling word-clock edge from reset on
  logic [1023:0] unknown;
  logic          checking;
  always @(negedge wclk) begin
    if (checking) begin
      for (int bit_index = 0; bit_index < output_bits; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    end
  end

  task automatic set_lp(input logic [1:0] state);
    lp_p = {LANES{state[1]}};
    lp_n = {LANES{state[0]}};
    clk_lp_p = state[1];
    clk_lp_n = state[0];
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge wclk);
  endtask

  int unknown_count;
  initial begin
    unknown    = '0;
    checking   = 1'b0;
    hs         = 1'b0;
    hs_bytes   = 0;
    prbs_state = 7'h7F;
    rst_n      = 1'b0;
    set_lp(LP_11);
    data_byte  = '0;
    edge_byte  = '0;
    reg_addr   = 8'd0;
    reg_write  = 1'b0;
    reg_wdata  = 32'd0;
    reg_read   = 1'b0;

    #(WORD_PS / 4);
    checking = 1'b1;
    words(8);
    rst_n = 1'b1;
    words(20);

    // one burst on every lane
    set_lp(LP_01);
    words(20);
    set_lp(LP_10);
    words(20);
    set_lp(LP_00);
    hs = 1'b1;
    words(200);
    hs = 1'b0;
    set_lp(LP_11);
    words(40);

    // read every address once
    for (int address = 0; address < 256; address++) begin
      @(negedge wclk);
      reg_addr = 8'(address);
      reg_read = 1'b1;
    end
    @(negedge wclk);
    reg_read = 1'b0;
    words(RUN_WORDS - 308 > 0 ? RUN_WORDS - 308 : 1);

    unknown_count = 0;
    for (int bit_index = 0; bit_index < output_bits; bit_index++)
      if (unknown[bit_index]) unknown_count++;
    $display("outputs_checked = %0d", output_bits);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
