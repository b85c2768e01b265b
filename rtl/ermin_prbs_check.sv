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
  logic [4:0]  count;
  logic        any_even;
  logic        any_odd;
  logic [1:0]  words_seen;
  logic        constant_word;
  logic        checking;
  logic        ended;
  logic [1:0]  pending_valid;
  logic [1:0][4:0] pending_count;
  logic [1:0]  pending_even;
  logic [1:0]  pending_odd;
  logic        commit;
  // the sequencer reads the phase errors only as zero and the words only against 8 bits
  logic        burst_even;
  logic        burst_odd;
  logic [7:0]  words;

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

  function automatic logic [4:0] ones_in(input logic [15:0] bits);
    logic [4:0] total;
    total = 5'd0;
    for (int bit_index = 0; bit_index < 16; bit_index++) total = total + 5'(bits[bit_index]);
    return total;
  endfunction

  assign errors_low    = predictor_errors(bits_low, history_low);
  assign errors_high   = predictor_errors(bits_high, history_high);
  assign count         = ones_in({errors_high, errors_low});

  // aligned bit 0 comes from the even sampler when the sync byte starts on an even raw bit
  assign any_even      = offset_odd ? |errors_high : |errors_low;
  assign any_odd       = offset_odd ? |errors_low : |errors_high;

  assign constant_word = (aligned == 16'h0000) || (aligned == 16'hFFFF);
  assign checking      = aligned_valid && !aligned_first && (words_seen == 2'd2) && !ended;
  assign commit        = checking && !constant_word && pending_valid[1];

  assign burst_errors_even = {15'd0, burst_even};
  assign burst_errors_odd  = {15'd0, burst_odd};
  assign burst_words       = {8'd0, words};

  // history of the last aligned word, the only register here that holds between words
  always_ff @(posedge wclk) begin
    if (aligned_valid) begin
      history_low  <= bits_low[7:1];
      history_high <= bits_high[7:1];
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      words_seen    <= 2'd0;
      ended         <= 1'b0;
      pending_valid <= 2'b00;
      pending_count <= '0;
      pending_even  <= 2'b00;
      pending_odd   <= 2'b00;
      burst_even    <= 1'b0;
      burst_odd     <= 1'b0;
      words         <= 8'd0;
    end else if (burst_clear) begin
      words_seen    <= 2'd0;
      ended         <= 1'b0;
      pending_valid <= 2'b00;
      burst_even    <= 1'b0;
      burst_odd     <= 1'b0;
      words         <= 8'd0;
    end else begin
      if (aligned_valid && aligned_first)          words_seen <= 2'd1;
      else if (aligned_valid && words_seen == 2'd1) words_seen <= 2'd2;

      if (checking && constant_word) begin
        ended         <= 1'b1;
        pending_valid <= 2'b00;
      end else if (checking) begin
        pending_valid <= {pending_valid[0], 1'b1};
        pending_count <= {pending_count[0], count};
        pending_even  <= {pending_even[0], any_even};
        pending_odd   <= {pending_odd[0], any_odd};
      end

      if (commit && pending_even[1]) burst_even <= 1'b1;
      if (commit && pending_odd[1])  burst_odd  <= 1'b1;
      words <= words + 8'(commit && words != 8'hFF);
    end
  end

  // Every error count is below 17, so the total saturates once its top 28 bits are all ones. The
  // commit selects the sum only at the end, since it comes late from the constant-word test.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)                   error_total <= 32'd0;
    else if (total_clear)         error_total <= 32'd0;
    else if (commit)              error_total <= (&error_total[31:4]) ? 32'hFFFF_FFFF
                                                                      : error_total + 32'(pending_count[1]);
  end

endmodule
