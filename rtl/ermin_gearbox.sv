// Byte gearbox from a lane byte clock to wclk
//
// Bytes are taken on the falling edge of the byte clock, where the deserialiser holds them
// stable, paired into 16-bit words (first byte in the low half) and written into an eight-word
// asynchronous FIFO with Gray-coded pointers. The write side is held in reset while the lane's
// dividers are held, so every burst starts with an empty FIFO and its first byte in the low half.
module ermin_gearbox #(
  parameter int DEPTH_BITS = 3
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

  localparam int DEPTH = 1 << DEPTH_BITS;

  logic [15:0]         memory [DEPTH];
  logic [7:0]          low_byte;
  logic                have_low;
  logic [DEPTH_BITS:0] write_binary;
  logic [DEPTH_BITS:0] write_gray;
  logic [DEPTH_BITS:0] write_gray_sync [2];
  logic [DEPTH_BITS:0] read_binary;
  logic [DEPTH_BITS:0] read_binary_next;
  logic [DEPTH_BITS:0] write_binary_next;
  logic                do_read;

  // write side
  assign write_binary_next = write_binary + 1'b1;

  always_ff @(negedge byte_clock or negedge write_rst_n) begin
    if (!write_rst_n) begin
      low_byte     <= 8'd0;
      have_low     <= 1'b0;
      write_binary <= '0;
      write_gray   <= '0;
    end else if (!have_low) begin
      low_byte <= byte_in;
      have_low <= 1'b1;
    end else begin
      have_low     <= 1'b0;
      write_binary <= write_binary_next;
      write_gray   <= write_binary_next ^ (write_binary_next >> 1);
    end
  end

  always_ff @(negedge byte_clock) begin
    if (write_rst_n && have_low) memory[write_binary[DEPTH_BITS-1:0]] <= {byte_in, low_byte};
  end

  // read side
  assign read_binary_next = read_binary + 1'b1;
  assign not_empty        = (write_gray_sync[1] != (read_binary ^ (read_binary >> 1)));
  assign do_read          = read_enable && not_empty;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_sync[0] <= '0;
      write_gray_sync[1] <= '0;
      read_binary        <= '0;
      word               <= 16'd0;
      word_valid         <= 1'b0;
    end else if (flush) begin
      write_gray_sync[0] <= '0;
      write_gray_sync[1] <= '0;
      read_binary        <= '0;
      word_valid         <= 1'b0;
    end else begin
      write_gray_sync[0] <= write_gray;
      write_gray_sync[1] <= write_gray_sync[0];
      word_valid         <= do_read;
      if (do_read) begin
        word        <= memory[read_binary[DEPTH_BITS-1:0]];
        read_binary <= read_binary_next;
      end
    end
  end

endmodule
