// Foyl divider-slip detector, clocked by the tap's own output (design review R10, S3).
module foyl_slip (
  input  logic       tap_o,      // ring / 2 from the tap; q1 q0 are sampled by the tap on it
  input  logic       tap_rst_n,  // reset synchronised to tap_o
  input  logic [1:0] q,          // q1 q0: Gray-coded quadrant of the divider against the ring
  input  logic       clr,        // from the ref domain: forget the quadrants seen, drop the flag
  output logic [3:0] seen,       // quadrants seen since the last clear (status)
  output logic       slip        // held once the quadrant has turned a full circle
);
  logic [1:0] q_r;
  logic       clr_r;
  // q comes from the tap's samplers on this clock; two flops keep the model's free timing safe
  foyl_sync #(.N(2)) u_q   (.clk(tap_o), .rst_n(tap_rst_n), .d(q),   .q(q_r));
  foyl_sync #(.N(1)) u_clr (.clk(tap_o), .rst_n(tap_rst_n), .d(clr), .q(clr_r));

  // Gray quadrant to its place round the circle, and the step from the last sample
  function automatic logic [1:0] place(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};          // 00, 01, 11, 10 -> 0, 1, 2, 3
  endfunction
  logic [1:0] p_now, p_last, step;
  assign p_now = place(q_r);
  assign step  = p_now - p_last;

  // Net turn in quarters. A divider beating just outside its lock range whips round fast at one
  // point of its beat, and the tap's samples can skip a quadrant there: a step of two is taken
  // in the direction of the last single step. A locked divider dithering at a quadrant's edge
  // nets zero. A divider pulling in to a new code turns by under one turn, which can cross four
  // quadrant edges; five crossings are more than a full turn: a slip.
  logic signed [3:0] turn;
  logic              dir_neg, started;
  always_ff @(posedge tap_o or negedge tap_rst_n)
    if (!tap_rst_n) begin
      seen    <= '0;
      slip    <= 1'b0;
      turn    <= '0;
      dir_neg <= 1'b0;
      started <= 1'b0;
      p_last  <= '0;
    end else if (clr_r) begin
      seen    <= '0;
      slip    <= 1'b0;
      turn    <= '0;
      dir_neg <= 1'b0;
      started <= 1'b0;
    end else begin
      seen[q_r] <= 1'b1;
      p_last    <= p_now;
      started   <= 1'b1;
      if (started && !slip) begin          // held at the turn that made the slip: no wrap
        case (step)
          2'd1: begin turn <= turn + 4'sd1; dir_neg <= 1'b0; end
          2'd3: begin turn <= turn - 4'sd1; dir_neg <= 1'b1; end
          2'd2: turn <= dir_neg ? turn - 4'sd2 : turn + 4'sd2;
          default: ;
        endcase
      end
      if (turn >= 4'sd5 || turn <= -4'sd5) slip <= 1'b1;   // held until the logic clears it
    end
endmodule
