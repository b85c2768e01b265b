// Offset trim search of one sampler
//
// With the sampler's inputs shorted by cal, the search counts ones among step_samples outputs and
// moves the signed trim toward equal ones and zeros: first by halving steps from FIRST_STEP, then
// by single steps until the imbalance changes sign, LINEAR_STEPS single steps have been made or
// the counts balance within BALANCE_MARGIN. A trim that still points past the end of its range
// at TRIM_LIMIT is reported saturated. Observations arriving within SETTLE_OBSERVATIONS of a code
// change are discarded, since they were sampled with the old code.
module ermin_trim_search #(
  parameter int FIRST_STEP          = 8,
  parameter int LINEAR_STEPS        = 4,
  parameter int STEP_SAMPLES        = 64,
  parameter int SETTLE_OBSERVATIONS = 6,
  parameter int BALANCE_MARGIN      = 4,
  parameter int TRIM_LIMIT          = 15,
  parameter bit ONES_RISE_WITH_CODE = 1'b1
) (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              observe,
  input  logic [4:0]        ones,
  input  logic [4:0]        samples,
  output logic [4:0]        trim,
  // the trim of the next word, for a caller that registers it
  output logic [4:0]        trim_next,
  output logic signed [5:0] trim_value,
  output logic              busy,
  output logic              done,
  output logic              saturated
);

  // A step's counts stay below STEP_SAMPLES before an observation of at most 31 samples is added.
  localparam int COUNT_BITS = $clog2(STEP_SAMPLES + 32);

  logic [4:0]                  step;
  logic [3:0]                  linear_left;
  logic                        linear;
  logic                        last_up;
  logic [3:0]                  settle;
  logic [COUNT_BITS-1:0]       ones_count;
  logic [COUNT_BITS-1:0]       sample_count;
  logic [COUNT_BITS-1:0]       ones_next;
  logic [COUNT_BITS-1:0]       samples_next;
  logic signed [COUNT_BITS+1:0] imbalance;
  logic                        balanced;
  logic                        move_up;
  logic signed [6:0]           target_up;
  logic signed [6:0]           target_down;
  logic                        past_up;
  logic                        past_down;
  logic                        past_limit;
  logic signed [5:0]           trim_value_up;
  logic signed [5:0]           trim_value_down;
  logic                        step_end;
  logic                        finish;
  logic                        limit_stop;
  logic signed [5:0]           trim_value_next;
  logic                        moving;

  function automatic logic [4:0] sign_magnitude(input logic signed [5:0] value);
    return {value > 0, (value < 0) ? 4'(-value) : 4'(value)};
  endfunction

  // Both moves are worked out from the registers alone, so the observation only picks one.
  always_comb begin
    target_up       = 7'(trim_value) + 7'(step);
    target_down     = 7'(trim_value) - 7'(step);
    past_up         = int'(target_up) > TRIM_LIMIT;
    past_down       = int'(target_down) < -TRIM_LIMIT;
    trim_value_up   = past_up ? 6'(TRIM_LIMIT) : 6'(target_up);
    trim_value_down = past_down ? -6'(TRIM_LIMIT) : 6'(target_down);
    limit_stop      = linear || step == 5'd1 || trim_value == 6'(TRIM_LIMIT) || trim_value == -6'(TRIM_LIMIT);
  end

  // decision on the counts including this observation
  always_comb begin
    ones_next    = ones_count + COUNT_BITS'(ones);
    samples_next = sample_count + COUNT_BITS'(samples);
    imbalance    = $signed({1'b0, ones_next, 1'b0}) - $signed({2'b0, samples_next});
    balanced     = (int'(imbalance) <= BALANCE_MARGIN) && (int'(imbalance) >= -BALANCE_MARGIN);
    move_up      = (imbalance < 0) == ONES_RISE_WITH_CODE;
    past_limit   = move_up ? past_up : past_down;
    step_end     = busy && observe && settle == 4'd0 && int'(samples_next) >= STEP_SAMPLES;
    finish       = balanced || (linear && move_up != last_up) || (linear && linear_left == 4'd0);

    moving       = !start && step_end && !finish;

    trim_value_next = trim_value;
    if (start)       trim_value_next = 6'sd0;
    else if (moving) trim_value_next = move_up ? trim_value_up : trim_value_down;
  end

  // sign and magnitude, as the sampler's trim4 selects the loaded side
  assign trim      = sign_magnitude(trim_value);
  always_comb begin
    if (start)       trim_next = 5'd0;
    else if (moving) trim_next = move_up ? sign_magnitude(trim_value_up) : sign_magnitude(trim_value_down);
    else             trim_next = trim;
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      trim_value   <= 6'sd0;
      step         <= 5'(FIRST_STEP);
      linear_left  <= 4'(LINEAR_STEPS);
      linear       <= 1'b0;
      last_up      <= 1'b0;
      settle       <= 4'd0;
      ones_count   <= '0;
      sample_count <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      saturated    <= 1'b0;
    end else begin
      trim_value <= trim_value_next;
      if (start) begin
        step         <= 5'(FIRST_STEP);
        linear_left  <= 4'(LINEAR_STEPS);
        linear       <= 1'b0;
        last_up      <= 1'b0;
        settle       <= 4'(SETTLE_OBSERVATIONS);
        ones_count   <= '0;
        sample_count <= '0;
        busy         <= 1'b1;
        done         <= 1'b0;
        saturated    <= 1'b0;
      end else if (busy && observe) begin
        if (settle != 4'd0) begin
          settle <= settle - 4'd1;
        end else if (!step_end) begin
          ones_count   <= ones_next;
          sample_count <= samples_next;
        end else begin
          ones_count   <= '0;
          sample_count <= '0;
          settle       <= 4'(SETTLE_OBSERVATIONS);
          if (finish) begin
            busy <= 1'b0;
            done <= 1'b1;
          end else if (past_limit) begin
            if (limit_stop) begin
              busy      <= 1'b0;
              done      <= 1'b1;
              saturated <= 1'b1;
            end
          end else begin
            last_up <= move_up;
            if (linear) linear_left <= linear_left - 4'd1;
            if (step == 5'd1) linear <= 1'b1;
            else              step <= step >> 1;
          end
        end
      end
    end
  end

endmodule
