// Byte gearbox from a lane byte clock to wclk
//
// Bytes are taken on the falling edge of the byte clock, where the deserialiser holds them
// stable, and written straight into the low and then the high byte of a word slot (first byte in
// the low half) of an asynchronous FIFO. The write side is held in reset while the lane's dividers
// are held, so every burst starts with an empty FIFO and its first byte in the low half.
//
// The pointers are Johnson counters, which change one bit a step for any depth. An even depth
// takes DEPTH / 2 bits and DEPTH states, an odd depth DEPTH bits and twice DEPTH states, in which a
// state and its complement name the same slot. There is no full flag, so the depth must cover the
// most words that can be written and not yet read.
//
// A slot is taken from its low byte until the read register has its word. The pointer step of the
// high byte reaches the first synchroniser stage at most a word and a setup time later, also when that
// stage resolves late, and the second stage and the read register take a word each, so a word is read
// at most three words and a setup time after its high byte. Paired reads can hold a gearbox back by
// the start offset between the data and edge byte clocks, which is under a UI. We allow 1.2 words of
// drift over a 4 kB burst, twice what ±300 ppm between the clocks moves. The low byte of the next
// word for a slot arrives DEPTH - 0.5 words after the high byte of its last, so DEPTH must exceed
// 3 + 1.2 + 0.5 words and the offset, and five words are the least that do.
module ermin_gearbox #(
  parameter int DEPTH = 6
) (
  // write side, byte clock
  input  logic        byte_clock,
  input  logic        write_rst_n,
  input  logic [7:0]  byte_in,

  // read side, wclk
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        flush,
  input  logic        read_enable,
  output logic        not_empty,
  output logic [15:0] word,
  output logic        word_valid
);

  localparam bit ODD = (DEPTH % 2) != 0;
  localparam int BITS = ODD ? DEPTH : DEPTH / 2;

  logic [7:0]      memory_low  [DEPTH];
  logic [7:0]      memory_high [DEPTH];
  logic            have_low;
  logic [BITS-1:0] write_pointer;
  logic [BITS-1:0] write_pointer_sync [2];
  logic [BITS-1:0] read_pointer;
  logic [DEPTH-1:0] write_slot;
  logic [DEPTH-1:0] read_slot;
  logic            do_read;
  logic [15:0]     read_word;

  function automatic logic [BITS-1:0] johnson_next(input logic [BITS-1:0] pointer);
    return {pointer[BITS-2:0], ~pointer[BITS-1]};
  endfunction

  // one-hot slot of a pointer
  function automatic logic [DEPTH-1:0] slot_of(input logic [BITS-1:0] pointer);
    logic [DEPTH-1:0] slot;
    if (ODD) begin
      slot[0] = pointer[0] == pointer[BITS-1];
      for (int index = 1; index < DEPTH; index++) slot[index] = pointer[index-1] != pointer[index];
    end else begin
      for (int index = 0; index < DEPTH; index++) begin
        if (index == 0)         slot[index] = !pointer[0] && !pointer[BITS-1];
        else if (index < BITS)  slot[index] = pointer[index-1] && !pointer[index];
        else if (index == BITS) slot[index] = pointer[0] && pointer[BITS-1];
        else                    slot[index] = !pointer[index-BITS-1] && pointer[index-BITS];
      end
    end
    return slot;
  endfunction

  // write side
  assign write_slot = slot_of(write_pointer);

  always_ff @(negedge byte_clock or negedge write_rst_n) begin
    if (!write_rst_n) begin
      have_low      <= 1'b0;
      write_pointer <= '0;
    end else begin
      have_low <= !have_low;
      if (have_low) write_pointer <= johnson_next(write_pointer);
    end
  end

  always_ff @(negedge byte_clock) begin
    for (int index = 0; index < DEPTH; index++) begin
      if (write_slot[index]) begin
        if (have_low) memory_high[index] <= byte_in;
        else          memory_low[index]  <= byte_in;
      end
    end
  end

  // read side
  assign read_slot = slot_of(read_pointer);
  assign not_empty = (write_pointer_sync[1] != read_pointer);
  assign do_read   = read_enable && not_empty;

  always_comb begin
    read_word = 16'd0;
    for (int index = 0; index < DEPTH; index++)
      read_word = read_word | ({16{read_slot[index]}} & {memory_high[index], memory_low[index]});
  end

  // The word register takes the next slot on every edge, also while the slot is being written, since
  // every reader takes the word only with word_valid.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) word <= 16'd0;
    else        word <= read_word;
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      write_pointer_sync[0] <= '0;
      write_pointer_sync[1] <= '0;
      read_pointer          <= '0;
      word_valid            <= 1'b0;
    end else if (flush) begin
      write_pointer_sync[0] <= '0;
      write_pointer_sync[1] <= '0;
      read_pointer          <= '0;
      word_valid            <= 1'b0;
    end else begin
      write_pointer_sync[0] <= write_pointer;
      write_pointer_sync[1] <= write_pointer_sync[0];
      word_valid            <= do_read;
      if (do_read) read_pointer <= johnson_next(read_pointer);
    end
  end

endmodule
