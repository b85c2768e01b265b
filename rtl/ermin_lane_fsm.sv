// Burst state machine of one data lane
//
// The lane walks STOP, REQUEST, ENTRY, SYNC, DATA and TRAIL on the filtered LP states and turns on
// only the blocks each state uses. Every enable is registered from the next state, so it changes
// on the same wclk edge as the state. A tap gate closes only while the clock runs and reopens in
// STOP once the shared gate has been closed for div_reset_words + 1 words, after div_rstb has
// fallen, so both deserialisers of a burst start from the same clock pulse. The edge tap and its
// deserialiser stay on for edge_vote_words words of DATA, so the edge samplers vote on the payload.
module ermin_lane_fsm
  import ermin_pkg::*;
(
  input  logic        wclk,
  input  logic        rst_n,

  input  logic [1:0]  lp_sampled,
  input  logic        lp_accept_event,
  input  logic        sync_found,
  input  logic        hold_sync,
  input  logic [7:0]  sync_timeout_words,
  input  logic [7:0]  div_reset_words,
  input  logic [7:0]  edge_vote_words,

  input  logic        gate_en,
  input  logic        gate_en_next,
  input  logic [7:0]  closed_words_next,

  output lane_state_t state,
  output logic        active_next,
  output logic        term_en,
  output logic        ctle_en,
  output logic        dtap_en,
  output logic        etap_en,
  output logic        ddes_en,
  output logic        edes_en,
  output logic        div_rstb,

  output logic        request_first,
  output logic        sync_timeout,
  output logic        aborted,
  output logic        late_entry
);

  lane_state_t state_next;
  // words since the entry into SYNC or DATA, read only in the state that it entered
  logic [7:0]  state_words;
  logic [7:0]  state_words_step;
  logic        count_restart;
  // The time-out is tested a word ahead, so a write of sync_timeout_words takes effect one word
  // later, and the next state stays short on its way to the shared clock gate.
  logic        timeout_reached;
  logic        abort_next;
  logic        timeout_next;
  logic        ready;
  logic        hold_dividers;
  logic        open_taps;
  logic [7:0]  closed_words;
  logic [7:0]  closed_words_kept;
  logic        edge_closing;

  // next state, on the sampled LP state since an accept event takes it
  always_comb begin
    state_next   = state;
    abort_next   = 1'b0;
    timeout_next = 1'b0;
    case (state)
      LANE_STOP: begin
        if (lp_accept_event && lp_sampled == LP_01) state_next = LANE_REQUEST;
      end
      LANE_REQUEST: begin
        if (lp_accept_event) begin
          if (lp_sampled == LP_10) state_next = LANE_ENTRY;
          else begin
            state_next = LANE_STOP;
            abort_next = 1'b1;
          end
        end
      end
      LANE_ENTRY: begin
        if (lp_accept_event) begin
          if (lp_sampled == LP_00) state_next = LANE_SYNC;
          else begin
            state_next = LANE_STOP;
            abort_next = 1'b1;
          end
        end
      end
      LANE_SYNC: begin
        if (lp_accept_event) begin
          state_next = LANE_STOP;
          abort_next = !hold_sync || (lp_sampled != LP_11);
        end else if (!hold_sync && sync_found) begin
          state_next = LANE_DATA;
        end else if (!hold_sync && timeout_reached) begin
          state_next   = LANE_STOP;
          timeout_next = 1'b1;
        end
      end
      LANE_DATA: begin
        if (lp_sampled == LP_11) state_next = LANE_TRAIL;
      end
      LANE_TRAIL: begin
        if (lp_accept_event && lp_sampled == LP_11) state_next = LANE_STOP;
      end
      default: state_next = LANE_STOP;
    endcase
  end

  // active_next is written out apart from state_next, since it is the start of the path through the
  // shared clock gate
  always_comb begin
    case (state)
      LANE_STOP:    active_next = lp_accept_event && (lp_sampled == LP_01);
      LANE_REQUEST: active_next = !lp_accept_event || (lp_sampled == LP_10);
      LANE_ENTRY:   active_next = !lp_accept_event || (lp_sampled == LP_00);
      LANE_SYNC:    active_next = !lp_accept_event && (hold_sync || sync_found || !timeout_reached);
      LANE_DATA:    active_next = 1'b1;
      LANE_TRAIL:   active_next = !lp_accept_event || (lp_sampled != LP_11);
      default:      active_next = 1'b0;
    endcase
  end

  assign count_restart    = (state_next != state) && (state_next == LANE_SYNC || state_next == LANE_DATA);
  assign state_words_step = state_words + 8'(state_words != 8'hFF);

  // The closed-word count is followed here, since its next value comes late through the shared gate.
  // Both tests take its value for a gate that stays closed, and the gate itself only at the end.
  assign closed_words_kept = gate_en ? 8'd0 : closed_words + 8'(closed_words != 8'hFF);
  assign hold_dividers     = !gate_en_next && (closed_words_kept >= div_reset_words);
  assign open_taps         = !gate_en_next && (closed_words_kept > div_reset_words) && !div_rstb;
  assign ready         = dtap_en && etap_en && !div_rstb && !gate_en && !gate_en_next;

  // the edge tap closes edge_vote_words words after the entry into DATA
  assign edge_closing = (state_next == LANE_DATA)
                     && ((state != LANE_DATA) ? (edge_vote_words == 8'd0) : (state_words + 8'd1 >= edge_vote_words));

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= LANE_STOP;
      term_en         <= 1'b0;
      ctle_en         <= 1'b0;
      dtap_en         <= 1'b1;
      etap_en         <= 1'b1;
      ddes_en         <= 1'b0;
      edes_en         <= 1'b0;
      div_rstb        <= 1'b0;
      state_words     <= 8'd0;
      timeout_reached <= 1'b0;
      closed_words    <= 8'hFF;
      request_first   <= 1'b0;
      sync_timeout    <= 1'b0;
      aborted         <= 1'b0;
      late_entry      <= 1'b0;
    end else begin
      state         <= state_next;
      term_en       <= (state_next == LANE_ENTRY) || (state_next == LANE_SYNC)
                    || (state_next == LANE_DATA) || (state_next == LANE_TRAIL);
      ctle_en       <= (state_next != LANE_STOP);
      ddes_en       <= (state_next == LANE_SYNC) || (state_next == LANE_DATA);
      edes_en       <= (state_next == LANE_SYNC) || (state_next == LANE_DATA && etap_en && !edge_closing);
      closed_words  <= closed_words_next;
      request_first <= (state_next == LANE_REQUEST) && (state != LANE_REQUEST);
      sync_timeout  <= timeout_next;
      aborted       <= abort_next;
      late_entry    <= 1'b0;

      state_words     <= count_restart ? 8'd0 : state_words_step;
      timeout_reached <= count_restart ? (sync_timeout_words == 8'd0) : (state_words_step >= sync_timeout_words);

      // taps
      if (edge_closing) etap_en <= 1'b0;
      if (state_next == LANE_TRAIL) begin
        dtap_en <= 1'b0;
        etap_en <= 1'b0;
      end
      if (state_next == LANE_STOP) begin
        if (gate_en_next) begin
          dtap_en <= 1'b0;
          etap_en <= 1'b0;
        end else if (open_taps) begin
          dtap_en <= 1'b1;
          etap_en <= 1'b1;
        end
      end

      // dividers
      if (state_next == LANE_STOP && hold_dividers) div_rstb <= 1'b0;
      if (state == LANE_REQUEST && request_first) begin
        if (ready) div_rstb <= 1'b1;
        else       late_entry <= 1'b1;
      end
    end
  end

endmodule
