// Synchroniser for a quasi-static word: two flops, then taken only when two samples agree.
module foyl_bus_sync #(
  parameter int N = 1,
  parameter logic [N-1:0] INIT = '0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [N-1:0] d,
  output logic [N-1:0] q
);
  // bits of a word written at once can cross on different cycles: a word caught between its old
  // and new value never lasts two samples, so it is never taken
  logic [N-1:0] s, s_d;
  foyl_sync #(.N(N), .INIT(INIT)) u_sync (.clk(clk), .rst_n(rst_n), .d(d), .q(s));
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s_d <= INIT;
      q   <= INIT;
    end else begin
      s_d <= s;
      if (s == s_d) q <= s;
    end
endmodule
