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
  logic        counts;
  logic        drop;
  logic        window_open;
  logic        window_restart;
  // The gearboxes hold a word until the next one is read, so these give bit 15 of the word before
  // the one on the inputs without an enable.
  logic        data_last;
  logic        edge_last;
  logic        last_counts;
  logic [15:0] mismatch_bits;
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

  assign mismatches  = {7'd0, mismatch_total};
  assign before_sync = in_sync && !locked;
  assign counts      = data_valid && armed && edge_valid && (before_sync || payload_votes);
  // a zero word before the sync byte drops the votes so far, which LP-00 may have cast
  assign drop        = data_valid && before_sync && data_zero;

  // A word votes on arrival. Its bit 15 in E2 waits for the next word's bit 0, which takes check_e2
  // to hold from one word to the next, as it does since the sequencer moves it only in the burst gap.
  assign bit_sequence  = check_e2 ? {1'b0, data_word} : {data_word, data_last};
  assign mismatch_bits = data_word ^ edge_word;

  always_comb begin
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      logic change;
      logic away;
      change = bit_sequence[bit_index] != bit_sequence[bit_index + 1];
      away   = mismatch_bits[bit_index] ^ check_e2;
      late_bits[bit_index]  = counts && change && !away;
      early_bits[bit_index] = counts && change && away;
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
      mismatch_count = mismatch_count + 5'(mismatch_bits[bit_index]);
  end

  // E2 vote of the last word's bit 15, dropped with the rest
  assign late_last  = data_valid && last_counts && check_e2 && !drop && (data_last != data_word[0])
                   && (edge_last == data_word[0]);
  assign early_last = data_valid && last_counts && check_e2 && !drop && (data_last != data_word[0])
                   && (edge_last != data_word[0]);

  function automatic logic [7:0] add_saturate8(input logic [7:0] value, input logic [3:0] step,
                                                input logic carry);
    logic [8:0] sum;
    sum = {1'b0, value} + {5'd0, step} + {8'd0, carry};
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  // agreement window, restarted by a zero word that comes before it has filled
  assign window_open    = data_valid && armed && in_sync && edge_valid && agree_words < window_words;
  assign window_restart = window_open && data_zero;
  assign mismatch_sum   = {1'b0, mismatch_total} + {5'd0, window_open ? mismatch_count : 5'd0};

  always_ff @(posedge wclk) begin
    data_last <= data_word[15];
    edge_last <= edge_word[15];
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      armed          <= 1'b0;
      leader_spare   <= 1'b0;
      zero_run       <= 2'd0;
      last_counts    <= 1'b0;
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
      last_counts    <= 1'b0;
      late_even      <= 8'd0;
      early_even     <= 8'd0;
      late_odd       <= 8'd0;
      early_odd      <= 8'd0;
      mismatch_total <= 9'd0;
      agree_words    <= 8'd0;
    end else begin
      late_even  <= add_saturate8(drop ? 8'd0 : late_even, add_late_even, 1'b0);
      early_even <= add_saturate8(drop ? 8'd0 : early_even, add_early_even, 1'b0);
      late_odd   <= add_saturate8(drop ? 8'd0 : late_odd, add_late_odd, late_last);
      early_odd  <= add_saturate8(drop ? 8'd0 : early_odd, add_early_odd, early_last);

      if (data_valid) last_counts <= counts;

      // a third zero word before the sync byte shows the leader with a word to spare
      if (data_valid && in_sync && edge_valid) begin
        if (settled && data_zero) begin
          if (zero_run != 2'd3) zero_run <= zero_run + 2'd1;
          if (zero_run != 2'd0) armed <= 1'b1;
          if (zero_run == 2'd2 && !locked) leader_spare <= 1'b1;
        end else begin
          zero_run <= 2'd0;
        end
      end

      mismatch_total <= window_restart ? 9'd0 : (mismatch_sum[9] ? 9'h1FF : mismatch_sum[8:0]);
      agree_words    <= window_restart ? 8'd0 : agree_words + 8'(window_open);
    end
  end

endmodule
