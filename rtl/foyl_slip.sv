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
  logic [1:0] p_now, p_last, step, step_r;
  assign p_now = place(q_r);
  assign step  = p_now - p_last;

  // Net turn in quarters. A divider beating just outside its lock range whips round fast at one
  // point of its beat, and the tap's samples can skip a quadrant there: a step of two is taken
  // in the direction of the last single step. A locked divider dithering at a quadrant's edge
  // nets zero. A divider pulling in to a new code turns by under one turn, which can cross four
  // quadrant edges; five crossings are more than a full turn: a slip.
  // This runs at the tap's rate (up to 400 MHz), in three stages of a gate or two each: the step
  // registered; the move decoded from it and registered (+1, -1, +2, -2, none; the direction of
  // the last single step kept with them); the net turn as a one-hot place among -5 .. +5 (bit 5
  // is zero), held at either end, each place's next state an and-or of its neighbours. A 4-bit
  // signed add in one cycle missed 2.5 ns by 1.5 ns at the slow corner, the move decoded in the
  // place's own cycle by 0.45 ns (docs/design/flow.md). The stages delay the slip by two tap
  // cycles; once the slip is flagged it is held until cleared, so the place is not frozen.
  localparam logic [10:0] ZERO = 11'b000_0010_0000;
  logic        up1, dn1, up2, dn2, stay, dir_neg, started;
  logic [10:0] pos;

  function automatic logic [10:0] up(input logic [10:0] v, input int n);   // toward +5, held there
    logic [10:0] r;
    r = v << n;
    if (|(v >> (11 - n))) r[10] = 1'b1;
    return r;
  endfunction
  function automatic logic [10:0] down(input logic [10:0] v, input int n); // toward -5, held there
    logic [10:0] r;
    r = v >> n;
    if (|(v << (11 - n))) r[0] = 1'b1;
    return r;
  endfunction

  always_ff @(posedge tap_o or negedge tap_rst_n)
    if (!tap_rst_n) begin
      seen    <= '0;
      slip    <= 1'b0;
      step_r  <= '0;
      {up1, dn1, up2, dn2} <= '0;
      stay    <= 1'b1;
      pos     <= ZERO;
      dir_neg <= 1'b0;
      started <= 1'b0;
      p_last  <= '0;
    end else if (clr_r) begin
      seen    <= '0;
      slip    <= 1'b0;
      step_r  <= '0;
      {up1, dn1, up2, dn2} <= '0;
      stay    <= 1'b1;
      pos     <= ZERO;
      dir_neg <= 1'b0;
      started <= 1'b0;
    end else begin
      seen[q_r] <= 1'b1;
      p_last    <= p_now;
      started   <= 1'b1;
      // the step, from the second sample on
      step_r    <= started ? step : 2'd0;
      // the move: a step of two goes the way of the last single step
      up1  <= step_r == 2'd1;
      dn1  <= step_r == 2'd3;
      up2  <= step_r == 2'd2 && !dir_neg;
      dn2  <= step_r == 2'd2 && dir_neg;
      stay <= step_r == 2'd0;
      if (step_r == 2'd1) dir_neg <= 1'b0;
      if (step_r == 2'd3) dir_neg <= 1'b1;
      // the place
      pos <= ({11{up1}} & up(pos, 1)) | ({11{dn1}} & down(pos, 1))
           | ({11{up2}} & up(pos, 2)) | ({11{dn2}} & down(pos, 2)) | ({11{stay}} & pos);
      if (pos[10] || pos[0]) slip <= 1'b1;  // five quarters either way; held until cleared
    end
endmodule
