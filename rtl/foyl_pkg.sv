// Foyl logic constants: windows, counts, step times, the trim rule and the cp_i table.
package foyl_pkg;

  // Counting window (architecture, Start-up): fb is counted over W reference cycles after
  // W_SETTLE cycles for a code change to settle and the fb count to cross into the ref domain.
  localparam int W = 32;             // fb edges in W ref cycles when fb is on target
  localparam int W_SETTLE = 4;       // 100 ns: code change, psdiv and two synchroniser stages
  localparam int W_STEP = 36;        // one count, W + W_SETTLE = 0.9 us (the model's start-up)

  // Step times of the start-up, in reference cycles (25 ns).
  localparam int T_BIAS = 40;        // step 1: bias on, 1 us
  localparam int T_PRESET = 40;      // step 1: regulator on with preset, 1 us (R16: 5 mV in 0.5 us)
  localparam int BAND_COUNTS = 4;    // step 2: 3 bisection counts + 1 for the nearer neighbour, 3.6 us
  localparam int T_TAP_LOCK = 120;   // step 3: lock on the tap, 3 us before the lock rule is asked
  localparam int TRIM_MAX_TESTS = 9; // step 4: at most 9 counts from the middle code (R3), 8.1 us
  localparam int T_CLOSE = 112;      // step 5: 2.8 us planned to the lock rule
  localparam int T_RELOCK_MAX = 600; // 15 us: wake, ref return or a step that has not locked
  localparam int T_ALIGN = 2;        // step 5: detector cleared, psdiv held, ref cycles
  localparam int T_SLIP_ARM = 6;     // at lock: 2 cycles of clear, its crossing there and back

  // Band search (step 2): bands 0..7, band 0 slowest.
  localparam int BAND_MIDDLE = 4;    // first bisection probe

  // Lock rule and loss of lock (foyl_lock).
  localparam int LOCK_RUN = 32;      // ref cycles in a row with late low and counts equal
  localparam int LOL_LATE = 4;       // late cycles that mean loss of lock ...
  localparam int LOL_SPAN = 16;      // ... within this many ref cycles
  localparam int LOL_COUNT_DIFF = 2; // fb count this far from W means loss of lock

  // Divider trim rule (step 4; model/trim.py is the bench's copy).
  localparam int TRIM_CODES = 16;    // 4-bit tail trim t3..t0
  localparam int TRIM_MIDDLE = 8;    // first code tried when none is kept
  localparam int TRIM_TOL = 1;       // a code matches when its fb count is W +- 1 and no quadrant turn

  // Loss of reference, timed in the pclk domain (100 MHz).
  localparam int LOR_PCLK = 16;      // no ref edge for 160 ns (6.4 ref cycles) is a lost ref
  localparam int LOR_BACK = 8;       // ref edges in a row, counted in pclk, to call it back

  // Gray counter of fb (foyl_fcnt): fb is below 2x ref in every case, so 8 bits never wrap in W.
  localparam int FCNT_BITS = 8;

  // cp_i by rate (S) and band: pump current code i1 i0 (0.75, 1, 1.25, 1.5 x 20 uA).
  // From the model bench (tt, ss, ff x 320, 360, 400 MHz): Icp Kvco / N spreads 1.26x at 20 uA;
  // 20 uA put ss 320 (band 7) at 3.33 MHz, so the bands the slow and typical corners pick take
  // 15 uA (bandwidth 2.0-2.5 MHz), and bands 0-2, picked at ff with the least gain, keep 20 uA.
  // At 400 MHz bands 6-7 (ss) keep 20 uA: 2.7 MHz holds the ring's noise to 13 ps against 15 at
  // 15 uA (jitter row, ss 400).
  localparam logic [1:0] CP_I_S0_B0 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S0_B1 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S0_B2 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S0_B3 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S0_B4 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S0_B5 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S0_B6 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S0_B7 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S1_B0 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S1_B1 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S1_B2 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S1_B3 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S1_B4 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S1_B5 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S1_B6 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S1_B7 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S2_B0 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S2_B1 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S2_B2 = 2'd1;  // 20 uA: ff: low band, least gain
  localparam logic [1:0] CP_I_S2_B3 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S2_B4 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S2_B5 = 2'd0;  // 15 uA: tt and ss
  localparam logic [1:0] CP_I_S2_B6 = 2'd1;  // 20 uA: ss at 400 MHz, for jitter
  localparam logic [1:0] CP_I_S2_B7 = 2'd1;  // 20 uA: ss at 400 MHz, for jitter

  function automatic logic [1:0] cp_i_code(input logic [1:0] s, input logic [2:0] band);
    logic [1:0] r;
    case ({(s == 2'd3) ? 2'd2 : s, band})   // S = 3 is not a rate: the 400 MHz row
      {2'd0, 3'd0}: r = CP_I_S0_B0;
      {2'd0, 3'd1}: r = CP_I_S0_B1;
      {2'd0, 3'd2}: r = CP_I_S0_B2;
      {2'd0, 3'd3}: r = CP_I_S0_B3;
      {2'd0, 3'd4}: r = CP_I_S0_B4;
      {2'd0, 3'd5}: r = CP_I_S0_B5;
      {2'd0, 3'd6}: r = CP_I_S0_B6;
      {2'd0, 3'd7}: r = CP_I_S0_B7;
      {2'd1, 3'd0}: r = CP_I_S1_B0;
      {2'd1, 3'd1}: r = CP_I_S1_B1;
      {2'd1, 3'd2}: r = CP_I_S1_B2;
      {2'd1, 3'd3}: r = CP_I_S1_B3;
      {2'd1, 3'd4}: r = CP_I_S1_B4;
      {2'd1, 3'd5}: r = CP_I_S1_B5;
      {2'd1, 3'd6}: r = CP_I_S1_B6;
      {2'd1, 3'd7}: r = CP_I_S1_B7;
      {2'd2, 3'd0}: r = CP_I_S2_B0;
      {2'd2, 3'd1}: r = CP_I_S2_B1;
      {2'd2, 3'd2}: r = CP_I_S2_B2;
      {2'd2, 3'd3}: r = CP_I_S2_B3;
      {2'd2, 3'd4}: r = CP_I_S2_B4;
      {2'd2, 3'd5}: r = CP_I_S2_B5;
      {2'd2, 3'd6}: r = CP_I_S2_B6;
      {2'd2, 3'd7}: r = CP_I_S2_B7;
      default: r = 2'd1;
    endcase
    return r;
  endfunction

endpackage
