// Edge votes and edge-to-data agreement of one lane
//
// Raw data and edge words of the same index come from the same clock pulses, so edge bit i lies
// half a UI before data bit i when the edge tap checks E1 and half a UI after it when it checks E2.
// A data transition across the edge sample gives a late vote when the edge bit already equals the
// new data bit and an early vote otherwise, counted separately for the even (raw even bits) and
// odd edge samplers. Votes are taken from the HS leader, two all-zero data words in a row after
// the first settle_words words of SYNC, up to the word that holds the sync byte, and again in DATA
// while payload_votes is high, so the payload's transitions vote too. In sweep bursts the lane
// stays in SYNC and the mismatches between edge and data bits of the same index are counted over
// window_words words from the first non-zero word after the leader.
module ermin_vote_counter (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        burst_clear,
  input  logic        in_sync,
  input  logic        check_e2,
  input  logic        locked,
  input  logic        settled,
  input  logic        payload_votes,
  input  logic [7:0]  window_words,
  input  logic [15:0] data_word,
  input  logic        data_zero,
  input  logic        data_valid,
  input  logic [15:0] edge_word,
  input  logic        edge_valid,
  output logic [7:0]  late_even,
  output logic [7:0]  early_even,
  output logic [7:0]  late_odd,
  output logic [7:0]  early_odd,
  output logic [15:0] mismatches,
  output logic [7:0]  agree_words,
  output logic        armed,
  output logic        leader_spare
);

  // The first words of SYNC were written before the DESERs turned on, and LP-00 may follow them,
  // which the samplers decide on their offsets. Arming on either would open the agreement window
  // on bits that carry no edge, so the leader is taken only after settle_words words, as two zero
  // words in a row.
  logic [1:0]  zero_run;
  logic        before_sync;
  // A word's votes are added at the next word, which may drop them or give the look-ahead bit
  // that bit 15 needs in E2. The word's own fifteen E2 votes are counted on arrival, so this takes
  // check_e2 to hold from one word to the next, as it does since the sequencer moves it only in the
  // burst gap.
  logic [3:0]  staged_late_even;
  logic [3:0]  staged_early_even;
  logic [3:0]  staged_late_odd;
  logic [3:0]  staged_early_odd;
  logic        staged_counts;
  logic        data_last;
  logic        edge_last;
  // bits before and after each edge sample, oldest first
  logic [16:0] bit_sequence;
  logic [15:0] late_bits;
  logic [15:0] early_bits;
  logic        late_last;
  logic        early_last;
  logic [4:0]  mismatch_count;
  // the sequencer compares the mismatches only with an 8-bit limit, so 511 stands for any more
  logic [8:0]  mismatch_total;
  logic [9:0]  mismatch_sum;
  logic [3:0]  add_late_even;
  logic [3:0]  add_early_even;
  logic [3:0]  add_late_odd;
  logic [3:0]  add_early_odd;

  assign before_sync  = in_sync && !locked;
  assign mismatches   = {7'd0, mismatch_total};
  assign mismatch_sum = {1'b0, mismatch_total} + {5'd0, mismatch_count};

  // votes of the arriving word, bit 15 of E2 left to the next word
  assign bit_sequence = check_e2 ? {1'b0, data_word} : {data_word, data_last};

  always_comb begin
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      late_bits[bit_index]  = (bit_sequence[bit_index] != bit_sequence[bit_index + 1])
                           && (edge_word[bit_index] == bit_sequence[bit_index + 1]);
      early_bits[bit_index] = (bit_sequence[bit_index] != bit_sequence[bit_index + 1])
                           && (edge_word[bit_index] != bit_sequence[bit_index + 1]);
    end
    if (check_e2) begin
      late_bits[15]  = 1'b0;
      early_bits[15] = 1'b0;
    end

    add_late_even  = 4'd0;
    add_early_even = 4'd0;
    add_late_odd   = 4'd0;
    add_early_odd  = 4'd0;
    for (int bit_index = 0; bit_index < 16; bit_index += 2) begin
      add_late_even  = add_late_even + 4'(late_bits[bit_index]);
      add_early_even = add_early_even + 4'(early_bits[bit_index]);
      add_late_odd   = add_late_odd + 4'(late_bits[bit_index + 1]);
      add_early_odd  = add_early_odd + 4'(early_bits[bit_index + 1]);
    end

    mismatch_count = 5'd0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      mismatch_count = mismatch_count + 5'(data_word[bit_index] ^ edge_word[bit_index]);
  end

  // E2 vote of the staged word's bit 15
  assign late_last  = check_e2 && (data_last != data_word[0]) && (edge_last == data_word[0]);
  assign early_last = check_e2 && (data_last != data_word[0]) && (edge_last != data_word[0]);

  function automatic logic [7:0] add_saturate8(input logic [7:0] value, input logic [3:0] step,
                                                input logic carry);
    logic [8:0] sum;
    sum = {1'b0, value} + {5'd0, step} + {8'd0, carry};
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  // The staged votes and the last bits need no clear, since no word votes before armed is set and
  // the word that sets it is all zero.
  always_ff @(posedge wclk) begin
    if (data_valid) begin
      staged_late_even  <= add_late_even;
      staged_early_even <= add_early_even;
      staged_late_odd   <= add_late_odd;
      staged_early_odd  <= add_early_odd;
      data_last         <= data_word[15];
      edge_last         <= edge_word[15];
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      armed          <= 1'b0;
      leader_spare   <= 1'b0;
      zero_run       <= 2'd0;
      staged_counts  <= 1'b0;
      late_even      <= 8'd0;
      early_even     <= 8'd0;
      late_odd       <= 8'd0;
      early_odd      <= 8'd0;
      mismatch_total <= 9'd0;
      agree_words    <= 8'd0;
    end else if (burst_clear) begin
      armed          <= 1'b0;
      leader_spare   <= 1'b0;
      zero_run       <= 2'd0;
      staged_counts  <= 1'b0;
      late_even      <= 8'd0;
      early_even     <= 8'd0;
      late_odd       <= 8'd0;
      early_odd      <= 8'd0;
      mismatch_total <= 9'd0;
      agree_words    <= 8'd0;
    end else if (data_valid) begin
      // a zero word before the sync byte drops the votes so far, which LP-00 may have cast
      if (before_sync && data_zero) begin
        late_even  <= 8'd0;
        early_even <= 8'd0;
        late_odd   <= 8'd0;
        early_odd  <= 8'd0;
      end else if (staged_counts) begin
        late_even  <= add_saturate8(late_even, staged_late_even, 1'b0);
        early_even <= add_saturate8(early_even, staged_early_even, 1'b0);
        late_odd   <= add_saturate8(late_odd, staged_late_odd, late_last);
        early_odd  <= add_saturate8(early_odd, staged_early_odd, early_last);
      end

      staged_counts <= armed && edge_valid && (before_sync || payload_votes);

      // a third zero word before the sync byte shows the leader with a word to spare
      if (in_sync && edge_valid) begin
        if (settled && data_zero) begin
          if (zero_run != 2'd3) zero_run <= zero_run + 2'd1;
          if (zero_run != 2'd0) armed <= 1'b1;
          if (zero_run == 2'd2 && !locked) leader_spare <= 1'b1;
        end else begin
          zero_run <= 2'd0;
        end
      end

      // agreement window, restarted by a zero word that comes before it has filled
      if (armed && in_sync && edge_valid && agree_words < window_words) begin
        if (data_zero) begin
          mismatch_total <= 9'd0;
          agree_words    <= 8'd0;
        end else begin
          mismatch_total <= mismatch_sum[9] ? 9'h1FF : mismatch_sum[8:0];
          agree_words    <= agree_words + 8'd1;
        end
      end
    end
  end

endmodule
