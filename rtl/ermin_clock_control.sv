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
  logic       any_active;
  logic [7:0] open_count;
  logic [7:0] open_words;
  logic       gate_opening;
  logic [7:0] closed_words;
  logic [7:0] closed_increment;

  // The lanes' next activity arrives late in the word, so it goes straight into registers, and the
  // counts are kept one word behind and brought up to date from registers alone.
  assign any_active_next  = |lane_active_next;
  assign open_words       = any_active ? ((open_count != 8'hFF) ? open_count + 8'd1 : open_count) : 8'd0;
  assign gate_opening     = gate_en || (open_words >= gate_delay);
  assign gate_en_next     = any_active_next && gate_opening;
  assign closed_increment = (closed_words != 8'hFF) ? closed_words + 8'd1 : closed_words;
  assign closed_words_next = (gate_en_next || gate_en) ? 8'd0 : closed_increment;

  // The reset value of closed_words is saturated, so the lanes start with their dividers held.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      path_en      <= 1'b0;
      gate_en      <= 1'b0;
      any_active   <= 1'b0;
      open_count   <= 8'd0;
      closed_words <= 8'hFF;
    end else begin
      // CLKRX cut the last gckb pulse to a runt when it turned off with the gate, so the path
      // stays on for the word in which the gate closes.
      path_en    <= any_active_next || gate_en;
      gate_en    <= gate_en_next;
      any_active <= any_active_next;
      open_count <= open_words;
      // closed_words_next is zero while the gate is open, so the count may clear a word late
      closed_words <= gate_en ? 8'd0 : closed_increment;
    end
  end

endmodule
