// Reset asserted asynchronously, released on wclk
module ermin_reset_sync (
  input  logic wclk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic [1:0] stages;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], 1'b1};
  end

  assign rst_n_sync = stages[1];

endmodule
