// Sync-byte aligner
//
// The aligner looks for the sync byte at every bit offset of the last two raw words, bit 0 being
// the oldest, and locks to the lowest offset at which it is found behind 16 zero bits of leader.
// From then on each raw word gives one aligned word, the first of them marking the lock. With
// relaxed set, the four sync bits of either sampler phase are enough, so that the eye sweep can
// take one phase past its eye edge while the other still finds the payload.
// The leader condition keeps the aligner off the samplers' decisions on LP-00 before the leader,
// and the lane searches with relaxed set only near the word at which its strict syncs found the byte.
module ermin_aligner
  import ermin_pkg::*;
(
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        search,
  input  logic        relaxed,
  input  logic [15:0] word,
  input  logic        word_valid,
  output logic        found,
  output logic        locked,
  output logic [3:0]  offset,
  output logic [15:0] aligned,
  output logic        aligned_valid,
  output logic        aligned_first
);

  // Words hold at the gearbox until the next one is read, so the previous word needs no enable.
  // Of the word before it only the zeros at its top are kept, as a thermometer.
  logic [15:0] previous;
  logic [15:0] older_clear;
  logic [15:0] previous_top_clear;
  logic [31:0] window;
  // leader zeros below each offset within the previous word
  logic [15:0] previous_clear;
  logic        match;
  logic [3:0]  match_offset;
  logic [15:0] shifted;

  assign window = {word, previous};

  // shifter of the aligned word, a stage an offset bit
  always_comb begin
    logic [31:0] stage;
    stage = window;
    for (int level = 3; level >= 0; level--)
      if (offset[level]) stage = stage >> (1 << level);
    shifted = stage[15:0];
  end

  always_comb begin
    logic run;
    run = 1'b1;
    for (int position = 0; position < 16; position++) begin
      previous_clear[position] = run;
      run = run && !previous[position];
    end
    run = 1'b1;
    for (int position = 15; position >= 0; position--) begin
      run = run && !previous[position];
      previous_top_clear[position] = run;
    end
  end

  always_comb begin
    match        = 1'b0;
    match_offset = 4'd0;
    for (int position = 15; position >= 0; position--) begin
      logic [7:0] same;
      same = ~(window[position +: 8] ^ SYNC_BYTE);
      if (((&same) || (relaxed && ((&(same | 8'hAA)) || (&(same | 8'h55)))))
          && previous_clear[position] && older_clear[position]) begin
        match        = 1'b1;
        match_offset = 4'(position);
      end
    end
  end

  // The aligned word is cut at the offset held before the edge, so the first aligned word is not
  // cut at the offset found on that edge. The checker reads only the words after it.
  always_ff @(posedge wclk) begin
    previous <= word;
    aligned  <= shifted;
  end

  // Neither the previous word nor the older word's zeros are cleared with the burst, since the
  // search waits for two zero words after the clear.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)          older_clear <= 16'd0;
    else if (word_valid) older_clear <= previous_top_clear;
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      found         <= 1'b0;
      locked        <= 1'b0;
      offset        <= 4'd0;
      aligned_valid <= 1'b0;
      aligned_first <= 1'b0;
    end else if (clear) begin
      found         <= 1'b0;
      locked        <= 1'b0;
      aligned_valid <= 1'b0;
      aligned_first <= 1'b0;
    end else begin
      found         <= 1'b0;
      aligned_valid <= 1'b0;
      aligned_first <= 1'b0;
      if (word_valid) begin
        if (locked) begin
          aligned_valid <= 1'b1;
        end else if (search && match) begin
          found         <= 1'b1;
          locked        <= 1'b1;
          offset        <= match_offset;
          aligned_valid <= 1'b1;
          aligned_first <= 1'b1;
        end
      end
    end
  end

endmodule
