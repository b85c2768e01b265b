// ERMIN receive logic top
//
// Four data lanes and the clock lane on the host's free-running word clock. Each lane has its
// LP filter, burst state machine, byte gearboxes, sync aligner, vote counters and PRBS checker.
// One trim search visits the sixteen samplers in turn, and one sequencer trains and tracks the
// shared delay-line codes and the per-lane deskew and trim codes, loading them only while every
// receive clock is gated.
module ermin_logic
  import ermin_pkg::*;
#(
  parameter int LANES = 4
) (
  input  logic                         wclk,
  input  logic                         rst_n,

  // LP receivers
  input  logic [LANES-1:0]             lp_p,
  input  logic [LANES-1:0]             lp_n,
  input  logic                         clk_lp_p,
  input  logic                         clk_lp_n,

  // deserialisers
  input  logic [LANES-1:0]             bclk,
  input  logic [LANES-1:0][7:0]        data_byte,
  input  logic [LANES-1:0]             bclke,
  input  logic [LANES-1:0][7:0]        edge_byte,

  // shared clock path
  output logic                         bias_en,
  output logic                         clkterm_en,
  output logic                         clkctle_en,
  output logic                         clkrx_en,
  output logic                         gate_en,
  output logic [9:0]                   coded,
  output logic [8:0]                   codee,

  // per lane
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

  // register bus
  input  logic [7:0]                   reg_addr,
  input  logic                         reg_write,
  input  logic [31:0]                  reg_wdata,
  input  logic                         reg_read,
  output logic [31:0]                  reg_rdata,

  output logic [LANES-1:0]             lane_failed,
  output logic [LANES-1:0]             lane_trained
);

  logic                 rst_n_sync;

  // settings
  logic                 train_start;
  logic                 tracking_en;
  logic [LANES-1:0]     error_clear;
  logic [7:0]           filter_words;
  logic [7:0]           gate_delay;
  logic [7:0]           div_reset_words;
  logic [7:0]           sync_timeout_words;
  logic [7:0]           vote_threshold;
  logic [7:0]           sweep_step;
  logic [7:0]           window_words;
  logic [7:0]           mismatch_limit;
  logic [7:0]           lock_bursts;
  logic [7:0]           eye_shift;
  logic [7:0]           eye_min_words;
  logic [4:0]           deskew_ratio;
  logic [4:0]           phase_ratio;
  logic [7:0]           track_gain;
  logic [3:0]           track_steps_max;
  logic [7:0]           edge_vote_words;
  logic [7:0]           settle_words;

  // shared clock path
  logic [LANES-1:0]     lane_active_next;
  logic                 path_en;
  logic                 gate_en_next;
  logic                 gate_en_previous;
  logic                 gate_closing;
  logic [7:0]           closed_words_next;
  logic                 update;

  // clock lane
  // only the accepted clock-lane state and its event are used
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0]           clock_sampled;
  logic [1:0]           clock_accepted_next;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [1:0]           clock_accepted;
  logic                 clock_accept_event;
  logic                 clock_burst;

  // lanes
  // the logic bench reads the lane states to see DATA
  logic [LANES-1:0][2:0] lane_state /* verilator public_flat_rd */;
  logic [LANES-1:0]     sync_timeout;
  logic [LANES-1:0]     aborted;
  logic [LANES-1:0]     late_entry;
  logic [LANES-1:0]     participated;
  logic [LANES-1:0]     synced;
  logic [LANES-1:0][7:0]  late_even;
  logic [LANES-1:0][7:0]  early_even;
  logic [LANES-1:0][7:0]  late_odd;
  logic [LANES-1:0][7:0]  early_odd;
  logic [LANES-1:0][15:0] mismatches;
  logic [LANES-1:0][7:0]  agree_words;
  logic [LANES-1:0][15:0] errors_even;
  logic [LANES-1:0][15:0] errors_odd;
  logic [LANES-1:0][15:0] payload_words;
  logic [LANES-1:0][31:0] error_total;
  logic [LANES-1:0]     trim_done;
  logic [LANES-1:0]     trim_saturated;
  logic [LANES-1:0]     observe;
  logic [LANES-1:0][15:0] data_word;
  logic [LANES-1:0][15:0] edge_word;
  logic                 results_hold;
  logic [LANES-1:0]     stuck_data;
  logic [LANES-1:0]     leader_spare;

  // sequencer
  train_phase_t         phase;
  logic [8:0]           edge_first;
  logic [8:0]           edge_second;
  logic                 check_e2;
  logic                 hold_sync;
  logic                 relaxed_sync;
  logic                 trim_start;
  logic [LANES-1:0]     cal_request;
  logic [LANES-1:0][7:0] flags;
  logic [LANES-1:0][8:0] lane_first;
  logic [LANES-1:0][8:0] lane_second;
  logic [LANES-1:0][1:0][9:0] eye_left;
  logic [LANES-1:0][1:0][9:0] eye_right;
  logic signed [11:0]   offset_mean;
  train_phase_t         phase_previous;
  logic                 training_finished;

  ermin_reset_sync reset_sync (.wclk, .rst_n, .rst_n_sync);

  ermin_registers #(.LANES(LANES)) registers (
    .wclk, .rst_n(rst_n_sync), .reg_addr, .reg_write, .reg_wdata, .reg_read, .reg_rdata,
    .train_start, .tracking_en, .error_clear, .filter_words, .gate_delay, .div_reset_words,
    .sync_timeout_words, .vote_threshold, .sweep_step, .window_words, .mismatch_limit,
    .lock_bursts, .eye_shift, .eye_min_words, .deskew_ratio, .phase_ratio, .track_gain,
    .track_steps_max, .edge_vote_words, .settle_words,
    .phase, .coded, .codee, .edge_first, .edge_second, .offset_mean, .clock_lp(clock_accepted),
    .clock_burst, .lane_state, .failed(lane_failed), .trained(lane_trained), .flags,
    .sync_timeout, .aborted, .late_entry, .error_total, .deskew_data, .deskew_edge, .phase_trim,
    .sampler_trim, .lane_first, .lane_second, .eye_left, .eye_right
  );

  // clock lane bursts, counted when the clock lane leaves LP-11
  ermin_lp_filter clock_lp_filter (
    .wclk, .rst_n(rst_n_sync), .lp_p(clk_lp_p), .lp_n(clk_lp_n), .filter_words,
    .sampled(clock_sampled), .accepted(clock_accepted), .accepted_next(clock_accepted_next),
    .accept_event(clock_accept_event)
  );

  always_ff @(posedge wclk or negedge rst_n_sync) begin
    if (!rst_n_sync) clock_burst <= 1'b0;
    else             clock_burst <= clock_accept_event && (clock_accepted == LP_11);
  end

  // shared clock path
  ermin_clock_control #(.LANES(LANES)) clock_control (
    .wclk, .rst_n(rst_n_sync), .lane_active_next, .gate_delay, .path_en, .gate_en,
    .gate_en_next, .closed_words_next
  );

  assign bias_en    = path_en;
  assign clkterm_en = path_en;
  assign clkctle_en = path_en;
  assign clkrx_en   = path_en;

  // The sequencer updates on the word after the gate has closed. The gate's next state arrives late,
  // so we register the closing and check that the gate stayed closed after the register.
  always_ff @(posedge wclk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      gate_en_previous <= 1'b0;
      gate_closing     <= 1'b0;
    end else begin
      gate_en_previous <= gate_en;
      gate_closing     <= gate_en_previous && !gate_en;
    end
  end

  assign update = gate_closing && !gate_en;

  // the error counters restart when tracking begins, so they hold no errors of the eye sweep
  always_ff @(posedge wclk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      phase_previous    <= TRAIN_IDLE;
      training_finished <= 1'b0;
    end else begin
      phase_previous    <= phase;
      training_finished <= (phase == TRAIN_TRACK) && (phase_previous != TRAIN_TRACK);
    end
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    ermin_lane_logic lane_logic (
      .wclk, .rst_n(rst_n_sync),
      .lp_p(lp_p[lane]), .lp_n(lp_n[lane]), .bclk(bclk[lane]), .data_byte(data_byte[lane]),
      .bclke(bclke[lane]), .edge_byte(edge_byte[lane]),
      .filter_words, .sync_timeout_words, .div_reset_words, .window_words, .edge_vote_words, .settle_words,
      .gate_en, .gate_en_next, .closed_words_next, .hold_sync, .relaxed_sync, .check_e2,
      .cal_request(cal_request[lane]), .trim_start, .error_clear(error_clear[lane] || training_finished),
      .results_hold,
      .state(lane_state[lane]), .active_next(lane_active_next[lane]),
      .term_en(term_en[lane]), .ctle_en(ctle_en[lane]), .dtap_en(dtap_en[lane]),
      .etap_en(etap_en[lane]), .ddes_en(ddes_en[lane]), .edes_en(edes_en[lane]),
      .div_rstb(div_rstb[lane]), .cal(cal[lane]),
      .data_word(data_word[lane]), .edge_word(edge_word[lane]), .observe(observe[lane]),
      .sync_timeout(sync_timeout[lane]), .aborted(aborted[lane]), .late_entry(late_entry[lane]),
      .participated(participated[lane]), .synced(synced[lane]),
      .late_even(late_even[lane]), .early_even(early_even[lane]),
      .late_odd(late_odd[lane]), .early_odd(early_odd[lane]),
      .mismatches(mismatches[lane]), .agree_words(agree_words[lane]),
      .errors_even(errors_even[lane]), .errors_odd(errors_odd[lane]),
      .payload_words(payload_words[lane]), .error_total(error_total[lane]),
      .stuck_data(stuck_data[lane]),
      .leader_spare(leader_spare[lane])
    );
  end

  ermin_trim_control #(.LANES(LANES)) trim_control (
    .wclk, .rst_n(rst_n_sync), .start(trim_start), .failed(lane_failed), .observe, .data_word, .edge_word,
    .sampler_trim, .trim_done, .trim_saturated
  );

  ermin_sequencer #(.LANES(LANES)) sequencer (
    .wclk, .rst_n(rst_n_sync), .start(train_start), .gate_closed(!gate_en && !gate_en_next), .update, .clock_burst, .tracking_en,
    .vote_threshold, .sweep_step, .window_words, .mismatch_limit, .lock_bursts, .eye_shift,
    .eye_min_words, .deskew_ratio, .phase_ratio, .track_gain, .track_steps_max,
    .participated, .synced, .late_even, .early_even, .late_odd, .early_odd, .mismatches,
    .agree_words, .errors_even, .errors_odd, .payload_words, .trim_done, .trim_saturated, .stuck_data,
    .leader_spare, .phase, .coded, .codee, .edge_first, .edge_second, .check_e2, .hold_sync, .relaxed_sync, .trim_start,
    .cal_request, .results_hold, .deskew_data, .deskew_edge, .phase_trim, .failed(lane_failed),
    .trained(lane_trained), .flags, .lane_first, .lane_second, .eye_left, .eye_right,
    .offset_mean
  );

endmodule
