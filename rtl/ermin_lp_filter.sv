// LP line synchroniser and stability filter
//
// The two LP lines are synchronised into wclk and a line state is accepted once the synchronised
// value has been the same at filter_words successive wclk edges. The accepted state and its change
// event are given as next values, so a state machine that registers them changes state at the
// (LP_SYNC_STAGES + filter_words)-th edge after the lines move.
module ermin_lp_filter
  import ermin_pkg::*;
(
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       lp_p,
  input  logic       lp_n,
  input  logic [7:0] filter_words,
  output logic [1:0] sampled,
  output logic [1:0] accepted,
  output logic [1:0] accepted_next,
  output logic       accept_event
);

  logic [1:0] stages [LP_SYNC_STAGES];
  logic [1:0] previous;
  logic [7:0] seen;
  logic [7:0] seen_next;
  logic       changed;
  logic       long_enough;
  logic       seen_enough;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      for (int stage = 0; stage < LP_SYNC_STAGES; stage++) stages[stage] <= LP_11;
    end else begin
      stages[0] <= {lp_p, lp_n};
      for (int stage = 1; stage < LP_SYNC_STAGES; stage++) stages[stage] <= stages[stage-1];
    end
  end

  assign sampled = stages[LP_SYNC_STAGES-1];

  // The count is tested a word ahead, so a write of filter_words takes effect one word later. The
  // accept event starts the lane's longest path, through the shared clock gate into the sequencer.
  always_comb begin
    changed       = (sampled != previous);
    seen_next     = changed ? 8'd1 : seen + 8'(seen != 8'hFF);
    long_enough   = changed ? (filter_words <= 8'd1) : seen_enough;
    accept_event  = long_enough && (sampled != accepted);
    accepted_next = accept_event ? sampled : accepted;
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      previous    <= LP_11;
      seen        <= 8'hFF;
      seen_enough <= 1'b1;
      accepted    <= LP_11;
    end else begin
      previous    <= sampled;
      seen        <= seen_next;
      seen_enough <= ({1'b0, seen_next} + 9'(seen_next != 8'hFF) >= {1'b0, filter_words});
      accepted    <= accepted_next;
    end
  end

endmodule
