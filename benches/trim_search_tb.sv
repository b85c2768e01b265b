// Trim search of each seeded sampler, fed from its decision tables
//
// Each line of the decisions file holds a seed and two tables of the sampler's decision at every trim
// code, code +15 first and -15 last: one taken after a decision of 0 (codes stepped upward) and one
// after a decision of 1 (codes stepped downward). At every word the bench observes the decision at the
// code the search drives on its trim bus, from the table of the sampler's last decision, as samples
// equal outputs, and prints where the search ended.
`timescale 1ps / 1ps
module trim_search_tb;

  parameter int SAMPLES = 8;
  localparam int WORD_PS = 2000;
  localparam int OBSERVATION_LIMIT = 2000;

  logic              wclk;
  logic              rst_n;
  logic              start;
  logic              observe;
  logic [4:0]        ones;
  logic [4:0]        trim;
  logic signed [5:0] trim_value;
  logic              busy;
  logic              done;
  logic              saturated;

  ermin_trim_search search (
    .wclk, .rst_n, .start, .observe, .ones, .samples(5'(SAMPLES)), .trim, .trim_value, .busy, .done,
    .saturated
  );

  initial wclk = 1'b0;
  always #(WORD_PS / 2) wclk = !wclk;

  // signed code of the trim bus, as the sampler's trim4 picks the side
  function automatic int bus_code(input logic [4:0] bus);
    return bus[4] ? int'(bus[3:0]) : -int'(bus[3:0]);
  endfunction

  string       path;
  string       text_after_zero;
  string       text_after_one;
  int          file;
  int          seed;
  logic [30:0] after_zero;
  logic [30:0] after_one;
  logic        last_decision;
  int          observations;

  // decision of each code from 31 characters, code +15 first
  function automatic logic [30:0] table_of(input string line);
    logic [30:0] decisions;
    if (line.len() != 31) $fatal(1, "seed %0d: %0d decisions, not 31", seed, line.len());
    for (int index = 0; index < 31; index++) begin
      if (line[index] == "1")      decisions[30 - index] = 1'b1;
      else if (line[index] == "0") decisions[30 - index] = 1'b0;
      else $fatal(1, "seed %0d: decision %s is not 0 or 1", seed, line.substr(index, index));
    end
    return decisions;
  endfunction

  initial begin
    rst_n   = 1'b0;
    start   = 1'b0;
    observe = 1'b0;
    ones    = 5'd0;
    if (!$value$plusargs("decisions=%s", path)) $fatal(1, "no +decisions= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d %s %s\n", seed, text_after_zero, text_after_one) == 3) begin
      after_zero    = table_of(text_after_zero);
      after_one     = table_of(text_after_one);
      last_decision = 1'b0;
      rst_n = 1'b0;
      repeat (2) @(negedge wclk);
      rst_n = 1'b1;
      start = 1'b1;
      @(negedge wclk);
      start        = 1'b0;
      observations = 0;
      while (!done && observations < OBSERVATION_LIMIT) begin
        observe = 1'b1;
        last_decision = last_decision ? after_one[bus_code(trim) + 15] : after_zero[bus_code(trim) + 15];
        ones          = last_decision ? 5'(SAMPLES) : 5'd0;
        @(negedge wclk);
        observations++;
      end
      observe = 1'b0;
      if (!done) $fatal(1, "seed %0d: the search did not end in %0d observations", seed, OBSERVATION_LIMIT);
      $display("seed %0d code %0d saturated %0d observations %0d", seed, bus_code(trim), saturated, observations);
    end
    if (!$feof(file)) $fatal(1, "unreadable line in %s", path);
    $fclose(file);
    $finish(0);
  end

endmodule
