// PRBS7 checker (x^7 + x^6 + 1), one self-synchronising predictor per sampler phase
//
// Every second bit of a PRBS7 stream is again a PRBS7 stream, so the bits of each sampler phase
// are checked against their own six and seven places earlier. A line error then shows up to three
// times, and only on its own phase, which the eye sweep needs to find the even and odd eye edges
// apart. Checking starts with the third aligned word, once both predictors hold seven payload
// bits. Word counts are held back two words and dropped at the first constant word, because
// PRBS7 never runs for 16 bits and the HS trail does, so the end of the payload adds no errors.
module ermin_prbs_check (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        burst_clear,
  input  logic        total_clear,
  input  logic [15:0] aligned,
  input  logic        aligned_valid,
  input  logic        aligned_first,
  input  logic        offset_odd,
  output logic [31:0] error_total,
  output logic [15:0] burst_errors_even,
  output logic [15:0] burst_errors_odd,
  output logic [15:0] burst_words
);

  logic [7:0]  bits_low;
  logic [7:0]  bits_high;
  logic [6:0]  history_low;
  logic [6:0]  history_high;
  logic [7:0]  errors_low;
  logic [7:0]  errors_high;
  logic [3:0]  count_low;
  logic [3:0]  count_high;
  logic [4:0]  count_even;
  logic [4:0]  count_odd;
  logic [1:0]  words_seen;
  logic        constant_word;
  logic        checking;
  logic        ended;
  logic [1:0]  pending_valid;
  logic [1:0][4:0] pending_even;
  logic [1:0][4:0] pending_odd;
  logic        commit;

  // the aligned bits of each phase, oldest first
  assign bits_low  = {aligned[14], aligned[12], aligned[10], aligned[8],
                      aligned[6], aligned[4], aligned[2], aligned[0]};
  assign bits_high = {aligned[15], aligned[13], aligned[11], aligned[9],
                      aligned[7], aligned[5], aligned[3], aligned[1]};

  function automatic logic [7:0] predictor_errors(input logic [7:0] bits, input logic [6:0] history);
    logic [14:0] stream;
    logic [7:0]  errors;
    stream = {bits, history};
    for (int bit_index = 0; bit_index < 8; bit_index++)
      errors[bit_index] = stream[bit_index + 7] ^ stream[bit_index + 1] ^ stream[bit_index];
    return errors;
  endfunction

  function automatic logic [3:0] ones_in(input logic [7:0] bits);
    logic [3:0] total;
    total = 4'd0;
    for (int bit_index = 0; bit_index < 8; bit_index++) total = total + 4'(bits[bit_index]);
    return total;
  endfunction

  assign errors_low    = predictor_errors(bits_low, history_low);
  assign errors_high   = predictor_errors(bits_high, history_high);
  assign count_low     = ones_in(errors_low);
  assign count_high    = ones_in(errors_high);

  // aligned bit 0 comes from the even sampler when the sync byte starts on an even raw bit
  assign count_even    = offset_odd ? 5'(count_high) : 5'(count_low);
  assign count_odd     = offset_odd ? 5'(count_low) : 5'(count_high);

  assign constant_word = (aligned == 16'h0000) || (aligned == 16'hFFFF);
  assign checking      = aligned_valid && !aligned_first && (words_seen == 2'd2) && !ended;
  assign commit        = checking && !constant_word && pending_valid[1];

  function automatic logic [15:0] add_saturate16(input logic [15:0] value, input logic [4:0] step);
    logic [16:0] sum;
    sum = {1'b0, value} + {12'd0, step};
    return sum[16] ? 16'hFFFF : sum[15:0];
  endfunction

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      history_low       <= 7'd0;
      history_high      <= 7'd0;
      words_seen        <= 2'd0;
      ended             <= 1'b0;
      pending_valid     <= 2'b00;
      pending_even      <= '0;
      pending_odd       <= '0;
      error_total       <= 32'd0;
      burst_errors_even <= 16'd0;
      burst_errors_odd  <= 16'd0;
      burst_words       <= 16'd0;
    end else begin
      if (burst_clear) begin
        words_seen        <= 2'd0;
        ended             <= 1'b0;
        pending_valid     <= 2'b00;
        burst_errors_even <= 16'd0;
        burst_errors_odd  <= 16'd0;
        burst_words       <= 16'd0;
      end else if (aligned_valid) begin
        history_low  <= bits_low[7:1];
        history_high <= bits_high[7:1];
        if (aligned_first)            words_seen <= 2'd1;
        else if (words_seen == 2'd1)  words_seen <= 2'd2;

        if (checking && constant_word) begin
          ended         <= 1'b1;
          pending_valid <= 2'b00;
        end else if (checking) begin
          pending_valid <= {pending_valid[0], 1'b1};
          pending_even  <= {pending_even[0], count_even};
          pending_odd   <= {pending_odd[0], count_odd};
        end

        if (commit) begin
          burst_errors_even <= add_saturate16(burst_errors_even, pending_even[1]);
          burst_errors_odd  <= add_saturate16(burst_errors_odd, pending_odd[1]);
          burst_words       <= add_saturate16(burst_words, 5'd1);
        end
      end

      if (total_clear) begin
        error_total <= 32'd0;
      end else if (commit) begin
        if (error_total <= 32'hFFFF_FFFF - 32'd16)
          error_total <= error_total + 32'(pending_even[1]) + 32'(pending_odd[1]);
        else
          error_total <= 32'hFFFF_FFFF;
      end
    end
  end

endmodule
