// Reset: asynchronous assert, release on the second clock edge
module reset_sync (
    input  logic clk,
    input  logic rst_in_n,
    output logic rst_out_n
);

  logic meta;

  always_ff @(posedge clk or negedge rst_in_n)
    if (!rst_in_n) begin
      meta      <= 1'b0;
      rst_out_n <= 1'b0;
    end else begin
      meta      <= 1'b1;
      rst_out_n <= meta;
    end

endmodule
