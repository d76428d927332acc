// Foyl psdiv release, timed on the tap so that fb's first edge lands near a ref edge (S4).
module foyl_align (
  input  logic       tap_o,      // ring / 2, the rate of psdiv's input in either mux position
  input  logic       tap_rst_n,  // reset synchronised to tap_o
  input  logic       ref_t,      // ref domain: toggles at each ref rise
  input  logic       hold,       // ref domain: 1 holds psdiv; its fall asks for an aligned release
  input  logic [1:0] s,          // swallow count S: psdiv divides by 8 + S
  output logic       held        // psdiv held in reset (tap domain)
);
  logic hold_t, ref_s, ref_d;
  foyl_sync #(.N(1), .INIT(1'b1)) u_hold (.clk(tap_o), .rst_n(tap_rst_n), .d(hold), .q(hold_t));
  foyl_sync #(.N(1)) u_ref (.clk(tap_o), .rst_n(tap_rst_n), .d(ref_t), .q(ref_s));

  // A ref edge at time 0 is seen (ref_s != ref_d) at the tap edge u + 2T, u in (0, T]. psdiv's
  // first fb edge comes two input cycles after the first input edge that follows the release.
  // Released at the edge u + (2 + K) T, fb rises at u + (4 + K) T + d, where d in (0, T] is the
  // wait for psdiv's next input edge (on the I clock, the divider's phase against the tap).
  // K = 3 + S puts it at (8 + S) T, the next ref edge, + (u + d - T): within one input cycle,
  // and within half of one three times in four.
  // The wait is a one-hot shift, not a down-counter, and the ref edge is registered before it
  // starts the wait: at the tap's 400 MHz a 4-bit count's zero test, load and decrement missed
  // 2.5 ns by 0.9 ns at the slow corner, and the edge test in the start's own cycle by 0.5 ns
  // (docs/design/flow.md). The edge seen at tap edge E0 starts the wait at E1 with sh[K-2] set; it
  // reaches sh[0] after E(K-1), and held falls at E(K), as the counter released it. An edge seen
  // while psdiv is held is dropped, as before.
  logic [4:0] sh;                 // K = 3 + S <= 6 (S is two bits)
  logic       pend, busy, edge_r;
  logic [4:0] k_hot;              // bit K-2
  assign k_hot = 5'b00010 << s;
  logic start;
  assign start = pend && !busy && edge_r;
  always_ff @(posedge tap_o or negedge tap_rst_n)
    if (!tap_rst_n) begin
      ref_d  <= 1'b0;
      edge_r <= 1'b0;
      held   <= 1'b1;
      pend   <= 1'b0;
      busy   <= 1'b0;
      sh     <= '0;
    end else begin
      ref_d  <= ref_s;
      edge_r <= (ref_s != ref_d) && !hold_t;
      if (hold_t) begin
        held <= 1'b1;
        pend <= 1'b1;
        busy <= 1'b0;
        sh   <= '0;
      end else if (pend) begin
        sh <= (sh >> 1) | (start ? k_hot : 5'b0);
        if (start) busy <= 1'b1;
        if (sh[0]) begin                 // K cycles after the ref edge was seen
          held <= 1'b0;
          pend <= 1'b0;
          busy <= 1'b0;
        end
      end
    end
endmodule
