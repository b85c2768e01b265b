// Shared clock path enables
//
// The clock-lane termination, CTLE and CLKRX follow the first data lane that leaves STOP and
// the last that returns. The clock gate opens gate_delay words after the shared path turns on
// and closes on the edge at which the last lane enters STOP, and the path turns off one word
// later. The words counted since the gate closed tell each lane when to hold its dividers and
// reopen its taps.
module ermin_clock_control #(
  parameter int LANES = 4
) (
  input  logic             wclk,
  input  logic             rst_n,
  input  logic [LANES-1:0] lane_active_next,
  input  logic [7:0]       gate_delay,
  output logic             path_en,
  output logic             gate_en,
  output logic             gate_en_next,
  output logic [7:0]       closed_words_next
);

  logic       any_active_next;
  logic [7:0] open_words;
  logic [7:0] closed_words;

  assign any_active_next = |lane_active_next;

  always_comb begin
    gate_en_next = any_active_next && (gate_en || (open_words >= gate_delay));
    if (gate_en_next)           closed_words_next = 8'd0;
    else if (gate_en)           closed_words_next = 8'd0;
    else if (closed_words != 8'hFF) closed_words_next = closed_words + 8'd1;
    else                        closed_words_next = closed_words;
  end

  // The reset value of closed_words is saturated, so the lanes start with their dividers held.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      path_en      <= 1'b0;
      gate_en      <= 1'b0;
      open_words   <= 8'd0;
      closed_words <= 8'hFF;
    end else begin
      // CLKRX cut the last gckb pulse to a runt when it turned off with the gate, so the path
      // stays on for the word in which the gate closes.
      path_en      <= any_active_next || gate_en;
      gate_en      <= gate_en_next;
      closed_words <= closed_words_next;
      if (!any_active_next)       open_words <= 8'd0;
      else if (open_words != 8'hFF) open_words <= open_words + 8'd1;
    end
  end

endmodule
