// Foyl divider-slip detector, clocked by the tap's own output (design review R10, S3).
module foyl_slip (
  input  logic       tap_o,      // ring / 2 from the tap; q1 q0 are sampled by the tap on it
  input  logic       tap_rst_n,  // reset synchronised to tap_o
  input  logic [1:0] q,          // q1 q0: Gray-coded quadrant of the divider against the ring
  input  logic       clr,        // from the ref domain: forget the quadrants seen, drop the flag
  output logic [3:0] seen,       // quadrants seen since the last clear
  output logic       slip        // held once all four quadrants were seen: a full turn
);
  logic [1:0] q_r;
  logic       clr_r;
  // q comes from the tap's samplers on this clock; two flops keep the model's free timing safe
  foyl_sync #(.N(2)) u_q   (.clk(tap_o), .rst_n(tap_rst_n), .d(q),   .q(q_r));
  foyl_sync #(.N(1)) u_clr (.clk(tap_o), .rst_n(tap_rst_n), .d(clr), .q(clr_r));

  always_ff @(posedge tap_o or negedge tap_rst_n)
    if (!tap_rst_n) begin
      seen <= '0;
      slip <= 1'b0;
    end else if (clr_r) begin
      seen <= '0;
      slip <= 1'b0;
    end else begin
      seen[q_r] <= 1'b1;
      // a locked divider stays in one quadrant, or dithers between two at a boundary; all four
      // are seen only when its phase against the ring has gone round
      if (&(seen | (4'b0001 << q_r))) slip <= 1'b1;
    end
endmodule
