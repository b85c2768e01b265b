// Logic of one data lane
//
// The lane's LP filter and state machine drive its enables, and its two gearboxes bring the data
// and edge words into wclk. The words are read in pairs of the same index while the edge tap is
// open, so the aligner, vote counter, PRBS checker and the shared trim search all see edge and data
// bits of the same clock pulses. The burst results are held from the end of a burst until the next
// REQUEST, or until the sequencer has read them if it is still reading then.
module ermin_lane_logic
  import ermin_pkg::*;
(
  input  logic        wclk,
  input  logic        rst_n,

  input  logic        lp_p,
  input  logic        lp_n,
  input  logic        bclk,
  input  logic [7:0]  data_byte,
  input  logic        bclke,
  input  logic [7:0]  edge_byte,

  // settings
  input  logic [7:0]  filter_words,
  input  logic [7:0]  sync_timeout_words,
  input  logic [7:0]  div_reset_words,
  input  logic [7:0]  window_words,
  input  logic [7:0]  edge_vote_words,
  input  logic [7:0]  settle_words,

  // shared clock path and sequencer
  input  logic        gate_en,
  input  logic        gate_en_next,
  input  logic [7:0]  closed_words_next,
  input  logic        hold_sync,
  input  logic        relaxed_sync,
  input  logic        check_e2,
  input  logic        cal_request,
  input  logic        trim_start,
  input  logic        error_clear,
  input  logic        results_hold,

  // enables
  output logic [2:0]  state,
  output logic        active_next,
  output logic        term_en,
  output logic        ctle_en,
  output logic        dtap_en,
  output logic        etap_en,
  output logic        ddes_en,
  output logic        edes_en,
  // div_rstb is a registered level that also resets the gearboxes' byte-clock side asynchronously
  /* verilator lint_off SYNCASYNCNET */
  output logic        div_rstb,
  /* verilator lint_on SYNCASYNCNET */
  output logic        cal,

  // words and their observation for the shared trim search
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic        observe,

  // events
  output logic        sync_timeout,
  output logic        aborted,
  output logic        late_entry,

  // burst results
  output logic        participated,
  output logic        synced,
  output logic [7:0]  late_even,
  output logic [7:0]  early_even,
  output logic [7:0]  late_odd,
  output logic [7:0]  early_odd,
  output logic [15:0] mismatches,
  output logic [7:0]  agree_words,
  output logic [15:0] errors_even,
  output logic [15:0] errors_odd,
  output logic [15:0] payload_words,
  output logic [31:0] error_total,
  output logic        stuck_data,
  output logic        leader_spare
);

  localparam int CAL_SKIP_WORDS = 8;

  logic [1:0]  lp_sampled;
  // the state machine takes the sampled state with the accept event
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0]  lp_accepted;
  logic [1:0]  lp_accepted_next;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        lp_accept_event;
  logic        sync_found;
  logic        burst_clear;
  lane_state_t lane_state;
  logic        request_first;

  logic        data_not_empty;
  logic        edge_not_empty;
  logic        data_read;
  logic        edge_read;
  logic        data_valid;
  logic        edge_valid;
  logic        paired;

  logic        locked;
  // the checker needs only the parity of the bit offset, the rest is kept for debug reads
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]  offset;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] aligned;
  logic        aligned_valid;
  logic        aligned_first;

  logic [3:0]  cal_words;
  logic        data_zero;
  logic        settled;
  logic [7:0]  sync_index;
  logic [7:0]  strict_index;
  logic        in_sync;
  logic        leader_seen;
  logic        early_for_relaxed;
  logic        payload_votes;
  logic        search;
  logic        request_entry;
  logic        clear_pending;

  // LP states and burst state
  ermin_lp_filter lp_filter (
    .wclk, .rst_n, .lp_p, .lp_n, .filter_words,
    .sampled(lp_sampled), .accepted(lp_accepted), .accepted_next(lp_accepted_next),
    .accept_event(lp_accept_event)
  );

  ermin_lane_fsm fsm (
    .wclk, .rst_n, .lp_sampled, .lp_accept_event, .sync_found, .hold_sync,
    .sync_timeout_words, .div_reset_words, .edge_vote_words, .gate_en, .gate_en_next, .closed_words_next,
    .state(lane_state), .active_next, .term_en, .ctle_en, .dtap_en, .etap_en, .ddes_en, .edes_en, .div_rstb,
    .request_first, .sync_timeout, .aborted, .late_entry
  );

  // Compare with package constants here, not in port expressions, where Icarus takes them for implicit nets.
  assign state   = lane_state;
  assign in_sync = (lane_state == LANE_SYNC);
  assign search  = in_sync && !hold_sync && leader_seen && (!relaxed_sync || !early_for_relaxed);
  assign payload_votes = (lane_state == LANE_DATA) && etap_en;

  // The burst results are cleared on entry into REQUEST, or once the sequencer has read them if it
  // is still reading then, and at the latest on entry into SYNC. REQUEST is entered only from STOP.
  assign request_entry = request_first;
  assign burst_clear   = (request_entry || clear_pending) && (!results_hold || in_sync);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)           clear_pending <= 1'b0;
    else if (burst_clear) clear_pending <= 1'b0;
    else if (request_entry) clear_pending <= 1'b1;
  end

  // gearboxes, read in pairs while the edge tap is open
  assign paired    = etap_en;
  assign data_read = data_not_empty && (!paired || edge_not_empty);
  assign edge_read = edge_not_empty && (!paired || data_not_empty);

  // Keep six words where five are the least (crossing and read 3, the low byte's slot 0.5, 1.2 words
  // of drift over a 4 kB burst, under a UI of start offset), since five would leave under 0.3 word. The
  // edge gearbox takes the same depth, since cal and the sweeps hold a training burst in SYNC from
  // its leader to its end.
  ermin_gearbox #(.DEPTH(6)) data_gearbox (
    .byte_clock(bclk), .write_rst_n(div_rstb), .byte_in(data_byte),
    .wclk, .rst_n, .flush(!div_rstb), .read_enable(data_read),
    .not_empty(data_not_empty), .word(data_word), .word_valid(data_valid)
  );

  ermin_gearbox #(.DEPTH(6)) edge_gearbox (
    .byte_clock(bclke), .write_rst_n(div_rstb), .byte_in(edge_byte),
    .wclk, .rst_n, .flush(!div_rstb), .read_enable(edge_read),
    .not_empty(edge_not_empty), .word(edge_word), .word_valid(edge_valid)
  );

  // alignment and payload check
  ermin_aligner aligner (
    .wclk, .rst_n, .clear(burst_clear), .search, .relaxed(relaxed_sync),
    .word(data_word), .word_valid(data_valid), .found(sync_found), .locked, .offset,
    .aligned, .aligned_valid, .aligned_first
  );

  ermin_prbs_check prbs_check (
    .wclk, .rst_n, .burst_clear, .total_clear(error_clear), .aligned, .aligned_valid,
    .aligned_first, .offset_odd(offset[0]), .error_total, .burst_errors_even(errors_even),
    .burst_errors_odd(errors_odd), .burst_words(payload_words)
  );

  // One count of SYNC's data words serves the stuck check and the vote counter's leader, since
  // every data word of SYNC is read with its edge word: the taps open and close together outside DATA.
  assign data_zero = (data_word == 16'h0000);
  assign settled   = (sync_index >= settle_words);

  ermin_vote_counter votes (
    .wclk, .rst_n, .burst_clear, .in_sync, .check_e2, .locked, .settled, .payload_votes,
    .window_words, .data_word, .data_zero, .data_valid, .edge_word, .edge_valid,
    .late_even, .early_even, .late_odd, .early_odd, .mismatches, .agree_words, .armed(leader_seen),
    .leader_spare
  );

  // synced is the aligner's lock a word later, registered since the sequencer's decisions start from it
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      participated <= 1'b0;
      synced       <= 1'b0;
    end else if (burst_clear) begin
      participated <= 1'b0;
      synced       <= 1'b0;
    end else begin
      if (in_sync) participated <= 1'b1;
      if (locked)  synced       <= 1'b1;
    end
  end

  // The relaxed sync of the eye sweep takes four bits of one phase, which the samplers' decisions on
  // LP-00 can mimic ahead of the leader. It is therefore searched only from a few words before the
  // latest word at which a strict sync of this training found the sync byte.
  localparam int RELAXED_EARLY_WORDS = 4;

  assign early_for_relaxed = int'(sync_index) + RELAXED_EARLY_WORDS < int'(strict_index);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      sync_index   <= 8'd0;
      strict_index <= 8'd0;
    end else begin
      if (burst_clear) sync_index <= 8'd0;
      else             sync_index <= sync_index + 8'(in_sync && data_valid && sync_index != 8'hFF);
      if (trim_start)
        strict_index <= 8'd0;
      else if (sync_found && !relaxed_sync && sync_index > strict_index)
        strict_index <= sync_index;
    end
  end

  // A sweep burst holds the lane in SYNC from the leader to LP-11, so a healthy lane's sync byte and
  // payload give many data words that hold both levels. Stuck HS data gives none, and the samplers'
  // decisions on LP-00 and LP-11 at the ends give a few at most. The settle words are not counted.
  // both counts saturate at the value that they are compared with
  localparam int STUCK_VARIED_WORDS = 20;
  localparam int STUCK_SYNC_WORDS = 32;
  logic [5:0] settled_words;
  logic [4:0] varied_words;
  logic       counted;

  assign counted = in_sync && data_valid && settled;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      settled_words <= 6'd0;
      varied_words  <= 5'd0;
    end else if (burst_clear) begin
      settled_words <= 6'd0;
      varied_words  <= 5'd0;
    end else begin
      settled_words <= settled_words + 6'(counted && settled_words != 6'(STUCK_SYNC_WORDS));
      varied_words  <= varied_words + 5'(counted && !data_zero && data_word != 16'hFFFF
                                         && varied_words != 5'(STUCK_VARIED_WORDS));
    end
  end

  assign stuck_data = participated && (settled_words == 6'(STUCK_SYNC_WORDS))
                   && (varied_words != 5'(STUCK_VARIED_WORDS));

  // sampler trim, observed once cal has been on for CAL_SKIP_WORDS words of this burst
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      cal       <= 1'b0;
      cal_words <= 4'd0;
    end else begin
      cal <= cal_request && in_sync && gate_en && gate_en_next;
      if (!cal) cal_words <= 4'd0;
      else      cal_words <= cal_words + 4'(cal_words != 4'(CAL_SKIP_WORDS));
    end
  end

  assign observe = cal && (cal_words == 4'(CAL_SKIP_WORDS)) && data_valid && edge_valid;

endmodule
