// Foyl lock rule, loss of lock and the divider-slip detector.
module foyl_lock
  import foyl_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 ref_rst_n,
  input  logic                 tap_o,
  input  logic                 tap_rst_n,
  input  logic                 en,          // loop closed: judge lock
  input  logic                 late_r,      // late, synchronised to ref
  input  logic                 miss_r,      // miss, synchronised to ref
  input  logic                 cnt_valid,   // foyl_fcnt window end
  input  logic [FCNT_BITS-1:0] count,
  input  logic [1:0]           q,           // q1 q0 from the tap
  input  logic                 slip_clr,    // ref domain: clear the slip detector
  output logic                 locked,      // lock rule met, and no loss of lock since
  output logic                 lol,         // one ref cycle: loss of lock while locked
  output logic                 slip_r,      // slip flag, synchronised to ref
  output logic [3:0]           seen_r       // quadrants seen, synchronised to ref (status)
);
  // late or miss: the detector saw more than 1 ns either way, or a second fb edge with no ref
  logic bad;
  assign bad = late_r | miss_r;

  logic [5:0]          run;        // ref cycles in a row with no late, saturating at LOCK_RUN
  logic [LOL_SPAN-1:0] hist;       // late history of the last LOL_SPAN ref cycles
  logic [4:0]          nbad;
  logic                cnt_eq, cnt_far;

  assign cnt_eq  = (count == FCNT_BITS'(W));
  assign cnt_far = (count >= FCNT_BITS'(W + LOL_COUNT_DIFF)) ||
                   (count <= FCNT_BITS'(W - LOL_COUNT_DIFF));

  always_comb begin
    nbad = '0;
    for (int i = 0; i < LOL_SPAN - 1; i++) nbad = nbad + 5'(hist[i]);  // with this cycle: LOL_SPAN
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      run    <= '0;
      hist   <= '0;
      locked <= 1'b0;
      lol    <= 1'b0;
    end else if (!en) begin
      run    <= '0;
      hist   <= '0;
      locked <= 1'b0;
      lol    <= 1'b0;
    end else begin
      lol  <= 1'b0;
      hist <= {hist[LOL_SPAN-2:0], bad};
      if (bad) run <= '0;
      else if (run != 6'(LOCK_RUN)) run <= run + 1'b1;
      if (!locked) begin
        // a window of W = LOCK_RUN cycles that ends a late-free run of LOCK_RUN, with equal counts
        if (cnt_valid && cnt_eq && !bad && run >= 6'(LOCK_RUN - 1)) locked <= 1'b1;
      end else if (nbad + 5'(bad) >= 5'(LOL_LATE) || (cnt_valid && cnt_far)) begin
        locked <= 1'b0;
        lol    <= 1'b1;
        run    <= '0;
      end
    end

  logic       slip;
  logic [3:0] seen;
  foyl_slip u_slip (.tap_o(tap_o), .tap_rst_n(tap_rst_n), .q(q), .clr(slip_clr),
                    .seen(seen), .slip(slip));
  foyl_sync #(.N(5)) u_slip_sync (.clk(ref_clk), .rst_n(ref_rst_n),
                                  .d({slip, seen}), .q({slip_r, seen_r}));
endmodule
