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
  output logic signed [5:0] trim_value,
  output logic              busy,
  output logic              done,
  output logic              saturated
);

  logic [4:0]         step;
  logic [3:0]         linear_left;
  logic               linear;
  logic               last_up;
  logic [3:0]         settle;
  logic [11:0]        ones_count;
  logic [11:0]        sample_count;
  logic [11:0]        ones_next;
  logic [11:0]        samples_next;
  logic signed [13:0] imbalance;
  logic               balanced;
  logic               move_up;
  logic signed [6:0]  target;
  logic               past_limit;

  // decision on the counts including this observation
  always_comb begin
    ones_next    = ones_count + 12'(ones);
    samples_next = sample_count + 12'(samples);
    imbalance    = $signed({1'b0, ones_next, 1'b0}) - $signed({2'b0, samples_next});
    balanced     = (int'(imbalance) <= BALANCE_MARGIN) && (int'(imbalance) >= -BALANCE_MARGIN);
    move_up      = (imbalance < 0) == ONES_RISE_WITH_CODE;
    target       = move_up ? 7'(trim_value) + 7'(step) : 7'(trim_value) - 7'(step);
    past_limit   = (int'(target) > TRIM_LIMIT) || (int'(target) < -TRIM_LIMIT);
  end

  // sign and magnitude, as the sampler's trim4 selects the loaded side
  assign trim = {trim_value > 0, (trim_value < 0) ? 4'(-trim_value) : 4'(trim_value)};

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      trim_value   <= 6'sd0;
      step         <= 5'(FIRST_STEP);
      linear_left  <= 4'(LINEAR_STEPS);
      linear       <= 1'b0;
      last_up      <= 1'b0;
      settle       <= 4'd0;
      ones_count   <= 12'd0;
      sample_count <= 12'd0;
      busy         <= 1'b0;
      done         <= 1'b0;
      saturated    <= 1'b0;
    end else if (start) begin
      trim_value   <= 6'sd0;
      step         <= 5'(FIRST_STEP);
      linear_left  <= 4'(LINEAR_STEPS);
      linear       <= 1'b0;
      last_up      <= 1'b0;
      settle       <= 4'(SETTLE_OBSERVATIONS);
      ones_count   <= 12'd0;
      sample_count <= 12'd0;
      busy         <= 1'b1;
      done         <= 1'b0;
      saturated    <= 1'b0;
    end else if (busy && observe) begin
      if (settle != 4'd0) begin
        settle <= settle - 4'd1;
      end else if (samples_next < 12'(STEP_SAMPLES)) begin
        ones_count   <= ones_next;
        sample_count <= samples_next;
      end else begin
        ones_count   <= 12'd0;
        sample_count <= 12'd0;
        settle       <= 4'(SETTLE_OBSERVATIONS);
        if (balanced || (linear && move_up != last_up) || (linear && linear_left == 4'd0)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else if (past_limit) begin
          trim_value <= move_up ? 6'(TRIM_LIMIT) : -6'(TRIM_LIMIT);
          if (linear || step == 5'd1 || trim_value == 6'(TRIM_LIMIT) || trim_value == -6'(TRIM_LIMIT)) begin
            busy      <= 1'b0;
            done      <= 1'b1;
            saturated <= 1'b1;
          end
        end else begin
          trim_value <= 6'(target);
          last_up    <= move_up;
          if (linear) linear_left <= linear_left - 4'd1;
          if (step == 5'd1) linear <= 1'b1;
          else              step <= step >> 1;
        end
      end
    end
  end

endmodule
