// Reset synchroniser: asserts with rst_n at once, releases on the second clock edge.
module foyl_rstsync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_o
);
  logic meta;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta    <= 1'b0;
      rst_n_o <= 1'b0;
    end else begin
      meta    <= 1'b1;
      rst_n_o <= meta;
    end
endmodule
