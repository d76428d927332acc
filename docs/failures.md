# Foyl design failures

Each design failure met while building the first cut, with its cause and fix (or marked open),
block by block. Runs named 'scratch' are exploratory decks under build/work/, not
committed; the others are benches of signoff/foyl.toml.

## Design failures: ring, reg, bias

Each entry: what failed, the cause, the fix. Runs are scratch runs in `build/work/ring/` unless named.

1. **The first ring latched instead of oscillating** (ring with standard-Vt devices, vreg 0.8 V,
   tt). Cause: `pfet_01v8` at |Vgs| = 0.8 V carries nanoamperes (8.6 nA/µm at L = 0.3, tt −40 °C,
   DC operating-point sweep), so at the bottom of the vreg window the couplers overpowered the ring
   PMOS. Fix: every device that sees only vreg as drive is `nfet_01v8_lvt`/`pfet_01v8_lvt`
   (13.6 µA/µm for the lvt PMOS at 0.8 V in the same sweep); NMOS band switches stay standard-Vt
   because their gates swing to vdd.
2. **Ring B never moved** (first netlist). Cause: the inner nodes of the second ring were named
   b1, b2, the same names as the band inputs, so ring B's nodes were tied to the band pins. Fix:
   inner nodes renamed p1 p2 (ring op) and n1 n2 (ring on).
3. **The start-up PMOS of the bias stopped ngspice at ss −40 °C**. Cause: the `pfet_01v8` bin at
   W = 0.42, L = 20 has a negative Pclm at ss, a fatal model check. Fix: L = 8 (about 1 µA of
   pull-up, still off once the core runs).
4. **The regulator railed vreg to vdd for vctrl ≥ 1.0 V** (first ring bench at tt −40 °C showed
   band 7 at 2.29 GHz with vctrl = 1.2 V). Cause: the OTA's mirror was a standard-Vt PMOS at L = 1;
   its Vsg of about 1.1 V pulled the diode node down to 0.7 V and left the input device M1 in
   triode once vctrl passed 1.0 V, so the loop lost its gain. Fix: mirror in `pfet_01v8_lvt`,
   W = 4, L = 1 (Vsg ≈ 0.6 V); the open-loop test (`build/work/ring/treg.py`) then holds vreg within
   +5 to +30 mV of vctrl from 0.8 to 1.2 V at every corner.
5. **Regulator phase margin 30° at the least load** (ss 125 °C, 0.3 mA, first cut with a 0.4 pF
   Miller capacitor). Cause: the Miller capacitor was smaller than the pass gate's own ~1.5 pF, so
   there was little pole splitting and the output pole gm_pass/Cout sat near the crossover. Fix:
   CC ≈ 1.6 pF (28 × 28 µm MIM), COUT 10.8 pF (6 × 30 × 30 µm), tail 80 µA: margin 55–78° over
   0.3–3 mA at tt, ss −40/125, ff −40.
6. **A slow ring point voided the ring bench at ss −40 °C** (band 0 at vctrl = 0.8 V gave fewer than
   two edges in the 18 ns window; the failed measure voids the run). Cause: the ring at ss, cold,
   0.8 V runs below 110 MHz. Fix: the bench counts rises on the vector first (no measure that can
   fail) and reruns a slow point for 400 ns.
7. **Regulator crossover 15.8 MHz at ss 125 °C, and 12.2 MHz with vreg 160 mV high at ff 125 °C**,
   both at 0.3 mA (R5; scratch `build/work/loopfix/runx.py`, the cell with a 1 GH / 1 F break at
   M1's gate, first cut). Cause: the OTA's gm (80 µA tail, 2 × 4/1 pair) was too low for the
   1.6 pF Miller capacitor at ss hot; at ff hot the lvt pass device leaks more than the least load
   takes even with its gate as high as the 2 × 4/1 mirror lets the OTA pull it, so the OTA rails.
   Fix: tail × 12, pair and mirror 4 × 4/1, and a bleeder of about 0.5 mA: crossover 29.7 MHz at
   ss 125 °C, margin ≥ 53.8°, Kreg 0.964–1.001 everywhere (`benches/reg.sp`, tt/ss/ff at −40, 27,
   125 °C). A larger tail alone (× 16) starved the tail at vctrl = 1.2 V at ss 125 °C.
8. **The first bleeder drew 0.7 mA** (res_high_po 1.41 × 5 µm: 1.26 mW, more than the plan's
   0.9 mW for pfd, cp, reg and bias together); 1.41 × 12 µm (0.3 mA) left 49.6° at ff −40 °C and
   0.3 mA (scratch, same runner). Cause: the least-load margin rests on the pass device's gm at its
   least current. Fix: 1.41 × 7 µm (0.53 mA at tt), margin 53.8°.
9. **The regulator's loop cannot be broken from a bench**: M1's gate is vreg inside the cell, and
   the ports are fixed, so neither an L/C break nor a Middlebrook probe fits. Fix: the bench reads
   T = H/(1 − H) from the closed-loop response, exact for a follower whose pair sees vctrl and vreg
   alike; against the scratch break it reads the crossover up to 11 % high and the margin up to
   7° low (125 °C, 0.3 mA, vctrl 0.8 V); the break itself gives at least 28.6 MHz and 53.8°.
10. **A slow point measured early moved the band figures** (the cost cuts before run I; scratch runs of
   `benches/ring.sp` on run H's header and cells at tt and ss −40 °C, a slow 0.8 V point carried
   on in its 20 ps run until 4 rises lay after 22 ns, against run H): f up to 0.63 % off (ss −40 °C band 6, 204.8 → 206.1 MHz), its
   power up to 2.9 %. Cause: at low ring current the regulator has not settled by 22 ns.
   Fix: the slow point keeps its 150 ns settle; only its step (100 a cycle) and its end move.
11. **The ring bench's main run was 25.8 steps a cycle** on band 7 at 1.2 V at ff −40 °C (1938.7 MHz;
   31 at tt, 38.5 at ss −40 °C; the cost notes' run A), short of the kit notes' 50. Cause: one 20 ps
   step for all 16 points, set for 1 GHz. Fix: each point's step from the bands above it, checked
   against what it measured and run again at 51 a cycle when short; f_high 1938.67 → 1945.02 MHz.

## ilfd and cml2cmos: design failures met

1. **Ring latched, no oscillation.** Both stages wired straight (two inversions round the loop).
   Fix: stage I takes Q crossed, one net inversion. (prototype deck, tt)
2. **Q led I by 90°.** The inversion was at stage Q's input. Fix: put it at stage I's input.
3. **Tail current did not tune.** DAC on a shared tail: 892, 919, 854 MHz at 140, 200, 280 µA
   (prototype, tt, vreg 1.0 V): a resistive-load stage runs at about 1/RC. Fix: DAC on a separate
   latch tail; more latch current lowers ωp = (1 − gmc·R)/(R·C).
4. **Stages latched statically** when the latch current exceeded the input pair's (input pair on a
   weak DC, prototype). Fix: the input pair carries the switched injection current, ~75 µA mean,
   above the DAC base.
5. **Free-running far above the target** (496–723 MHz with a 50 fF differential MIM) while the
   divider still divided at every code: forced division, not injection locking near ω0. Fix:
   differential MIM 6 × 6 µm, mid code at ~382 MHz (tt).
6. **Converter duty 60 %, then 58 %.** Footers only gave unequal slew; then the divider's 2f common
   mode (200 mV p-p) moved each single-ended slice. Fix: headers and footers; cross-coupled pair as
   strong as the drivers (49.4–50.0 % in the converter deck).
7. **Stage fit failed** (T0 ≈ 0, ωp < 0). Cause found in round 2: the bench set the opened input
   pair's gate level with an E-source across `qp qn`, which gives their *difference* (0 V at
   balance), not their common mode, so the input pair sat at 0 V and T0 ≈ 0. Fix: a B-source
   0.5·(v(qp)+v(qn)). With that, the fit with the latch active still gives ωp < 0 (the latch's
   negative conductance exceeds the load's at the balanced point); the bench now also fits the
   stage with the cross-coupled pair's gates held at the output common mode (see the design note).
8. **Trim span 1.58 < 1.8** (tt, 400): the frequency flattens at high latch current; a lower base
   (16 units of 3.3 µA) stopped code 0 from oscillating. Open.
9. **No code locks at ss, 400 MHz** (ring's point: vreg 1.001 V, 327 ps edges): the divider runs
   near 115–175 MHz. Round 2 found the cause (scratch runs of the first cut, bench deck, 400 MHz,
   tails driven at the ring's vreg and edge): (a) the first cut's tt figures came from 60 ps
   edges; with the ring's real point (vreg 1.024 V, 372 ps) the same netlist at tt free-runs at
   298/200/150 MHz (codes 0/8/15) and locks only at code 0, so tt was failing too; (b) the load's
   R·C moves far over corners: res_high_po W 0.69 L 6 is 3.35/3.95/2.84 kΩ and a 6 × 6 µm MIM
   75.6/87.0/65.3 fF at tt/ss/ff (`.ac` at 100 MHz), so R·C is 1.36× at ss and 0.73× at ff; at ss
   the first cut free-ran at 216/156/125 MHz. Not the cause: headroom. The balanced `.op` with the
   tails at 1.0 V (ss, 125 °C) has the input pair at 78 µA against 96 µA at tt, tail nodes at
   0.08–0.13 V, outputs at 0.76–0.77 V. Fix: MIM 3 × 3 µm (~19 fF differential), so every code's
   free-running frequency at ss stays above 400 MHz. With the tails switched rail to rail by the
   ring, the divider then divides statically below its free-running frequency (lock below is
   wide) and loses lock about 4 % above it (tt, code 15 with 539 MHz free-running: lock to +41 %
   at 400 MHz, scratch edge search).
10. **ss codes 0 and 1 did not free-run** with a DAC base of 16 units (bench, ss 400): the latch is
    too weak for the DC-held two-stage ring to oscillate, so the trim span was undefined. Fix: base
    18 units (60 µA); every code free-runs at ss 400 (665.6 MHz at code 0, bench ss 400). Still
    open at ss 320 (vreg 0.955 V, tails held at 0.826 V): codes 0 and 1 do not free-run there, so
    the bench prints trim_span = nan at ss 320 (bench ss 320); both codes still lock at the target.
11. **The MSB step was a third smaller than the others** (e.g. 3.3 % against 4.3–4.8 % on either
    side, tt): with equal switches, the 8-unit branch dropped more across its switch, so its mirror
    sat deeper in triode. Fix: switch widths by weight (1, 1, 2, 4 µm); the 7→8 step is now
    3.5 % between 3.7 % and 3.3 % (bench tt 400).
12. **Current-steering DAC tried and dropped** (scratch, tt): bits off steered into the input
    pair's tail, to make the steps more even. The low codes stopped free-running (latch too weak)
    and the 7→8 step reversed (1139 → 1174 MHz).
13. **Trim span below 1.8 with steps ≤ 4 % (R2): missed.** The frequency falls with latch current
    in a compressive curve (largest steps at code 0), while a binary DAC is linear in current; 15
    steps of at most 4 % allow at most 1.846×, so every step would have to be 3.8–4.0 %. Base 14
    gives span 1.87 with a 5.1 % first step (scratch, tt 400, ring point). With base 18 (this
    version): span 1.716 / 1.570 / 1.850 with largest steps 4.40 / 3.91 / 4.64 % at tt / ss / ff
    400 (bench). Open: a DAC whose unit grows with code, or a second tuning element.
14. **The ring's edge came out negative** from benches/measure.py at ff 400 and tt 320 (−843 ps and
    −1101 ps): it takes the first 10 % and the first 90 % crossing after its start time, and when
    the run starts mid-edge the 90 % one belongs to the earlier edge. Fix in the bench: the edge
    is taken modulo the ring's period (407 and 464 ps), with the raw figure printed.
15. **Converter duty quantised to 1 %**: benches/waves.py's duty counts samples above the threshold
    (one step is 1 % at 50 steps a cycle), so 51.00 % read for 50.80 %. Fix: the bench computes
    duty from interpolated rising and falling crossings.

Round 3 (the divider re-cut after design review R14, R22, R23; scratch runs in
`build/work/ilfd/`, not committed, unless a bench is named):

16. **No ring with a stable balanced point** (ωp > 0). To follow section 2.1 literally (gmc·R < 1,
    the −90° from the pole and the right-half-plane zero), a gate-drain MIM of 4–14 µm a side was
    added to the input pair to bring ωz near 1–3 GHz. Scratch free-running runs at tt (vreg 1.0 V,
    more than a dozen configurations of R, the pairs' widths, the cross-coupled tail and the MIM): either the kick
    decayed (loop gain 0.7 at the −90° point, period 1.05 ns) or the ring oscillated at 22–72 mV,
    with the stage fit at balance giving a gain at ω0 = √(ωp·ωz), T0·√(ωp/ωz), of 0.72–1.06
    against the 1 the ring needs before the converter's and the tail's extra lag.
    Cause: at vreg ≈ 1 V the stage's gain is small (gm1·R ≈ 1.3 with the devices' gds at L 0.15 to
    0.25), and every femtofarad that lowers ωz also loads the output. Fix taken: the cross-coupled
    pair is regenerative at the balanced point (bench: `ac_t0` < 0, `ac_fp_mhz` < 0), so it starts
    the ring; at the ring's amplitude its effective transconductance falls and the stage has a
    positive pole (`ls_fp_mhz`), as section 2.1 describes for the limiter. The input pair carries at
    least 80 µA plus the injection against the cross-coupled pair's 120 µA and every code
    free-runs, so no code holds a static state. The opened stage at balance is still regenerative:
    open, see the design note.
17. **Free-running test lost its kick** (scratch): the run used `uic` with `.ic` on the outputs, so
    the bias (diode, AC-coupled tail gates through 21 kΩ) charged from 0 V for about 70 ns and the
    kick died before the tails carried current. Fix: start from the operating point and kick with
    a 100 µA, 0.5 ns current pulse across ip, in.
18. **Slow codes read as latched** (scratch): a 40 ns run counted over its second half saw three
    edges of a 160 MHz code and printed no frequency, which looked like a static latch. Fix: the
    bench counts over 80 ns after 30 ns (at least ten cycles of the slowest code) and fails the run
    if a code gives fewer than six edges.
19. **The lock test refused its own window** (bench, tt 400, first run): the window ran to the end
    of the transient, past the ring's last rising edge, so the injection did not cover it and
    `lock_test` raised. Fix: the window ends on the last injection edge.
20. **m spreads 0.38–0.91 over the corners** (bench `signoff sim signoff/foyl.toml ilfd`, 400 MHz:
    ff 0.377, tt 0.682, ss 0.910), outside 0.5–0.8 at ss and ff. Not the coupling: the tail units
    alone (the 19 units of code 11 on their AC-coupled gate, Vds held at 0.15 V, the same MIM and
    drive; scratch `mu_C.sp`) give m = 0.55 / 0.53 / 0.53 at tt / ss / ff. Cause: headroom. At
    vreg 1.0–1.08 V the loads drop 0.26 V, the lvt input pair needs Vgs ≈ 0.63 V (Vth 0.55 V at
    W 16), and the tail node sits at 0.07 V (ss) to 0.10 V (tt) (`.op`, code 15), so the units run at
    the edge of triode and the pair's own 2f common mode on the tail node modulates their current
    by an amount and phase that change with the corner. An 8 × 8 µm MIM on the tail node moved m the
    wrong way (ff 0.23, ss 1.04, scratch); a weaker cross-coupled tail with wider devices did not
    change the spread (ss 0.85–1.01, ff 0.36–0.43, scratch). At 320 MHz m is 0.39–0.76 (bench).
    Tried next: native pairs (nfet_03v3_nvt L 0.5, scratch, tt): the tail rises to 0.62 V, but the
    pair's gate and drain share one DC level in the ring, so its Vds equals its Vgs, 0.07–0.10 V
    with Vth −0.14 V (`.op`: gds 0.49–0.69 mS against gm 0.55 mS), and the ring did not oscillate;
    with a native input pair and the lvt cross-coupled pair it oscillated at 52–143 mV only. The
    headroom (vreg − load drop = Vgs of the pair + the tail's Vds) needs a pair Vth between the
    lvt's 0.55 V and the native's −0.14 V. Open.
    Fourth attempt (round-4 candidate, not landed; scratch runs in `build/work/ilfd4/`, not
    committed): a tail whose injection is a current ratio, with a PMOS bleed for the headroom.
    *The cause, measured again* on the round-3 divider (scratch `drive.py base.spice`: the bench's
    lock run at the target, the ring's point from the round-3 table, the tail units' drain currents
    saved beside the pair's; codes 9 / 11 / 7 at tt / ss / ff 400): the units themselves give
    m = 0.59 / 0.61 / 0.44; the rest is the tail node's own 2f ripple (the pair's rectified common
    mode, 42 / 53 / 31 mV), which draws 18 / 50 / 12 µA through the node (mostly capacitive, about
    85 / 185 / 75 fF with the pair's Cgs) at a phase set by where the picked code sits in the lock
    range (ripple at −35° / −136° / +35° from the injection): it adds at ss and subtracts at ff. At
    ff the tail sits at 0.27–0.33 V, so headroom is not the whole cause; over the codes at ff 400,
    m falls from 0.57 (code 1) to 0.30 (code 11) as the ripple's phase turns by 140°.
    *The circuit.* Each input-pair tail is a DC half, MBx + MU0x..MU3x (8 + 1, 2, 4, 8 units,
    nfet_01v8 W 4.5 L 0.5, gates on `ib`, about 4.9 µA a unit; switches MS0x..MS3x W 1.125, 2.25,
    4.5, 9, L 0.15), plus a switched half shared by the two stages, MBS + MU0S..MU3S (8 + 1, 2, 4, 8
    units W 7.2 L 0.5, about 8 µA a unit; switches MS0S..MS3S W 2, 4, 8, 16, L 0.15) on node `ts`.
    Two steering switches MJI, MJQ (nfet_01v8 W 8 L 0.15, drains `tii`, `tiq`, sources `ts`) send it
    to stage I while injp is high and to stage Q while injn is high; their gates take the ring
    through CJI, CJQ (MIM 3.5 × 3.5 µm) and sit at vreg through RJI, RJQ (res_high_po W 0.35 L 40,
    42 kΩ). So m ≈ (2/π)·IB/(IA + IB/2) ≈ 0.57 comes from a unit ratio, the same at every code, and
    the tail never falls below its DC half. The bleed: MNB (4 units, 40 µA) into an lvt PMOS diode
    MPD (pfet_01v8_lvt W 20 L 0.35) on vreg, mirrored by MPIP, MPIN, MPQP, MPQN (W 40 L 0.35, 44–56 µA
    a side, `.op` code 8 tt/ss/ff) into the four outputs: they rise about 0.1 V and the tail sits at
    0.21–0.33 V. CCI, CCQ, RBI, RBQ and the AC-coupled gates are gone; ports unchanged.
    *Steps* (scratch, the same lock run at codes 9 / 11 / 7): the bleed alone on the round-3 tails gave
    m = 0.50 / 0.75 / 0.34 (it moves ss, not ff); the steered tail alone 0.96 / 1.00 / 0.72 (its
    source side within 0.74–0.81, but 39 µA of ripple current still added at ss); a smaller switched
    share (both halves W 6) with the bleed spread m to 0.41 / 0.72 / 0.32; a stronger bleed (5 units,
    W 60) gave 0.61 / 0.70 (code 10) / 0.56, but code 0 stopped free-running at ss 400 (scratch bench).
    *Bench on the first cut* (commit b35c1af: cross-coupled tails of 12 units, bleed of 4 units
    into MPD W 20 and bleeds W 40; `benches/ilfd.py --corner C --rate R --no-fit`, run with its PARALLEL
    set to 1 through the scratch wrapper `build/work/ilfd4/run_wt.py`; the ring's point measured with
    this divider; seed 1):

    | figure | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
    |---|---|---|---|---|---|---|
    | ring band / vreg V / edge ps | 3 / 1.0020 / 485.0 | 6 / 0.9583 / 415.9 | 1 / 1.0615 / 527.6 | 4 / 1.0281 / 384.8 | 7 / 1.0048 / 335.1 | 2 / 1.0524 / 417.4 |
    | m (round 3) | 0.544 (0.461) | 0.635 (0.763) | 0.527 (0.389) | 0.639 (0.682) | 0.760 (0.910) | 0.559 (0.377) |
    | picked code | 7 | 8 | 6 | 8 | 10 | 7 |
    | lock below / above % | 31.88 / 40.00 | 35.94 / 40.00 | 21.56 / 40.00 | 40.00 / 40.00 | 40.00 / 26.88 | 35.31 / 40.00 |
    | trim span / step max / min % | 2.526 / 11.56 / 3.40 | 2.133 / 10.07 / 2.39 | 2.851 / 12.62 / 4.12 | 2.543 / 11.62 / 3.44 | 2.200 / 10.19 / 2.66 | 2.846 / 12.61 / 4.12 |
    | trim_step_over_lock | 0.161 | 0.133 | 0.205 | 0.145 | 0.152 | 0.167 |
    | swing_min mV (round 3) / picked | 105.8 (147.3) / 233.1 | 68.7 (167.3) / 212.2 | 83.5 (129.5) / 217.4 | 111.4 (149.1) / 209.6 | 99.1 (191.5) / 195.4 | 81.0 (99.3) / 208.0 |
    | tail current DC / least µA | 133.3 / 57.8 | 141.2 / 57.8 | 124.1 / 53.7 | 142.9 / 53.7 | 160.3 / 52.8 | 132.5 / 50.7 |
    | ilfd_power_mw (round 3) | 0.961 (0.943) | 0.931 (0.798) | 0.982 (0.840) | 0.998 (0.955) | 1.002 (0.903) | 1.012 (0.977) |
    | quad_deg / duty I % | 90.00 / 50.70 | 90.00 / 50.33 | 90.00 / 50.68 | 90.00 / 50.21 | 90.00 / 49.33 | 90.00 / 50.75 |
    | CPU s | 215.8 | 189.7 | 213.4 | 169.9 | 229.9 | 234.4 |

    *Result: m is inside 0.5–0.8 at all six points* (0.527–0.760), the lock range is at least 21.6 %
    a side, the largest trim step falls to 10–12.6 % and is at most 0.21 of the lock range (R22's
    quarter met at all six). *Cost:* the least free-running swing over the matching codes falls to
    69–111 mV (round 3: 99–192 mV), below the 150 mV at which the converter was seen to run (item
    24), and the divider draws 0.02–0.14 mW more. Why: the bleed has only 0.13–0.17 V across it
    (`.op`, code 8) and enters triode at the outputs' upper peaks, so it loads them like a resistor
    beside R; the low codes, which barely oscillate, lose most. Scratch, ss 400 (table's ring
    point), code 0 free-running swing against m at code 10: the round-3 divider 264 mV / 0.88; with
    the steered tail, 3 units into W 30 bleeds 143 mV / 0.84; this bleed 76 mV / 0.76; 3 units into
    W 80 bleeds 137 mV / 0.80; 4 units into W 60 bleeds 140 mV / 0.82 (ff 400 code 7: 0.58). So with
    this bleed, m at ss is bought with the low codes' swing; a bleed that does not load the output
    (a PMOS with room to saturate, which vreg ≈ 1 V does not give) or a base that keeps code 0 well
    above its start-up current would be needed to keep both.
    *Kept aside* (not landed): the same tail with the cross-coupled tails MCI, MCQ at 14
    units (140 µA, from 12) and a stronger bleed, MNB 5 units (50 µA) into MPD W 25, mirrored by
    MPIP..MPQN W 50 (all pfet_01v8_lvt L 0.35; 54–68 µA a side, tail 0.22–0.33 V, `.op` code 8): the stronger cross-coupled pair keeps the low codes
    swinging under the bleed's load (scratch, ss 400 code 0: 102 mV, m 0.74 at code 10). Same bench,
    same wrapper, the ring's point measured, seed 1:

    | figure | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
    |---|---|---|---|---|---|---|
    | ring band / vreg V / edge ps | 3 / 1.0020 / 485.7 | 6 / 0.9583 / 416.1 | 1 / 1.0614 / 527.8 | 4 / 1.0281 / 385.0 | 7 / 1.0048 / 333.8 | 2 / 1.0523 / 416.8 |
    | m | 0.539 | 0.620 | 0.517 | 0.637 | 0.737 | 0.568 |
    | picked code | 8 | 9 | 7 | 9 | 10 | 7 |
    | lock below / above % | 38.12 / 40.00 | 40.00 / 40.00 | 25.00 / 40.00 | 40.00 / 40.00 | 40.00 / 21.56 | 40.00 / 40.00 |
    | trim span / step max / min % | 2.593 / 11.79 / 3.56 | 2.169 / 10.07 / 2.60 | 2.961 / 12.88 / 4.42 | 2.611 / 11.84 / 3.59 | 2.226 / 10.20 / 2.83 | 2.956 / 12.87 / 4.41 |
    | trim_step_over_lock | 0.151 | 0.126 | 0.198 | 0.148 | 0.166 | 0.161 |
    | swing_min / swing_picked mV | 131.2 / 252.4 | 102.3 / 228.5 | 110.3 / 240.1 | 137.1 / 225.5 | 130.4 / 193.0 | 109.0 / 214.3 |
    | tail current DC / least µA | 142.0 / 61.0 | 149.8 / 62.5 | 132.9 / 56.3 | 151.6 / 56.4 | 160.8 / 56.4 | 132.6 / 49.3 |
    | ilfd_power_mw | 1.074 | 1.035 | 1.103 | 1.111 | 1.082 | 1.100 |
    | quad_deg / duty I % | 90.00 / 50.68 | 90.00 / 50.41 | 90.00 / 50.65 | 90.00 / 50.29 | 90.00 / 49.34 | 90.00 / 50.66 |
    | CPU s | 175.1 | 155.5 | 198.9 | 170.6 | 229.4 | 195.5 |

    m 0.517–0.737 at all six points; lock at least 21.6 % a side; trim steps at most 12.9 %, at most
    0.20 of the lock range; swing_min 102–137 mV (round 3: 99–192 mV; still under 150 mV at every
    point, item 21); power 0.12–0.26 mW above round 3. So this attempt meets m, and R22's step, but
    not the swing, and it costs power.
    Not run on either: the fit (`ac_*`, `ls_*`), the iq bench, the loop, the behavioural view
    (`behav/ilfd.spice` still describes round 3), `signoff sim` (its bench runs two ngspice at once,
    over the share of cores it had). Not landed: the candidate changes every bench downstream of the
    divider and lowers the swing further, so it waits until those benches have run on it; this note,
    with its devices and sizes, is its record (its schematic was not committed).
21. **Swing under 150 mV at high codes** (bench): the least free-running swing over the matching
    codes is 147.3 / 149.1 mV at tt 320 / 400 and 129.5 / 99.3 mV at ff 320 / 400 (ss: 167–192 mV). The top codes add tail
    current that the squeezed tails (item 20) do not pass, and the ring runs faster there, so the
    load's R·C filters more. Open, with item 20.
22. **First trim steps of 16–18 %**: the free-running frequency rises about linearly with the
    input pair's tail current above an offset (tt: 170 MHz at 80 µA, 433 MHz at 160 µA), so a
    binary trim in equal units gives its largest relative step at code 0 (17.2 % tt, 16.4 % ss,
    17.9 % ff at 400 MHz). Against the lock range measured at the picked code (below + above) this
    is 0.21–0.24 at tt, 0.29–0.31 at ss and 0.23–0.27 at ff, above the quarter of R22 at ss and at
    ff 400. Open: a larger base with smaller units trades span (2.61× at ss 320) for step.
23. **The behavioural loop stopped** (`python3 benches/foyl.py loop --view behav --rate 400`): a
    linear tuning law in `behav/ilfd.spice` dropped `ilfd_step`, which `benches/loop_behav.sp` reads
    to pick its trim code, so ngspice stopped on an undefined parameter; with the geometric law
    back, an amplitude of 0.12 V and a common mode 0.26 V below vreg (the transistors' figures)
    left the loop unlocked at 400 MHz (60.5 ps in the last ten cycles against 50). Fix: the
    geometric law fitted to codes 0 and 15 at tt 400 and round 2's 0.15 V and 0.3 V; the
    behavioural loop locks at 320, 360 and 400 MHz (31.6, 21.6, 25.3 ps).
24. **The converter stops at 100 mV** (scratch `build/work/ilfd/duty2.py`, the converter alone): at
    100 mV differential peak its output stays at vdd at tt, ss and ff; at 150 mV and above it runs
    at 50.1–50.3 % whatever the common mode (0.65 or 0.85 V). With item 21 this means that at
    ff 400 the upper matching codes (free-running swing 99–117 mV at codes 9–14) may not reach the I clock, so a
    sequencer counting through the converter could end its run of matching codes lower than the
    bench, which counts ip − in. Open, with item 21.
25. **Quadrature 1.1–33.5° and duty 42.6–61.5 % under mismatch** (iq bench, tt 400, 30 seeds;
    seed 11 lost a whole I period). Cause, from a run that saved the divider's outputs and the
    converters' nodes (seeds 2, 3, 11): the divider's own quadrature stayed within 3° and its
    duty within 49.2–50.9 %, while each converter's output moved by up to 10 % of duty and 22°:
    each single-ended side sliced its AC-coupled input against a replica inverter's trip point,
    with L 0.15 devices whose trip points mismatch by tens of mV on a 125 mV single-ended peak.
    Fix: the converter slices the differential signal with a DC-coupled complementary
    self-biased lvt pair (W 8 / 4, L 0.5; duty σ 0.45 %, delay σ 0.96° on the converter-alone
    mismatch deck at tt). A pair twice that size (σ 0.32 % / 0.70°) loaded the divider so that no
    trim code locked at ss 400; at the chosen size the divider's differential MIMs went from 8.5
    to 7.8 µm to keep ss 400's lock_above at 13.75 % (4.69 % without). Seeds after the fix:
    `docs/design/iq.md`, round 4. Open: the quadrature σ a converter is above the budget's share,
    and the input load is unequal (`inn` 91 fF, `inp` 11 fF).
26. **Round-5 converter, delay σ 1.5–1.9°** (scratch first cut: pair loads to vdd only, outputs at
    1.25 V; `benches/cml2cmos_mm.py --seed 1`, tt 400, 10 and 30 instances): the slicer's delay
    followed its input common mode, so MD's and MT's vth moved the delay 3.2° and 2.3° per 10 mV.
    Fix: Thevenin loads (outputs near 1.0 V): 0.74° per 10 mV, then larger slicer devices.
27. **Duty loop dead at the operating point** (scratch, `.op` at tt): comparing `out` with a second
    slicer's output put both at 0 V at balance, `va` = `vab` = 0 and the error amplifier off.
    Fix: compare `out` with its own complement `o2a`; the `.op` then sits at mid-rail, 0.85 V.
28. **The 2f common mode moved the delay 12.0° p-p** (55 mV at 2f over four phases, `--seed 0`, tt;
    the duty held within 0.11 %): the tail (W 48 L 1) in triode, its current ±24 % at 2f. Fix: a
    saturated tail W 24 L 0.5 and a W 12 L 0.15 pair: 6.5° p-p. Open: the rest is the tail's
    and sources' 2f charging current; rising and falling edges move together (loop-blind).
29. **Delay σ 0.46° against 0.25° (R33)**, converter alone, tt 400, 30 instances of seed 1 (duty σ
    0.079 %). Attempts (12 instances each): slicer L 0.5 0.99–1.24°; slicer N 2 / P 4 at L 0.35,
    tails L 0.3: 0.64°; slicer NMOS tails from `ib` 0.64–0.87°; slicer widths ×2: 0.37°; ×3: 0.34°
    at 0.67 mW (ff over 0.7 mW); after the landed cut, a bias mirror of 4× the diode's area (MD
    W 8 L 2, MT W 39 L 0.5; 30 instances): 0.41°, not landed. Open; the spread by device is in
    `docs/design/cml2cmos.md`.

Round 5 (the re-cut for R26, R29, R32–R35; scratch runs in `build/scratch/`, not
committed, at a fixed vreg and 370 ps edges unless a bench is named):

26. **Lock range of ±9–13 % after the re-cut.** First cut of round 5 (pairs W 72 / 48 L 0.45, 12
    cross-coupled units, one W 4 / 8 inverter into a 6 µm coupling MIM; bench `--vreg 1.03`, ss 400):
    lock_below / above 12.81 / 9.06 %, m_paper 0.103. Cause: the cross-coupled pair's 180 µA carries
    V1 but no injection, and the single inverter did not swing the coupling MIM fully. Fix: 9
    cross-coupled units (135 µA) and a two-inverter buffer; m_paper 0.21–0.29.
27. **A large coupling MIM on one inverter lost its injection.** One W 4 / 8 inverter on a 14 µm MIM
    (scratch, ss 400, 6 cross-coupled units): m_tail 0.25, one matching code, lock 5.3 / 2.2 %; with
    4 units code 0 did not free-run. Cause: the inverter could not slew about 0.4 pF in a 2f period.
    Fix: a W 2 / 4 inverter ahead of a W 8 / 16 one (then lvt, item 29).
28. **Lock run stopped on "timestep too small"** (scratch bench, ss 400, code 7, +25 %, two MIM
    sizes; `vt3#branch` at a corner of the drive's edge). Fix: `trtol=1` in the bench's transients
    (about 1.5× the CPU of a run); a halved step also ran.
29. **ff 400 locked at one code with the ring's edges** (`signoff sim … ilfd --corner ff --at
    rate=400`, ring point vreg 1.0506 V, 409 ps edges; lock_above 0.62 %, m_paper 0.082). With
    370 ps edges the same code locked. Cause: standard-Vt buffer inverters on vreg ≈ 1.05 V at
    −40 °C, where Vtn + |Vtp| is about vreg: a dead band that slow input edges fall into. Fix: lvt
    inverters (PMOS L 0.35); the injection then rose so much that the coupling MIM went from 10 to
    5.5 µm to keep the least tail current near 20 % at ss 400 (10 µm: 4 %).
30. **The least tail current is set by the pair's own ripple.** ss 400 code 9 (scratch, the same
    sizes otherwise): 34 / 22 / 18 % of DC with 3 / 5 / 7.5 µm coupling MIMs on the one-inverter
    buffer; the large pairs' rectified 2f common mode on the tail node takes a fixed share, so
    R32's 20 % leaves the injection little room at ss while ff keeps 40–60 %.
31. **Free-running swing under 150 mV at ff with 8 cross-coupled units** (scratch, ff 400, vreg
    1.076 V: 105–132 mV over the codes; tt 130–175 mV). Cause: the weaker limiter. Fix: 9 units and
    loads of L 10.5 (1.34 kΩ): 156–198 mV at ff 400 (scratch, 7.5 µm MIM).

32. **ss 320 locked only 9.38 % above with R32's floor kept** (`signoff sim signoff/foyl.toml ilfd
    --corner C --at rate=R -j 1`, lvt buffers, 5.5 µm coupling MIMs, after
    a97efb8; tt 320 not run): least tail current 21.1–57.6 % of DC, m_paper 0.120–0.171, lock
    below / above ff 400 27.81 / 27.50, ss 400 13.12 / 14.06, tt 400 15.94 / 23.75, ff 320
    19.69 / 45.31, ss 320 21.88 / 9.38 %. Cause: at the 20 % floor m_paper at ss is 0.12–0.13
    (item 30). Fix taken: 7 µm MIMs, which take the lock rows and leave the least tail current
    under 20 % at ss (the round-5 table).
33. **The bench over its CI share** (CI run H, 92579e6: 475–671 CPU-s a point, 57 CPU-minutes
    against 30). Cause: every lock test ran 60 + 200 ns and the edge search always began at 40 %
    (8–9 tests a side). Fix: lock tests of 60 + 100 ns, the picked code's own 260 ns run, the edge
    search from the rule's guess on the same 0.3125 % grid: ss 400 765 → 502 CPU-s on a loaded
    machine, six points 2916 CPU-s (run H 3396), figures identical. Unmet: 5 CPU-minutes a point
    under run H's load (about 288–386 s by the ss 400 ratio); free runs left (design notes, Cost).
34. **The drive through the ring's last stage (R43) costs 2.4-3.0 times the ideal pulses**
    (`signoff sim signoff/foyl_ilfd.toml ilfd --corner ss --at rate=R -j 1` on b7741a1's benches:
    722.7 / 724.8 CPU-s at ss 320 / 400 against 246.4 / 284.8 in CI run Q, 73a695f; foyl's six
    points 4861.8 against 1782.3, docs/design/ilfd.md). Cause: each
    time point evaluates the opened ring's 108 devices and the tap's 88 beside the divider's 45 and
    the converters' 76 (one lock test at ss 320, code 7, 160 ns, scratch: 20.8 CPU-s, 13.0 without
    the tap, 8.2 on the ideal pulses, 7250-7374 points each). Tried: the tap's input alone (MIM,
    resistor, first inverter) in its place: its operating point failed (gmin and source stepping)
    and the transient's ran 5.7 CPU-minutes before it was stopped; not taken. That try's cause was
    not traced. Fix (7d6f412, bfd7647): the drive holds only op's and on's load, cut from the
    blocks' netlists at run time (`ring_lean`: the last stage, the next stage whole with its
    couplers, stage 2's gates on p1 / n1 as gate loads, the dummy, band fingers merged by their
    switches' state, 52-68 MOS; `tap_in`: the tap's input networks with what sets their DC, the
    gates they drive as gate loads, 22 MOS, no port left on a capacitor alone; every inner node
    checked for a DC path): a lock test 25.0 -> 14.6 CPU-s side by side, op's edges within 0.6 ps;
    at ss 320 / ss 400 / tt 400 every lock row, code and quad_deg the same, a point's CPU 807.5 /
    603.6 / 694.7 -> 427.4 / 538.4 / 592.6 s on a shared machine. trtol=1 stays: at 7 tt 400's test 23.125 % below slipped with either drive
    (lock_below 23.12 -> 22.81). Unmet: `ilfd-cost` (docs/design/ilfd.md, The drive cut to its node's load).

### ilfd layout (layout/ilfd.tcl)

34. **vreg and vss shorted** (first draw, `signoff extract signoff/foyl_ilfd.toml ilfd`). Cause: the
    n-well tap's stub and the p-tap's stub stood at the same x in the same channel. Fix: the n-tap
    leaves at its right end.
35. **A W24 L0.15 switch as nf2 broke DRC (met1.2) and LVS (tii, tiq, vgi unmatched).** Cause: at
    L0.15 the generator puts alternate fingers' gate contacts at the bottom. Fix: two nf1 halves.
36. **LU.2: 62 n-diffusion points over 15 um from a p-tap** (`signoff run ... --only drc`, Magic's
    full rules) with one tap strip in each channel's middle: the 18 um fingers. Fix: tap strips
    along both edges of every row.
37. **Wiring capacitance 1272 fF, outputs 77-84 fF, tail nodes 123-129 fF** with every spine at the
    left edge (pex). Fix: spines amid their own devices and rows centred on the tail array's axis:
    1035 fF, outputs 52-53 fF, tails 108-110 fF. Open: the schematic allowed 6 fF an output and
    5 fF a tail node; about 14 fF of each output's is its pair's own drain-gate coupling.
38. **Extracted lock range at ss 320 10.31 % below / 15.62 % above against the row's 12 %**
    (`benches/ilfd.py --corner ss --rate 320 --extracted`, cd56d71). Cause: 110-120 fF on tii/tiq
    and 90-100 fF on tci/tcq (lumped alone in the schematic: 21.25 / 11.25 %), from one tail array
    with I and Q interleaved over 90 um and the pair, RB and CC rows stacked above it. Fix
    (f30be55): each stage's own 3 x 10 tail array under its pairs, both pairs of a stage in one row,
    RB and CC beside the array, Q nets sharing their I twin's track heights, mirrored spines, pair
    strips drain-source-drain: tii/tiq 74/73, tci/tcq 64/62, vgi/vgq 72/73 fF, lock 15.62 / 16.56 %
    (ss 400: 19.06 / 16.25 %). Open: 30 fF a tail node is under what the devices alone give: tii
    drawn without its tracks and spine still carries 57.6 fF (strips, stubs, pair and switch
    source-drain coupling).
39. **The three attempts at the extracted lock rows** (`benches/ilfd.py --extracted`, ss 320 / ss 400,
    below / above %): cd56d71 10.31 / 15.62 and 16.56 / 16.25 (m_paper 0.097 /
    0.108); 80a948c, spines amid their devices, 11.25 / 13.75 and 13.44 / 17.81
    (m_paper 0.133 / 0.138); f30be55 (item 38's fix) 15.62 / 16.56 and 19.06 /
    16.25: met. A scratch edit of 80a948c's extraction with the coupling MIM at 9 x 9 um read
    12.19 / 15.62 and 20.94 / 13.75, its least tail current 10.6 / 7.8 % of DC: not taken.
40. **Drawn quadrature 90.69° (tt 400) and 90.73° (ss 320), no mismatch** (CI run J). Cause: in and qn
    alone had vss's track beside theirs and both pairs' outer strips (ip / in 59.3 / 63.7, qp / qn
    55.6 / 62.0 fF). Fix (b234320): vss between the outputs' tracks, outputs twinned, M4 outer:
    58.8 / 59.0, 59.2 / 59.7 fF, 90.52° / 90.49° (`benches/ilfd.py --extracted`); still over 90.3°.

41. **A one-core cost run started two ngspice at once** (`build/cost` harness, ss 320, R37's cost
    work: two ngspice sessions `s_free0`, `s_free1` running). Cause: `in_workers` took `PARALLEL` as a default
    argument, bound when the bench was read, so setting the bench's `PARALLEL` later did nothing.
    Fix: the default read at the call (`workers=None`); the run stopped and started again.
42. **KLU does not buy the free runs' time** (R37's cost work, scratch: `free0.sp` of ss 320 with
    `.options klu`): 6.28 CPU-s against 5.64 with the default sparse solver. Not taken.
43. **The bench still over its CI share after the R37 cut** (`benches/ilfd.py --extracted`, one
    worker: ss 320 323.0 CPU-s, tt 400 403.7 beside b64aa4a's 494.0, against 300 a point). Cause:
    the free runs (100–117 s) and the ring's point (50 s) are left whole. Done: one ngspice a
    search, lock tests stopped once lost, the edge search from past the guess (figures identical).

## Design failures: pfd, cp, lpf

Each entry: what failed, the cause, the fix. Runs are scratch runs in `build/work/pfd/` unless
a bench is named.

1. **Reset pulse of 1.58 ns, and `late` high in lock** (`benches/pfd.sp`, tt, first cut).
   Cause: three L = 0.5 delay inverters in the reset path, and the flip-flop outputs each driving
   six gates, so every stage of the loop was slow; the reset pulse alone exceeded the ~1 ns late
   line. Fix: the flip-flop outputs drive only the reset NAND and their own feedback, a buffer
   feeds the rest; the reset is `NAND(NAND(qu, qd), en)` with no added delay; wider slave NOR.
   Reset pulse 280 ps tt, 228 ps ff, 355 ps ss (`build/work/pfd/dbg.sp`).
2. **`late` read inverted** (`dbg2.sp`, tt): the output inverter took the latch's true node, so
   `late` was high whenever the latch was clear. Fix: `late` is driven from the latch's
   complement node.
3. **No `late` at 1.4 ns of error at tt and ss** (`dbg.sp`): a delay line of four L = 1 inverters
   was several ns long. Fix: L = 0.5 gave 1.07/0.80/1.45 ns at tt/ff/ss; trimmed to L = 0.45.
4. **Flip-flops metastable at the operating point at ff** (`dbg2.sp`, ff): with en = 1 from
   t = 0 the DC solution left q at mid-rail for 2 ns, and the bench's edge counts slipped. Fix:
   the bench raises `en` at 5 ns so every flip-flop starts from reset (as the sequencer does),
   and measures with `td`.
5. **Up current 1.3 µA instead of 15–30 µA** (`benches/cp.sp`, tt). Cause: a PMOS meant to copy
   the steering switch's drop sat between the PMOS diode (0.78 V) and the replica NMOS with its
   gate at 0 V, so its |Vgs| was near threshold and it starved the diode. Fix: removed; the
   replica's code switches carry the drop.
6. **Up 3 % below dn at every code and corner** (`benches/cp.sp`, tt/ss/ff). Cause: the source
   PMOS sees vdd − vctrl (0.5–1.1 V), the diode its own Vsg (~1 V). Fix: source 4.1 µm against
   the diode's 4 µm; mismatch 1.2–1.7 % at all three corners.
7. **The pfd bench took 7 min and 3.4 GB** (tt, `tran 5p 300n`, every node saved). Fix: `save`
   only the measured nodes, 10 ps step, 175 ns: 4 min.
8. **Lost-ref step 15.1 mV at ff** (`benches/pfd.sp`, first full run at tt/ss/ff: 13.7/14.0/15.1
   mV). Cause: a wiring slip in the bench, the pump's i0 i1 pins given 0 and vdd, which is code 10
   (25 µA) and not 01 (20 µA). Fix: i0 = vdd, i1 = 0; 11.0/11.2/12.1 mV. The step is Icp × one
   reference period / (C1 + C2), so at code 11 (30 µA) it is about 1.5 × these (see
   docs/design/pfd.md).
9. **Preset follower slow from a discharged filter at ss** (scratch `build/work/loopfix/pre.sp`:
   −30 mV at 150 ns after preset, −4 mV at 400 ns). Cause: its PMOS source (8/0.5) topped out
   near 85 µA at ss while R1 asked for (vmid − v(nz))/R1 ≈ 90 µA. Fix: 24/0.5.
10. **Preset follower offset +4.9 mV at ss** (same deck, settled). Cause: the mirror (4/1 at
    10 µA) and the source (48 squares at 20 µA) ran at different current densities, so the first
    stage sat unbalanced. Fix: mirror 12/1, sink 40 µA; +0.7 mV.
11. **Preset follower margin 27–31°** (scratch `cpac.sp`, a break at its feedback gate, tt/ss/ff)
    with a 1 pF capacitor from the first stage to vdd. Cause: the filter's R1·C2 pole is the
    follower's output pole (20–40 MHz), and R1 gives the output stage a mid-band gain near 5, so
    the crossover sat at 28–50 MHz. A Miller capacitor straight to `vctrl` would tie `vctrl` to vdd
    through the off source's gate. Fix: the Miller capacitor through a transmission gate that opens
    with preset (its resistance the nulling resistor): 85–96°.
12. **Lost-reference peak 163 mV at tt** (R21; `benches/pfd.sp` with the peak added, C2 18 × 18
    µm). Cause: dn runs a whole reference period before `miss`, and `vctrl` follows Icp·R within a
    few R·C2. Fix: up and dn end when held longer than the late line (third input of the output
    NANDs); step 0.4–0.9 mV (R8 at code 11 met too).
13. **The pulse limit at the late line's first length still let 54 mV through at ss** (code 11,
    `benches/pfd.sp` with L = 0.45 in the line: 42.0 (C2 18 × 18 µm) / 54.0 / 39.4 mV, pulses 1.21 / 1.61 /
    0.92 ns at tt / ss / ff). Cause: at ss the line is 1.3 ns and R·C2 is 7.6 ns, so 30 µA
    reaches 287·(1 − e^(−1.6/7.6)) mV. Fix: the line's four slow inverters at L = 0.35 (scratch
    `build/work/loopfix/clip.sp`: 0.98 / 1.29 / 0.75 ns, 38 / 44 / 33 mV); L = 0.40 gave 48.9 mV
    at ss, too close.
14. **The C2 pole fell to 19.3 MHz at ss on the real node** (scratch `vcc.sp`, `.ac` on `vctrl`
    with pump, regulator and wire, C2 18 × 18 µm). Cause: about 0.12 pF of drains, gates and wire
    on `vctrl`. Fix: C2 17 × 17 µm, 21.2 MHz.
15. **Bench slips**: `meas ... find v(a,b)` in a control block is not a vector (ngspice: "no such
    vector"): take the difference with `let` first. Two `signoff sim` runs of one bench at once
    share its folder, which each empties: run one corner at a time.
16. **fb 24 ps behind ref at the detector's pins** (R43; `signoff sim pfd` at tt on the first
    cut of the drivers: ref's pair at twice psdiv's width for twice the route). Cause: fb's pin
    carries 10.1 µm of gate against ref's 6.3 (the miss latch), so fb's load per unit of drive
    was the larger, and case D's ±10 ps became +34 / +14 ps. Fix: ref's pair at 1.43 times
    psdiv's, found on a scratch deck of the two pairs and one detector (1.36: −7.9 ps, 1.5:
    +1.5 / +6.8 / +3.7 ps at tt / ss / ff); −3.2 / +1.2 / −0.3 ps rising in the bench.
17. **The pump's current out of its ±10 % at all four crossings** (R43; `signoff sim
    benches/crossings.toml cp` on 9da1015: code 01 14.57 / 23.61 / 22.42 / 14.31 µA at ss −40 °C
    R/C high, ff 125 °C R/C low, ss 125 °C R/C low, ff −40 °C R/C high). Cause: the pump copies the
    bias, whose poly resistor and PTAT core spread it; the bench's ideal 10 µA hid it. Fix: none
    yet (a reference with less spread, or a trimmed pump code); pending `crossings-cp-current`.
18. **Lost-reference peak 54.5 mV at ss 125 °C R/C low** (R43; `signoff sim
    benches/crossings.toml pfd --corner ss_rc_low` on 9da1015; the deck of 73a695f on the same
    cells 49.1 mV, met). Cause: the pump's current is now the bias's, 12 % high there (item 17).
    Fix: none yet, the same as item 17's; pending `crossings-pfd-ss-rc-low`.
19. **Two sets a reference edge with slow transistors at 1.71 V below about 0 °C** (the pfd
    bench's rows pfd_sets_min/max and pfd_sign_fb_early/late, added for it; make crossings: at ss
    −40 °C R/C high sets 0 and 2, both signs wrong; at 0 °C sets 0 and 2, the sign with fb late
    wrong; met at tt, ss and ff). Cause: the reset ends once qu and qd fall, 178 ps before the
    master's inverter raised mbu at ss −40 °C (scratch deck, one detector), so with ref still high
    the master sets again, and its slave; the bench had read only each case's first pulse.
    Attempt 1 (branch pfd-reset-hold, 45db309, not kept): rst held until mbu and mbd are both high
    (a hold NAND on a third input of the reset NAND): one set an edge at every corner and crossing,
    reset 25 / 29 / 21 ps longer at tt / ss / ff, but in CI run U loop_lock read 0 at tt 320 and ff
    320 (the settling run's fb up to 54.4 ps from ref against 50, still moving 10 ps a cycle) and
    the tt 360 point's probe saw no pulse in its first cycle; not traced. Fix (attempt 2): the
    masters clear faster than the loop, the clear NMOS 0.42 → 1.26 µm and the master's inverter
    0.42/0.84 → 0.84/1.68: mbu now rises 106 ps before rst falls at ss −40 °C; one set an edge and
    the right sign at tt, ss, ff and the five crossings, reset 16 / 21 / 14 ps longer; the loop bench
    (`signoff sim signoff/foyl.toml loop --corner C --at rate=R -j 1`) locks at tt 320, ff 320 and
    tt 360, its settling run's fb at most 43.6 / 32.3 / 37.6 ps from ref in the last ten cycles
    (31.7 at tt 320 with the narrow clear).
    That figure moves up to 20 ps from cycle to cycle at the settling run's 50 ps step (the
    behavioural divider's edges), so attempt 1's 54.4 ps may have been that noise as much as the
    hold (docs/design/pfd.md, One set an edge).

## Design failures: tap, psdiv, obuf (digital-edge leaves)

Each entry: what failed, the run that showed it, the cause, the fix (or that it is still open).

### tap: level shifter too slow to rise (fixed)
- Run: `build/work/digital/dbg_tap.py tt 0.8 800e6` (one tap, vreg 0.8 V, ring 800 MHz, 60 ns).
- Seen: the shifter's output node yb never rose above 1.22 V; `out` did not toggle.
- Cause: cross-coupled PMOS loads of 0.42/0.3 µm carry about 20 µA, about 900 ps for the node's
  10 fF; the half period is 1.25 ns.
- Fix: PMOS 0.42/0.15 and lvt NMOS pull-downs 2 × 3 µm.

### tap: TSPC toggle loses its output on the falling clock at vreg = 0.8 V (fixed in round 3)
- Runs: `dbg_tap.py tt {0.8,1.0,1.2} 800e6`, and 640 and 720 MHz at 0.8 V.
- Seen: with the precharge PMOS (MT4) at 0.42 µm the divider toggles at 0.8 V but at 1.0 V its
  output t is not discharged and the shifter stays put; at 0.5 or 0.7 µm it works at 1.0 and
  1.2 V (tt, and ss 1.0 V, ff 1.2 V) but miscounts at 0.8 V, at 640, 720 and 800 MHz alike.
- Cause: the 9-transistor TSPC races on the falling clock edge: with lvt devices at
  vreg = 0.8 V, |Vtp| + Vtn is about vreg, so the precharge PMOS (gate `in`) turns on while the
  clocked n-latch NMOS (gate `in`) is still on, and t leaks away through it. MT4's width trades
  that race against the precharge the evaluation needs at higher vreg. A two-inverter clock
  buffer in front (sharper edges) made it worse at 0.8 V (the buffer's own lvt PMOS at L = 0.35
  skews the clock's duty at 0.8 V).
- Fix (not yet made): a race-free divide-by-two on vreg, e.g. a C2MOS master-slave toggle on
  `in` and its local complement, or a TSPC with a split output stage; or the ring's `on` as a
  second clock, which would need a port change (the architecture's port list has only `in`).
- Kept for now: MT4 = 0.7 µm, which meets vreg = 1.0 and 1.2 V.
- Round 3: the ÷2 no longer runs on vreg (see "tap: TSPC on vreg cannot keep up with the ring" below).

### obuf: far-end duty 48.3 % at tt (fixed; ss margin thin)
- Run: `python3 build/work/digital/runb.py obuf tt obuf` (benches/obuf.sp, tt).
- Seen: duty_far_pct = 48.28, inside 50 ± 2 % with no margin for mismatch.
- Cause: out rose slower than it fell (NAND–NAND switch plus a 2.2:1 final stage).
- Fix: final PMOS 4 × 4 µm (2.7:1) and the predriver's NMOS 2 µm. Then benches/obuf.sp gives
  50.48 % (tt), 51.96 % (ss), 49.83 % (ff): inside, but only 0.04 % from the limit at ss.
  Round 2: PMOS 4 × 3.7 µm; `signoff sim signoff/foyl.toml obuf --corner <c>` gives 49.95 % (tt),
  51.36 % (ss), 49.33 % (ff): spread 49.3–51.4 %, centred at 50.2 %.

### Benches: `<` and `>` in a `let` are redirections in ngspice (fixed)
- Run: the first `benches/tap.sp` at tt: "ambiguous output redirect", figures empty.
- Fix: `lt`/`gt` in every comparison of the control blocks of tap.sp and obuf.sp.

### tap: power over 0.3 mW at ff (fixed in round 3)
- Run: `python3 build/work/digital/runb.py tap ff tap`: tap_power_mw = 0.317 (tt 0.298, ss 0.283).
- Cause: the shifter's 2 × 3 µm lvt NMOS and their drivers, sized for vreg = 0.8 V, and the
  TSPC's short-circuit current; 67 µA of the tt total comes from vreg.
- Fix (not made): smaller shifter once the ÷2 is race-free; the comparators and the 9 µA vb
  divider are a small part.
- Round 3: the shifter is gone (the AC-coupled front end is the level shift); tap_power_mw is
  0.179 (tt), 0.164 (ss), 0.198 (ff) (`signoff sim signoff/foyl.toml tap --corner <c> --out
  build/work/tap3/so_<c>`).

### tap bench: tap_ratio used a parameter in the control block (fixed)
- Run: benches/tap.sp at tt printed no tap_ratio; `{fr}` is not a vector in .control.
- Fix: the number 800e6 in the line; the ss and ff runs used the fixed deck.

### tap: three divide-by-two cells on vreg too slow at 0.8 V (round 2; superseded in round 3)
- Runs: scratch decks in `build/work/tap2/` (not committed): one `tap` per case, `in` a sine 0..vreg
  (the ring's op, 10–90 % edge ≈ 370 ps at 800 MHz), 600 and 900 MHz at vreg = 0.8 V, 900 MHz at 1.0
  and 1.2 V, 30 ns; the divider's output counted against `in`; `python3 run.py <corner> ...`.
- Seen, at vreg = 0.8 V, tt, even at 600 MHz: a dynamic transmission-gate master-slave toggle (5 stages
  in its loop) divided by 3.25; a toggle of two clocked cross-coupled latches (NMOS write pairs) by 6.5;
  a ring-rate shifter with the ÷2 on vdd did not toggle at all (the vreg clock inverters reached 0.3–0.6 V
  of swing). All three divide by 2 at vreg = 1.2 V, 900 MHz.
- Cause: at vreg = 0.8 V the kit's lvt devices have 0.2–0.3 V of overdrive. A chain of minimum lvt
  inverters (NMOS 0.42/0.15, PMOS 1.0/0.35) measures 215 ps a stage at tt, 313 ps at ss and 148 ps at
  ff (`build/work/tap2/chain.sp`, FO1, no wire); the lvt PMOS gives about 5 µA per fF of its own gate
  (NMOS about 22). The ring itself makes at most about 430 MHz (ss 125 °C) to 740 MHz (ff −40 °C) at
  vreg = 0.8 V in band 7 (`docs/design/ring.md`, f_high and the band gains), i.e. 7.5–9 such stage
  delays a period; the bench's 800 MHz at vreg = 0.8 V (with 100 ps edges) is faster than the ring can
  run there, and a sine at that rate does not even swing a minimum inverter fully.
- Fix (not made): the ÷2 must be designed against the ring's own frequency at each vreg (a
  latch loop of at most about five lvt stages a ring period), and the bench's 0.8 V case should run at
  the ring's highest frequency at 0.8 V for the corner, with the sine the ring makes. The committed
  tap is still the first cut's TSPC.

### Benches: `{vdd}` is not substituted inside .control under signoff (fixed)
- Run: `signoff sim signoff/foyl.toml obuf --corner tt` (first-cut obuf.sp): "echo: too many args" for
  obuf_min_pulse_pct, obuf_switched_dead, obuf_en_low and obuf_power_mw; only duty_far_pct and
  obuf_delay_ps printed, so four rows were "not measured". The scratch runner had replaced `{vdd}`
  in the text, so its runs did not show it. The run also took 11.6 min.
- Cause: `let th = {vdd}/2` and `*{vdd}` in .control are not the parameter; the result is not a number.
- Fix: both benches read the supply from its node (`let vs = v(vdd)[0]`); obuf's least-pulse loop finds the
  crossings as a vector first and interpolates only at them; every measured time is preset to a
  failing value before its `meas`, and tap.sp resets the crossing times before each slipping case
  (a failed meas keeps its old value, which would have carried one case's pass into the next).

### tap: TSPC on vreg cannot keep up with the ring it divides (round 3, fixed)
- Run: `python3 build/work/tap3/run.py <corner> <tap netlist> r1` (scratch, not committed): the transistor
  ring (cell `ring`) on an ideal vreg at 0.8, 1.0 and 1.2 V, bands 0 and 7, 12 fF on op and on, its op into
  the round-2 tap (TSPC on vreg, lvt), 100 ns; op's and out's rising edges counted after 20 ns.
- Seen, tt: ÷2 in band 0 at every vreg, but ÷3 in band 7 at 0.8 V (ring 530 MHz) and 1.0 V (1069 MHz), and
  no output at all at 1.2 V (1600 MHz). ss (ring 105–1199 MHz): ÷2 at all six points.
- Cause: the ring's own stages run on the same vreg as the divider, so a dynamic ÷2 on vreg has to
  toggle within a half period of three of the ring's stage delays at every vreg; with the falling-edge
  race of the 9-transistor TSPC (|Vtp| + Vtn of lvt about vreg at 0.8 V) it cannot, whatever vreg is, in
  the fast band. Band search (band 7 at vmid) and the top of the window are where it breaks.
- Fix: take the ÷2 off vreg. op is AC-coupled (100 fF MIM) into a self-biased inverter on vdd (400 kΩ
  res_xhigh_po from output to input), squared by a second inverter, and divided by a 9-transistor TSPC of
  standard devices on vdd, where |Vtp| + Vtn (about 1.1 V) is well under vdd and the stages are faster
  than the ring's on vreg. The coupling is the level shift, so the cross-coupled shifter and its 2 × 3 µm
  lvt pull-downs are gone. Same scratch bench, tt and ff (ring up to 2100 MHz at 1.2 V, band 7, ff): ÷2 at
  every point; then benches/tap.sp (round 3, which drives the tap from the ring) under `signoff sim` at tt,
  ss and ff: tap_ratio = 2 at all six points at each corner.

### tap bench: an ideal 800 MHz clock at vreg = 0.8 V is not what the tap sees (round 3, fixed)
- Run: round-2 benches/tap.sp (pulse 800 MHz, 100 ps edges, at vreg = 0.8, 1.0, 1.2 V).
- Seen: tap_ratio 3 (tt) and 4 (ss) at 0.8 V; but the ring reaches at most about 430 (ss) to 740 MHz (ff) at
  0.8 V, and runs at 1.4–2.1 GHz in band 7 at 1.0–1.2 V (ff), which the bench never drove.
- Cause: the stimulus asked for a case that does not occur and missed the one that does (band search).
- Fix: tap_ratio is now judged on the transistor ring itself, at vreg = 0.8, 1.0, 1.2 V in bands 0 and 7,
  worst of the six, a point without edges scoring 0; the ratio counts op's edges between out's first and
  last (an exact 2, immune to the ring's start-up drift, which gave 2.009 with mean periods in the scratch
  run `build/work/tap3/run.py`). The quadrant cases keep an ideal clock, now a sine 0..vreg, at 400 MHz
  at 0.8 V (in the ring's reach at every corner) and 800 MHz at 1.0 and 1.2 V.

### psdiv bench: iclk_cap_ff and psdiv_power_mw not printed under signoff (fixed)
- Run: `signoff sim signoff/foyl.toml psdiv --corner tt` on the first-cut deck (commit 80d3723):
  "echo: too many args" twice; the ratios and the first edge printed, the iclk load and the power
  did not. The design note's 1.9 fF came from the scratch runner, which replaced `{vdd}` in the text.
- Cause: `{vdd}` inside `.control` (the same fault as the obuf and tap entries above).
- Fix: the supply measured from its node (`meas tran vsup avg v(vdd)`) for the threshold, the
  capacitance and the power; the TSPC runs at tt, ss and ff print both figures.

### psdiv: no 2/3 state machine on the TSPC's inverting outputs alone (design step, fixed)
- Run: `build/work/psdiv/search.py` (scratch): every pull-down function of up to four literals of
  A, B, mc and its complement in stage 1 of both flip-flops, checked for ÷2 with one mc and ÷3
  with the other from every state: none.
- Cause: the nine-transistor TSPC's output is its stage 1 node, the complement of its pull-down
  function, so with only the outputs and mc every loop of two such flip-flops has the wrong parity.
- Fix: one inverter (`qab`) between A and B; A⁺ = ¬(A + B·mc), B⁺ = A, the first cut's logic.

### tap: the two starts still 1.07° apart when sampling differentially (round 4, fixed)
- Run: `python3 benches/iq.py --corner tt --rate 400 --seed 2 --jobs 2` (round-4 tap sampling
  `ip` against `in_` and `qp` against `qn`, latch pair 2/0.3, no preamp): quad_mean_deg −0.314° (start 0)
  and −1.381° (start 1), against ≤ 0.2° apart asked (R28).
- Cause: the StrongARM's kick, coupled to the divider through the 43 fF MIMs; with the comparators held
  off the starts agree to 0.002°, and a latch pair of 1/0.15 left 0.32° (scratch `build/work/tapB/exp`).
- Fix: an always-on NMOS preamp (2/0.3, 44 kΩ loads) between the coupling nodes and the latch: 0.07°
  apart on seed 2 (`docs/design/tap.md`, Figures).

### ring: the dummy on `on` did not copy the tap's input on `op` (round 4, fixed)
- Run: scratch `build/work/tapB/adm/run.py tt` (op and on driven by a sine 0..vreg, the capacitive part of the
  current at the fundamental): the tap loads op with 4.21–4.38 fF, the 1/0.15 dummy loads on with
  1.78–2.09 fF; a copy of the tap's input on vreg (the ring has no vdd) with the tap's 0.84 PMOS, 4.01–4.12 (3.45 at 300 MHz).
- Cause: the dummy was the first-cut tap's inverter; on vreg the copied inverter has less gate charge.
- Fix: the copy (7 × 7 µm MIM, 0.35 × 70 µm xhigh_po, two inverters) with its first PMOS at 1.26 µm:
  4.20–4.39 fF against the tap's 4.25–4.38 fF at 640–800 MHz, vreg 0.85–1.2 V (`run2.py tt 0.42 1.26`).
  The loss differs (about 2–4 µS on on against 5.4–6.5 µS on op) and is not matched.

### Benches: a 40 ps step stopped the obuf deck (R37, not taken)
- Run: run A's obuf `run.sp` at tt with signoff's start-up file, `.tran 40p 800n` (docs/design/cost.md).
- Seen: "Timestep too small; time = 5.601e-07 ... trouble with node bdd#branch", ngspice exit 1, the
  least pulse unread. Cause, not traced further: it stops on bypd's 100 ps fall at 560 ns, at the
  dead clock's B source. Fix: none; the 20 ps step stays (125.3 CPU-s at tt).

### Benches: the tap's and ring's largest steps past 50 a cycle at the fast points (R37)
- Seen: run A, tap at ff: band 7 at 1.2 V ran at 2099.2 MHz, so the 10 ps step was 47.6 a cycle;
  ring at ff -40 C: band 7 at 1.2 V 1938.7 MHz (1615.6 at tt -40 C) on its 20 ps step, 25.8 a cycle.
- Cause: the steps were set for 1 GHz (ring) and the tt ring (tap). Fix: the tap at 9.5 ps at most
  (cost.md); the ring's step by the band's own frequency is open (`ring-step`).

### tap bench: the locked pair at 1.0 V settles past 20 ns at ff with the part's drive (R43)
- Run: `signoff sim signoff/foyl.toml tap --corner ff -j 1` on b7741a1 (the clock through the opened
  ring, the divider's outputs from copies of its output stages): quadrant_steady 0, the other rows met;
  tt and ss met (docs/design/tap.md, The drive and loads of the part).
- Seen (the locked cases alone, scratch copy of that run's deck): at vreg 1.0 V q1 changes once, at
  22.2 ns, and holds to 80 ns; 0.8 and 1.2 V hold. I at out's rising edges drifts from -9.4 to -27.4 mV
  (of 73 mV) over 2-72 ns: the copies' tails and the samplers' coupling still settle from the
  operating point, and the sample sits nearer a quadrant boundary than the bench's 45 deg meant.
- Cause: the copies' start-up (next item but one). Mended there: the cases judged over 40..100 ns.

### tap bench: the quadrant cases judged from 20 ns read the drive's start-up (R43; mended)
- Run: `signoff sim signoff/foyl.toml tap --corner ss -j 1` on the merge of the drive and the
  power-down (a06fbf5 with the copies on the real bias): quadrant_steady 0 and quadrant_turns 0;
  tt and ff met. The power-down's own run (ad1e13c, ideal sines) had lost quadrant_steady at ss
  too (standby item 3 below), the drive's own run (b7741a1) at ff (item above).
- Seen (the run's deck with the bits written out, and again with ideal 10 uA in place of the
  bias: the same): the locked pair at 1.0 V steps once at 21.4 ns and then holds to 80 ns; the
  slipping pair at 1.0 V steps back twice at 23.8-23.9 ns and then turns one way, one bit a step.
- Cause: the bench's start, not the lock: the divider copies' tail gates are AC-coupled (21 kOhm
  into about 1.6 pF, tau about 34 ns) and the tap's input too (about 40 ns), each starting from the
  operating point with its drive held; the 20 ns start of the window was set on ideal sines.
- Fix: the run 100 ns, the cases judged over 40..100 ns (the window keeps its 60 ns; duty and power
  over the same). `signoff sim tap` at tt / ss / ff on the fix: quadrant_steady and quadrant_turns
  1 at all three, tap_ratio 2, tap_power 0.1969 / 0.1786 / 0.2207 mW; CPU 1032.1 / 934.8 / 1149.1 s.

### tap bench: the drive and loads of the part nearly double its CPU (R43)
- Run: the same runs at tt / ss / ff: 650.7 / 601.6 / 692.6 CPU-s against 368.8 / 338.9 / 392.0 in
  CI run Q (73a695f). Cause: six copies of the opened ring (108 devices each), twelve copies of the
  divider's output stages (27 elements), twelve mux inputs (8). A driver cannot serve the locked and
  slipping taps together without two taps on one op. Mended since CI run R (45.9 CPU-minutes):
  one tap a vreg runs the locked case and then the slipping one, the drivers lose the opened ring's
  second stage, and the ring points are a deck of their own (tap_ring); docs/design/tap.md, The
  bench's cost.

### tap bench: the slipping pair's gates stood still from the switch (fixed)
- Run: a scratch run of the two-case tap deck at tt: quadrant_turns 0, slip_turn_ns 0.152.
- Seen: from 100 ns the gates' B sources printed one value at every step; in a scratch deck
  `{fs-fd}*1e-6` inside a B source read 4.399996e8, so the slip term ran near 4.4e14 Hz.
- Fix: the slip as a parameter of its own (`fsl`, 40 MHz); the B source then matches the SIN
  sources within 2e-15 V before and after the switch (scratch check).

## Failures: behavioural views and loop

Each entry: what the run showed, its cause, the fix.

1. **The loop deck hung at 68 ps with 1 MA from `vdd`.** `ngspice -b -D rate=360
   benches/loop_behav.sp` (first cut) made no progress for 10 minutes (stopped by hand, its own
   pid); an `op` of the same deck printed `vdd#branch = -1.1e6` and the ring's frequency node at
   8.04e8 instead of 0.804 (GHz). Cause: in the ring's band select the `*1e-9` after the nested
   `a ? b : c` bound to the last `else` branch only, so every other band ran in Hz, and the ring's
   supply current `ceff·vreg·f·1e9` was 1e6 A. Fix: the whole ternary in parentheses
   (`behav/ring.spice`, `Bb`).
2. **`Undefined parameter [pi]`** in `behav/reg.spice`: `pi` exists in B-source expressions but not
   in `.param` or instance-value expressions. Fix: 6.2831853 written out for the pole capacitor.
3. **`Missing [, an array connection was expected`** on a one-bit `dac_bridge` in `psdiv`: bridges
   take vectors even for one bit. Fix: `Aout [q2] [af] ps_dac`.
4. **The loop took 100 s of CPU for 4 µs.** The run showed most steps at the 20 ps maximum and
   ngspice's note `Reducing trtol to 1 for xspice 'A' devices`. Fix: `.options xtrtol=7`, a 50 ps
   maximum step (25 to 31 steps a ring cycle; the ring and divider are phase integrators, so their
   frequency does not depend on the step) and 3 µs instead of 4 µs (lock is at ~2 µs): 31–37 s.
5. **A check that could not run passed.** The first full run printed `locked = 1` with an empty
   `f_i_mhz`: `meas ... when v(clk_if)=$&vdd/2` does not take an expression, the measure failed,
   and the lock test compared against nothing. Fix: every measure is preset to a sentinel and
   checked; any failed measure sets `locked = 0`, prints `error: a measurement failed` and exits 1.
6. **`power_mw` silently missing.** After `tran`, the name `vdd` in `.control` is the node's vector
   of the transient plot, not the supply value read before it. Fix: the deck's values are read
   after the run into `vsup`, `rate`, … from the `Vp_*` sources.
7. **The behavioural loop did not lock with the pulse limit in `behav/pfd.spice`** (up and dn
   gated off by their own 1 ns delayed copy, as the transistors' late line does; `python3
   benches/foyl.py loop --view behav --rate R`, 22:25): locked 0 at 320 / 360 / 400 MHz, I at
   323.76 / 355.33 / 400.39 MHz, last-10 phase error 771 / 771 / 544 ps at the deck's 3 µs.
   Cause: acquisition from `vmid` runs on pulses of the limit, about Icp·0.8 ns/T, so it is
   slower: `ngspice -b -D rate=R -D tstop=T benches/loop_behav.sp` locked at 3.3 µs (400, 12 µs
   run), 5.0 µs (360, 6 µs run) and 6.45 µs (320, 12 µs run; the 6 µs run did not lock), against
   2.03–2.08 µs without the limit. Open: the view keeps no limit, because
   `make test` asks the 3 µs behavioural loop to lock at every rate; with the limit the deck
   needs about 8 µs or more (three times its CPU), which was not run at 360 beyond 6 µs. The start-up model
   (`model/startup.py`) counts a limited cycle as late, but the model bench does not yet measure
   the limit, so its lock_us has none.

## Failures: the loop model (model/)

Each entry: what the run showed, its cause, the fix. Runs are `python3 benches/foyl.py model` at the
named corner and rate unless said otherwise.

1. **A sawtooth impulse sensitivity and 15.9 ps of ring jitter** (ss 400, first model run). The ISF
   jumped sign at the rising and falling zeros of op − on with a flat ±30 mrad/fC between them.
   Cause: each kick's phase was read from rising and falling zeros together, and op − on is not
   50 % duty near threshold, so the line through mixed zeros was off by the duty error and its
   parity decided the sign. Fix: rising zeros only (`measure.isf_from_wave`); the ISF became a
   smooth −6.5 to +8.1 mrad/fC, and the synthetic-kick test reads a known ISF back within 4e-4 rad.
2. **Two kicks read 76 and 10 mrad/fC among neighbours of −6** (ss 400, second run). Cause: the
   first kicks fell while vreg and the ring were still settling (the residual of the ring's zeros
   against a straight line drifted 5 ps over 60 ns), so the line before each kick mispredicted
   the zeros after it. Fix: the first kick at 60 ns plus four cycles.
3. **The start-up model took 200 s for its tests, 14.6 s for 100 reference cycles.** Cause:
   `scipy.linalg.expm` took 22 ms a 6 × 6 matrix on the shared machine (load 13 on 8 cores: its
   LAPACK calls run threaded); with one BLAS thread it took 0.2 s. Fix: `loop.expm`, scaling and
   squaring with a Taylor series in NumPy: 2 s for all the model's tests.
4. **`fb edge search did not converge`** (ss 320, start-up step 5). Cause: an unguarded Newton step
   on fb's arrival time cycled against the clamp to the interval. Fix: Newton kept inside a
   bracket, bisection when it leaves it.
5. **The regulator's fit gave K0 = 0.52 for a response flat at 0.99** (tt 400). Cause: Levy's
   linear least squares on K0 (1 + a1 s)/(1 + b1 s + b2 s²) weights the high frequencies, and the
   regulator has a third pole above its −3 dB point. Fix: a nonlinear fit up to the −3 dB
   frequency, started from the −90° point; within 5 % or the run fails.
6. **ss 320 MHz at 3.33 MHz of bandwidth** with the pump at 20 µA everywhere (margin 55.6°).
   Cause: the slow corner picks band 7, whose gain at the lock point (1842 MHz/V) is the highest
   of the rates' lock points against the least N. Fix: the `cp_i` table in `foyl_pkg` (15 µA in
   bands 3–7, 20 µA in bands 0–2 and in bands 6–7 at 400 MHz, for the jitter at ss 400).
7. **21.7 ps of jitter at ss 400, 20 ps of it the ring** (`signoff sim ... model --corner ss --at
   rate=400`), and 12 ps in the run before at another pump current. The ring's noise current at
   the two phases where op and on cross read 30–52 nA/√Hz at 1 kHz against about 1 nA at the
   others, and differed between runs. Cause: only op and on were held at their cycle values; the
   inner nodes p1, p2, n1, n2 settled at their DC answer, which at the crossing is every
   inverter at its trip point, so the chain's gain amplified its own noise into op; in the cycle
   p2 is near a rail there. Fix: every node of both rings held at its value in the cycle (the
   kit's flattened names, `xring.p1` and so on); the noise currents became 0.1–0.8 nA/√Hz at
   1 kHz with no outlier, the ring 3.3 ps and the total 9.0 ps at ss 400 (run M of
   docs/design/model.md).
8. **model_agreement 41.9 % at tt 320** (open; run L of docs/design/model.md, the loop bench's
   ten cycles). The transistors' first cycle reads −0.707 ns for a 1.025 ns fb-to-ref gap and
   corrects nothing (the pump and detector are enabled 2 ns before it; vctrl steps 8 mV at the
   enable); later cycles correct 10–25 % less than the model and overshoot less. Cause not yet
   settled: the enable transient in the bench, and possibly the pump's charge on short pulses
   (the model takes Icp × width). Next: the step after some cycles in lock, and a pump bench of
   charge against pulse width.
9. **model_agreement 88.4 % at ff 400 and 14.9 % at ss 320 with the first cycle at −870 ps for a
   1001 ps edge error** (scratch runs `python3 benches/foyl.py loop --two-runs --corner ff --rate 400`
   and `--corner ss --rate 320` on the sources of dcc02f7, re-judged from their saved waveforms by
   `build/work/loopjudge/rejudge.py` and `replay.py`). Cause: the model had no pulse limit, and the
   limit acts on the net pulse: the leading output ends τ after its edge while the other carries
   the reset pulse, so up − dn saturates at τ − reset (0.53 ns at ff, not τ = 0.75 ns). At ss a
   1 ns error sits on the knee: the pfd deck at −1 ns reads dn 1242 ps against 1292 ps when cut
   by the line, ended by the reset 135 ps before up (−892 ps net against the far limit's −942).
   Fix: `loop.simulate` clips the net charge, Icp·clip(e, −lim_dn, lim_up), with the limits
   measured in the loop bench's own run (`measure.pfd_limit`); the start-up model counts a cycle
   the limit ends as late. The knee at ss is not in the equation (figures in
   docs/design/model.md, section "Against transistors").

10. **model_agreement 18.71 / 19.25 % at ff 400 / 320** (CI run J; 22.8 % at ff 400 in runs P):
   the transistors closed the clipped cycles 7–10 % faster than the model. Cause: the pump's
   switching charge, −0.87 fC a cycle at ff 400 beyond Icp·(up − dn), so a clipped cycle moves
   12.1 fC, not 11.2 (an earlier check on an ideal 10 µA bias read it equal). Mend written and
   replayed on run J (ff 7.5 %), not taken: tt 320 / 360 rise to 29.9 / 21.2 % because the bench's
   ten-cycle run starts before the loop is at rest; the bench first (docs/design/model.md).

### The model bench's cost (R37)

11. **The first tuning staircase read nothing at 0.8 V** (scratch run at ss, bands 0 and 7,
   0.8 → 1.0 → 1.2 V, 6 ns windows): band 0 gave 1 zero in 22–28 ns, band 7 still rose 0.3 % 30 ns
   after its step. Cause: at 0.8 V the ring starts about 30 ns after `.ic` (106 MHz); up a step
   vreg slews, then creeps. Fix: down from 1.2 V, 30 ns holds, three cycles of the slowest band.
12. **The model bench failed at ss 400 with the tuning curves** (`signoff sim ... model --corner
   ss --at rate=400 -j 1`, e2481d3: "bands [6, 7] run past 1 GHz ... at 20 ps", exit 1, 478 CPU-s).
   Cause: band 7 makes 1118–1162 MHz at 1.2 V, 43 steps a cycle at 20 ps. Fix (97574ce): each
   band's step 50 a cycle of its fastest point as guessed from the bands below, else rerun finer.
13. **jitter_ps moved 9.197 → 9.080 ps with the ISF's settling cut from 60 to 30 ns** (ss 400,
   runs base_model_ss400 and after2_model_ss400; the ring's share 3.68 → 3.38 ps). Cause: the
   ISF reading's floor: the unkicked ring's period alternates 1249.17 / 1249.33 ps, and the
   kick's four-zero line reads up to 1.6 mrad from it, against 5 mrad from the largest kick.
   Open (pending model-isf-floor); the cut is kept, the move reported (docs/design/model.md, Cost).

## Failures: the loop bench and CI (benches/foyl.py, benches/)

1. **The settling run cost as much as the whole deck** (scratch run, tt 320: 75 ns of the mixed
   deck in 1 min). Cause: with only the ring, divider and psdiv behavioural, the tap, both
   converters and both buffers still switched on transistors at the ring's rate. Fix: their
   behavioural views too (they only load or buffer the ring and divider); 2.5 µs then took
   382–425 CPU-s (tt 320, ss 400, ff 320 with `make loop ... --two-runs` options, scratch).
2. **The ten-cycle run failed its count with the loop correcting** (tt 320, scratch). Cause:
   a run of exactly ten periods holds ten ref edges, so nine whole cycles. Fix: half a period
   more.
3. **The correction's sign read wrong** (same run). Cause: it was read from vctrl's mean, but a
   1 ns step puts 20 fC on 45 pF (0.4 mV), under vctrl's ripple. Fix: read from the phase error
   per cycle (`correction_sign`): the error moves against the step in the second and last cycle.
4. **model_agreement 38.6 % (tt 320) and 41.1 % (ss 400)** with the step at the first fb edge
   (scratch runs), 41.9 % in the model's run L. Cause: the pump and detector are enabled 2 ns
   before that edge; vctrl steps 8 mV at the enable and the first cycle reads −0.71 ns for a
   1 ns step. Fix: four reference cycles in lock before the step (`K_LOCK`): 16.4 % at ss 400
   (scratch run of the ten cycles, build/tencyc_test.py on 3fbb716's parent).
6. **loop_lock read the correction the wrong way at ff 400 with the loop correcting** (run E, and
   scratch `python3 benches/foyl.py loop --two-runs --corner ff --rate 400` on the sources of
   dcc02f7: up − dn per cycle −530.4, −531.5, −466.7, −312.4 … +195.3 ps). Cause: the detector's
   pulse limit (R21, net 0.53 ns at ff) holds up − dn at its limit while the edges close in: fb −
   ref read −951, −749, −538, −321 … +159 ps in the same run, so the old rule on the clipped
   pulse saw no shrink from cycle 1 to 2. Fix: `correction_sign(ee, pe)` judges fb − ref edge
   times per cycle, asks the first pulse to have the first error's sign (a swapped edge or
   output fails), and the ten-cycle run also needs both outputs pulsing in every cycle (a dead
   detector or pump fails); the same waveforms re-judged read 1.
5. **The obuf bench took 7 CPU-minutes a corner** (`signoff sim ... obuf --corner tt`). Cause:
   an interpreted `while` loop over 84 000 points in the deck's control section, and a 10 ps
   step. Fix: the least pulse in a post script (`benches/obuf_pulse.py`), a 20 ps step (125 a
   PLL cycle): 2.4 CPU-minutes, the same figures within 0.01 %.
7. **A new user met four traps** (tried by hand on bb72d23): `make ilfd
   RATE=500` started a run; `make loop VIEW=behav` printed every `meas` line of the deck's
   per-cycle loop and took any CORNER silently; `make netlists` said only "xschem wrote no
   netlist"; `make model` drew over the committed plots. Cause: the corner check lived in
   `cmd_loop` alone, the behavioural loop printed every `name = number` line, xschem's output went
   to /dev/null. Fix: `check_point` (make target `point`) before `loop`, `model` and `ilfd`; the
   deck's eight figures alone (`behav_figures`, with its known-answer tests) and a line saying
   CORNER is ignored; the kit, its xschemrc and `$HOME/.xschem` checked first and xschem's log
   shown; `make model` into `build/model/`, `make plots` redraws `docs/plots/` from a named run.
8. **The settling run at a 50 ps step saved little** (ss 400, `settle.sp` of
   `python3 benches/foyl.py loop --two-runs --corner ss --rate 400` rerun by hand with
   `.tran 50p ... 50p`): 510 CPU-s and not done, against 582 s at 25 ps. Cause: the step is set
   by the transistor detector, pump, regulator and bias, not by the 25 ps cap. Not landed.
9. **The whole run lost its step response at a 50 or 100 ps step** (CI run H's tt 400 `loop.sp`
   rerun by hand with `.tran 50p … 50p` and `100p`, judged by `foyl.judge`): first cycle
   up − dn +617 / −621 ps against −707 ps, quadrature 1.21° / 3.88° against 0.05°, power 6.579 /
   6.585 mW against 6.555; 1602 / 1541 CPU-s against 2132. Cause: the coarser step moves the
   transistor ring's frequency (R19), so the lock vctrl found at 20 ps no longer holds the loop in
   lock when the step comes (vctrl ends 2–3 mV higher). Not taken: the whole run keeps 25 ps
   (`foyl.STEP`).
10. **Item 8's cause was ngspice's trtol, not the transistors** (ss 400 run H: the settling run
   took 176 709 points, 15 ps on average under its 25 ps cap; its log reads "Reducing trtol to 1
   for xspice 'A' devices"). Cause: the XSPICE bridges of the behavioural psdiv, tap and
   converters set trtol to 1 for the whole deck. Fix: `.options xtrtol=7` (the transistor deck's
   own 7) and a 50 ps cap on the settling run and its alignment: run H's deck rerun so, 80 904
   points, 365 CPU-s against 557, locked with fb within 31.0 ps, I 400.006 MHz, as run H; at
   100 ps 277 CPU-s but I read 400.043 MHz, not taken.

11. **The ten cycles from the settling run's state were not at rest** (attempt 1 on R38;
   `python3 benches/foyl.py loop --two-runs` at ff 320 and tt 320 on 77180f1): fb - ref moved
   22.4 / 116.6 ps a cycle over the four cycles before the step (-> 7.7, 5.1, 4.9, -17.4 ps at ff
   320), against 2. Cause: the pump's enable 2 ns before the first edges puts 2.7-3.6 mV on vctrl
   (1.00288 -> 1.00017 V 14 ns after it at tt 320), which four cycles do not settle. Fix tried in
   item 12: the pump enabled at 5 ns, its charge read in the alignment run and taken off the .ic.
12. **Enabled early, the loop still jumped after its first cycle** (attempt 2; scratch
   `build/work/probe.py` on attempt 1's settling waveforms, the decks of cf4cd6f): the
   enable left only -0.36 / -0.22 fC on the filter (the .ic's compensation held it within 3 uV),
   and the probe put the first cycle's up - dn at 26.6 / 27.0 ps against the settling run's rest
   30.6 / 27.7; but fb - ref read -2.1, -38.0, -43.6, -44.2 ps (ff 320) and -11.3, -60.7,
   -70.2, -65.7 (tt 320): 35.9 / 49.4 ps a cycle. The I clock ran 1200-1900 ppm fast until the
   second ref edge (96 ns) and at the rate after it; vreg fell about 0.5 mV there. Not traced
   (the pump's first pulses after the enable, or the divider still pulling in after T_PRE).

13. **Eight cycles before the step did not bring it to rest either** (attempt 3: attempt 2 with
   `K_LOCK` 8, scratch `build/work/probe_k.py`, ff 320 and tt 320): after the jump the loop pulls
   fb - ref back 5-8 ps a cycle (-44.2, -38.9, -32.4, -24.4, -20.8 ps at ff 320; -65.7 ... -31.4
   at tt 320), so the rest lies some ten cycles on, at about 40 CPU-s a cycle. Cause as item 12.
   Not taken; model_agreement pending with the at-rest rule in the bench.

14. **psdiv released at 120 ns did not remove the jump** (attempt 4: attempt 2 with T_PRE 120 ns,
   scratch `build/work/probe_pre.py`, ff 320): fb - ref 4.4, -20.4, -31.0, -33.3 ps (24.8 ps a
   cycle; the first cycle's up - dn 30.7 ps, the rest's 30.6), so the divider's pull-in after
   its release is not the cause. At tt 320 the alignment and the probe, from .ic values 5 uV
   apart, put fb's first edge 1.55 ns (one ring cycle) apart: the probe now probes again from
   its own edge when its fb - ref is 0.2 ns off the guess, and fails after two.

15. **R42's mend, first try: the free run read the ring before its divider had settled**
   (`signoff sim signoff/foyl.toml loop -j 1` at the six two-run points on 039fc4e with the first
   try of the mend in the tree): the free run, with the pump off and the divider's and
   converters' nodes from the operating point, counted the ring at -91 / +126 ppm (tt / ff 320)
   over 40-100 ns while it still moved (the tail gate's tau of 50 ns), and vctrl moved by that;
   with the nodes at their running values the ring then ran +500 / +150 ppm, so tencyc_drift_ps
   read 16.6 / 4.9 (tt 360 14.2, ss 320 2.3, ss 400 6.2, ff 400 14.8). Fix: the alignment first,
   whose running values start the free run; run alone with them (scratch decks), the pump-off
   ring held +356 / +280 ppm over 40-100 ns against +327 / +265 over 150-200 ns. Also seen:
   probes 7 ps apart read a slope of 0.74 at ff 320; now 15 ps apart at least.
16. **Second try: the pump's enable rang the ring into the ten cycles** (the same runs with item
   15's fix): ff 320 came to rest (tencyc_drift_ps 1.22, step_err_pct 6.85), but ff 400 read
   3.72, tt 320 5.83, tt 360 4.58, ss 320 4.67, ss 400 2.68. Cause: enabled at 5 ns, the pump put
   mV on vctrl and rang the ring by +-6000 ppm, still +186 / +70 / -279 ppm over 80-140 ns at
   tt 320 (I clock), so fb - ref read -8.9, -13.1, -7.3, -6.1 ps; at ss the ring also crept over
   the free run's count (+2256 to +1966 ppm over 30-100 ns). Fix: the pump enabled at the
   operating point, where the detector sits idle (scratch decks at tt, ss and ff 320: up and dn
   low to 120 ns, C1 flat within 2 uV, the ring's profile that of the pump-off run), checked in
   every such deck; the ring counted from 60 ns to fb's first edge.

17. **Third try: enabled at the operating point, the detector sat metastable** (item 16's fix,
   run on the settling waveforms of item 16's runs by a scratch driver of `start_at_rest` and the
   ten cycles): at tt 320, tt 360 and ss 320 up and dn never pulsed, neither after fb's first edge
   nor in the probes (`probe slope: 0.000`); at ss 400 the ten cycles read tencyc_drift_ps 1.81.
   Cause: with en high and ref and fb low, the operating point put the detector's flip-flops at
   their balance, which a noiseless transient never leaves. Fix: `.ic` on the two flip-flops'
   outputs (qu, qd) at 0 in these decks, their state after a reset; checked with scratch probe
   decks at the three points (pulses of 321 / 287 ps at tt 320), and in every deck: dn after fb's
   first edge in the free run, one pulse on up and on dn in each probe's first cycle.

18. **Fourth try: the settling run's rest is not the transistors'** (item 17's fix, the nodes'
   .ic first guessed, the same scratch driver): ff 400 came to rest (tencyc_drift_ps 1.17), ff
   320 read 2.00, tt 320 5.78, tt 360 5.34, ss 400 4.46, ss 320 11.16; the ring held within 30
   ppm of its rate and the I path's delay within 2 ps (tt 320, nodes saved). Cause: the ten
   cycles start at the behavioural settling run's up - dn (30.4, 25.3, 29.6, 7.1 ps at tt 320,
   tt 360, ss 400, ss 320), while the transistors' cycles settled at about 33, 31, 33 and 24.5
   (the pump's leakage at 125 C and its switching charge): each cycle off it leaves charge, and
   the loop moves fb by about as much the next cycle. Fix: each probe runs its whole first cycle
   and reads the charge it left on the filter (C1 v1 + C2 vctrl); the up - dn that leaves none,
   between the two probes, is the rest the reference is placed for.

19. **Fifth try: the I path moved when the detector began to pulse** (item 18's fix, the same
   scratch driver): the first cycle now sat at the transistors' rest (up - dn 32.1 against 31.4
   ps at tt 320, 27.7 against 27.5 at ss 400), yet fb - ref jumped -4.3 / +7.1 / +5.7 / +4.4 /
   +4.3 ps from the first cycle to the second at tt 320 / ss 320 / ss 400 / tt 360 / ff 320 and
   then held within 1-2 ps (ff 400 1.82 over the four). Cause, on the tt 320 deck with its nodes
   saved: the ring held within 0.4 ps over the cycle and the divider within 0.6, but the I
   converter's delay fell from 546 to 540 ps after psdiv's release at 85 ns and came back to
   541.5 by 140 ns. Fix: the ten cycles' deck runs eight reference cycles before its step
   (`K_REST`) and the drift is judged over the last four, as before: tt 320 0.12 ps, ss 320
   0.59 (step_err_pct 6.51 / 11.38); the ten cycles' CPU 421 -> 558 s at tt 320 and 413 -> 499
   at ss 320 (the driver's own count, at a load of 6-8).

20. **ff 400 wobbles from cycle to cycle** (item 19's fix, the same scratch driver): the other
   four two-run points came to rest (ff 320 0.05, tt 320 0.12, ss 400 0.11, ss 320 0.59 ps a cycle;
   tt 360 0.25), but ff 400 read fb - ref -1.52, -0.36, 0.03, -1.79, -0.87, -3.44, -1.21, -2.16 ps
   over its eight cycles (2.57 over the last four, 0.43 a cycle net), with the I period per
   reference cycle alternating 2499.7-2500.2 ps and vctrl's cycle means by about 30 uV: a
   period-two wobble, not a drift. Its probes read the charge moving 47.5 uA a ps of up - dn
   against the pump's 21 (as at ff 320, 42.4, which rests). Not traced; model_agreement stays
   pending at ff 400 with its figure read anyway (4.91 %).

21. **ff 400's wobble is the 25 ps step's** (CI run O's ff 400 ten-cycle deck, rerun by hand
   to 275 ns under signoff's ngspice start-up file, C1's node saved too): at 25 ps it repeats run O
   to the digit (fb - ref -1.52 ... -2.16 ps), and C1's voltage, the filter's charge, steps +2.6,
   +0.2, +2.3, -0.9, +3.6, -3.5, +1.2 uV a cycle (0.14 fC, about 7 ps of the pump's 21 uA) while
   up - dn moves 2 ps at most and out of step with it; psdiv's delay after the I edge moves 0.6 ps.
   At a 5 ps cap the same deck runs smooth: psdiv's delay 298.57-298.60 ps, the I period and C1
   monotone, fb - ref closing 21.8, 17.1, 14.9, 13.2, 10.9, 9.1, 7.4 ps a cycle (the ring 0.1 %
   off its 25 ps self, so the rest found at 25 ps is 127 ps away), at 3.1 times the CPU (895
   against 289 s). Caps of 15 and 10 ps (run without the start-up file, so not run O's figures)
   still moved psdiv's delay +-0.6 and +-0.25 ps.
22. **Fix: the ten cycles' runs at 15 ps** (`REST_STEP`: the free run, both probes and the ten
   cycles; the whole run and the settling run keep their steps). `signoff sim signoff/foyl.toml
   loop` at each two-run point with the change, one point a process, five or two at once:
   tencyc_drift_ps 0.27 / 0.33 / 0.48 / 0.47 / 0.14 / 0.12 and step_err_pct 5.55 / 6.95 / 7.10 /
   11.14 / 11.62 / 5.40 % at ff 400 / tt 320 / tt 360 / ss 320 / ss 400 / ff 320, every point at
   rest; the ten cycles' CPU 948-1061 s a point (794-942 in run O, beside seven other runs).
   CI run Q (73a695f) read each of these figures again to the digit: foyl SIGNOFF PASS.

## Failures: the logic and the spur bench

The logic's failures (psdiv released on ref's falling edge; a turn while step 5 settled taken
for a slip; "all four quadrants seen" missing slips; a divider settling onto a new code taken
for a slip; a code beating at 2.3 MHz passing the lock test; the kept codes being the search's
last; a rate write cutting the bias wait short; a dropped control sample in the bench) are
written with their causes and fixes in [design/logic.md](design/logic.md), section Failures.
The spur bench's (fb stepped over by ngspice; a slow pull-in from a misplaced reference line; a
tone fit that under-sampled the pump's spikes) are in [design/spur.md](design/spur.md), section
Failures met.

The register faults (RF1 of the review table; runs M1 and M5 of the logic notes, section Cal bench):

- **An override of S = 3 was taken.** Seen: cal case override_s_undefined on bb72d23's RTL: no
  pslverr, OVR read 0x7000, psdiv divided by 11 and the loop locked at 440 MHz with lock claimed.
  Cause: `foyl_regs` refused S = 3 in CTRL only. Fix: an OVR write enabling S = 3 is refused.
- **Two recalibrates 30 ns apart cancelled.** Seen: recal_pairs on bb72d23's RTL, 8 of 10 pairs
  started nothing. Cause: each write toggled a bit of `foyl_bus_sync`'s word; a one of 30 ns met
  one 25 ns sample four times in five, and a word seen once is never taken. Fix: the request is
  held in pclk and the toggle moves only when its last move has come back (10 of 10, M1).
- **A refused CTRL write changed standby and bypass.** Seen: refused_ctrl on bb72d23's RTL, CTRL
  read 0xe after writing rate 3 with standby, bypass and recalibrate, outputs gated. Cause: only
  the rate field was guarded. Fix: a refused write changes no field.
- **A write in the bias wait, or a recalibrate with standby, was dropped.** Read while writing the
  cases; seen on b6c3526: recal_in_wake_bias and recal_with_standby locked on the kept codes with
  no search, rate_in_wake_bias locked 32.64 µs after the wake. Cause: in BIAS the write left a
  wake's kept-code path, and standby's entry took the recalibrate. Fix: it marks the next
  calibration full.

### spur bench: the static phase error past 30 ps once ref and fb come through their drivers (R43; not mended)

Seen: `python3 benches/spur.py` at tt on 47ae88f read static_phase_ps 35.1 / 32.6 /
31.5 at 320 / 360 / 400 MHz against 18.4 / 14.7 / 11.9 in CI run Q (the stretch row's 30).
Cause: at lock, up rises 661 ps after ref and dn 635 ps after fb at the detector's pins, 26 ps
apart, against 618 and 612 with the ideal edges (a rerun of the tt 400 loop with both
drivers swapped back); ref and fb cross vdd/2 within 1.5 ps and their 10-90 % rises are 189 and
178 ps, so the detector's two flip-flops answer the driven edges differently (ref's 42 fF route
against fb's 21 fF, the miss logic on fb alone). Next: a matched input buffer on ref and on fb
inside the detector, so its flip-flops see equal edges whatever drives the pins.

## Failures: the iq bench (benches/iq.py)

1. **The tap's two starts gave one phase.** Setting the tap's divide-by-two with `.ic` alone
   gave the same tap-to-I phase both times: the divider's balanced start followed the tap. Fix:
   a 0.1 V kick on I, a check against the ring that the tap's start took, and a third run with
   the divider kicked the other way when I still follows (`phases_seen`).
2. **Trap stopped with "timestep too small" at a reference edge** on the re-cut divider and the
   TSPC psdiv (cause not traced; gear ran through). The bench moves the free-running reference
   by 137 ps and retries, at most twice, and prints `ref_retries` (0 in every run so far).
3. **Quadrature 5.7-21.0 deg and duty 44.2-59.7 % over seeds 1-4** (open; `make ilfd MC=1`,
   tt 400, seeds 1-4). The duty errors predict the quadrature error (seed 2: Q duty +9.7 %
   gives about -17.5 deg; -19.3 deg measured): the converters' threshold offset under mismatch on
   the divider's slow edges is the first suspect. Next: the converter's offset against its input
   slope, and a faster edge from the divider.
4. **The iq bench cost 9.35 CPU-minutes a seed and 64 a trim sweep** against the 35 of the CI
   budget in all. The sweep now runs each locking code with the tap started in one phase (the
   tap's two starts are the mismatch run's question); the seeds' cost stands (R19, listed).
5. **Starting the tap's input settled did not shorten the iq run** (R19; taken out). The tap's
   AC-coupled input, the slowest node (about 40 ns), was started at the settled voltage across
   its capacitor, read from the trim run at the same code, to cut the 120 ns settling. The
   capacitor then sat within 1.7 mV of settled from 50 ns, but the quadrature error settled no
   sooner than from the bench's start (mean over a reference period 0.76° at 91 ns against 0.67°,
   both near 0.63° at 216 ns; tt, no mismatch, code 9, 250 ns settling runs, docs/design/iq.md).
   Cause: something slower than the tap's input sets the quadrature error after the start (not
   traced). Fix: none; the settling stays at 120 ns, and the cost was cut by fewer trim runs
   instead.
6. **The trim test's settling cannot be shortened** (R19, found while cutting the cost). The
   lowest locking code pulls in late: seed 1 code 3 held its phase against the ring only from
   about 75 ns of the 100 ns `T_TRIM_SET` (tt 400). A shorter settling would fail such codes and
   move the picked code; it stays at 100 ns.
7. **KLU failed under signoff** (R19; taken out). With `.options method=trap klu` the trim and
   iq runs gave the old figures to six digits outside signoff, with a fifth to a third less CPU,
   but under `signoff sim signoff/foyl.toml iq --corner tt --samples 0 -j 1` the first trim run
   (code 8) printed `Error: 1.36486e+155, 2 out of range for ^` in the xhigh_po resistor's body
   expression during gmin stepping of the operating point, and the bench refused the run.
   Cause not traced (the same deck ran clean with KLU outside signoff, whose header lacks
   `method=trap` on `.option`). Fix: the default solver again.
8. **The tap lost its one start in the ring's first cycles** (before run H; seed 2, tt 400, divider
   mismatch alone, code 9, `build/work/iq/dev/split_div_s2`): its state node toggled at 0.06 ns
   and the tap then missed the ring's first three edges, so `start_kept` refused the run. Cause:
   the tap's clock input sat at its inverter's trip while the ring's kick held `op` low. Fix:
   `.ic` on that input at the trip less half the ring's swing; starts 0 and 1 then both kept.
9. **An added AGAUSS draw does not stand in for a block's draws** (before run H, scratch decks in
   /tmp, tt seed 7): a subcircuit whose `.param` held four AGAUSS calls shifted the next block's
   draws by one, not four (none when the parameters were unused). Cause: how ngspice's parameter
   expansion draws is not traced. Fix: one instance order for every deck, the divider before the
   regulator and the ring, so the divider-alone deck is a prefix; `alone_check` shows it a seed.
10. **The divider alone loses the lowest locking code** (before run H; tt 400, no mismatch, scratch
   run of `divider_alone_locked`, `build/work/iq/dev/alone_nom`): code 3 free-ran at 300.1 MHz
   under the ideal drive, where the ring's test locks it. Cause: the ring is pulled by the divider
   in the whole circuit, the ideal drive is not. Fix: the no-mismatch sweep keeps the ring's test;
   the seeds take the divider alone (R31), whose centre moves at most one code.
11. **The I converter's duty loop started saturated** (on the merged re-cut; seed 2,
   tt 400, `benches/iq.py --seed 2`): 37.5 % of duty on I against 49.4 % on Q, quadrature error
   26.7°. Cause: the 0.1 V kick on I at the operating point held the I converter's output at a
   rail, so its two averaging nodes (va, vab; 130 ns) started at opposite rails and the loop was
   still slewing in the window. Fix: `.ic` on both converters' va and vab at the slicer's
   mid-rail, equal; the same deck run for 350 ns then held 49.4–49.6 % on both from 60 ns.
12. **An error in a dropped homotopy voided a run** (on the merged re-cut; seed 11,
   tt 400): `Error: 2.81455e+154, 2 out of range for ^` in an obuf resistor's body during dynamic
   gmin stepping of the operating point, which ngspice then reached by true gmin stepping.
   Cause: a gmin step drove that node far out (not traced further). Fix: a run whose log shows
   a failed gmin homotopy is repeated once with the operating point found by source stepping
   (`gminsteps=0`), which reached it with no error on the same deck; it stands in
   `benches/spice.py` (`Sim.run`), since seed 26's band-search ring run met the same error
   (`op_stepping_failed`, tests/test_iq_measure.py).
13. **A divider-alone trim test stopped at its first time point** (the iq row's seed
   28 at tt 400, code 8, `signoff sim signoff/foyl.toml iq` on the merged re-cut): 'Timestep too
   small; initial timepoint'. Cause: the operating point that gmin stepping reached (moving the
   drive's start by 137 and 274 ps failed alike; source stepping ran the same deck clean). Fix:
   `Sim.run`'s source-stepping repeat (item 12) takes this case too.
14. **The divider alone locks a code that the ring's test does not** (after CI run H,
   ss 400, no mismatch; `divider_alone_locked` on every code, from 76141a8, against run H's
   sweep): codes 5–13 lock alone, 5–12 on the ring (code 13 there ran at 401.97 MHz and drifted
   0.49 turns). Cause: the ring is pulled by the divider in the whole circuit, the ideal drive is
   not. Fix: none needed for a seed; the no-mismatch sweeps keep the ring's test, which now stops
   where its lock test has already failed (docs/design/iq.md). Since the trim test drives op and
   on through the ring's last stage (63a586a), on the drawn divider the two tests agree on every
   code run at tt, ss and ff 400 (docs/design/iq.md, The trim test through the ring's last stage).
15. **A session's ngspice drew another mismatch** (R37's cost work, seed 1 at tt 400, the band-5 ring
   deck piped into `ngspice -p -n`): 840.004 MHz and delvto 0.01378 V on xring.xmbn1 against the
   deck run alone's 851.04 MHz and -0.06336 V. Cause: `-n` reads neither spinit nor the
   `.spiceinit` the deck runs read (`ngbehavior=hsa` among its settings; which one moved the
   draw was not traced). Fix: the session starts
   `ngspice -p` with the deck runs' own init file; then 851.04 MHz and -0.06336 V
   (benches/ngsession.py, tests/test_ngsession.py).
16. **Two sessions read each other's circuit** (R37's cost work, the tt 400 sweep with 2 jobs, first
   try): code 3's iq run read 0.673° (code 2's figure) and code 5's 0.797° (code 4's). Cause: both
   threads' sessions wrote their circuit to the same `session_1.sp` in the run folder before
   sourcing it, so one sourced the other's and then altered only the sources it thought changed.
   Fix: a file per session (`session_TAG_N.sp`); a test runs two sessions in one folder at once.
17. **Seed 28's divider-alone trim test at code 11 stopped at 6 fs** (CI run R, f611fd1; again with
   `python3 benches/iq.py --corner tt --rate 400 --seed 28 --jobs 1 --extracted` on df724a7): "Timestep
   too small; time = 6.1e-18 ... node xcq.ne", four tries, so "the injection gave too few edges".
   Cause: dynamic gmin stepping "completed" on a false operating point, xcq.va at 6.8e14 V and qclk
   at -0.88 V: the duty loop's average hangs on its xhigh_po resistor alone at DC (the MIM is open),
   and item 13's repeat did not fire, as the message is not "initial timepoint". Fix: the trim
   test starts both converters' averages at the slicer's mid-rail by `.ic`, as the iq run does
   (item 11); seed 28 then trims to code 7 and reads 0.78 deg (docs/design/iq.md, After run R).

### CI: foyl_ilfd timed out beside foyl (CI run H)
Run H (`bash .ci/run` on a clean clone of 92579e6) ended foyl_ilfd in SIGNOFF FAIL: its `ilfd`
bench at ss 320 had not finished after signoff's 30 minutes. Cause: `make test` ran foyl_ilfd
at nice 10 on one core beside foyl's sign-off run on every core, so its ngspice runs starved.
Fix: foyl_ilfd runs after foyl, on every core (Makefile `test`); its two points take minutes.
Then (after run H): foyl_ilfd's serial run added its whole time to CI's wall time. Fix:
`make test` starts every configuration at once at the same priority (foyl_ilfd's two runs share
the cores with foyl's eight for their minutes), not after foyl.

### CI: the wall time is held by the loop's whole run (run H, attempt 3 on R31)
Run H spent 619 CPU-minutes in foyl's sign-off run and took 96 min 29 s; the whole transistor
loop run at tt 400 (2178 s of one core for its 2.67 us transient, 108 361 points at the 25 ps
cap) started 39.7 minutes in, since signoff starts its runs in the order of the locked rows and
the loop rows follow ring, ilfd, iq, model and spur. Tried on run H's own decks (scratch
/work/scratch, not committed): (a) ngspice's KLU solver (`.options klu`): ss 400's ten-cycle deck
in 332 s against SPARSE's 409 s, but the model and spur benches' band-search ring run at tt 400
failed with `1.36486e+155, 2 out of range for ^` (`signoff sim signoff/foyl.toml model spur
--corner tt --at rate=400` with `options = "method=trap klu"`); not taken. (b) The whole run at
a 50 ps cap: 1602 CPU-s against 2178, but its quadrature read 1.21° against 0.05° and the first
cycle's phase error +617 ps against −707 ps (the alignment run's fb edge no longer matches);
with no cap (a 100 ps step), 1541 CPU-s and 3.89°. Not taken: R19's finding stands. What is
left is the cost of the runs ahead of the loop (the cost cuts before run I, below in each bench's
section) and the faults' ten minutes after the rows.
Run I (CI on 59be753, after the cost cuts in the ring, psdiv, ilfd, iq and loop benches,
every figure unchanged): 85 min 15 s and 504.3 CPU-minutes; the loop's whole run started 32
minutes in and ended at 73, the faults took about 12 more. Three recorded attempts on R31's
60 minutes: run G 79 min (348ae3f), run H 96 min (92579e6), run I 85 min (59be753); the bound
stays pending (`R31-ci-wall`) with run I's figure.

### CI: the drawn divider doubles the iq bench's seeds (CI run J)
Run J (`bash .ci/run` on a clean clone of 191e96c, every bench holding the divider on its
extraction) took 134 min 34 s and 858.4 CPU-minutes in its sign-off runs; the iq bench's 30 seeds took 320.4 CPU-minutes (run I: about 111). Two
causes: the extraction has 133 devices where the schematic has 45 instances (each tail unit and
finger its own device; the units' m = 9 and the like were one evaluation), so a divider-alone
trim test took 0.88 CPU-minutes against 0.30–0.41; and the trim guess (codes 2–8, the
schematic's) was off the drawn divider's 4–12, so each seed ran 10 trim tests for the rule's 7.
Fix: the guesses moved to run J's ranges (iq 4–12: 5 runs a seed; the loop's seven points), every
answer unchanged by construction (tests/test_iq_measure.py, tests/test_model_trim.py). Checked
under `signoff sim` on a clean clone of 8e2b8eb: seeds 1 and 2 at tt 400 read run J's figures to
the last digit in 6 and 5 trim runs (7.7 and 7.1 CPU-minutes, against 12.3 and 11.9 in run J),
and the loop at ss 320 and ss 400 picked codes 8 and 11 in 5 and 4 runs (8 and 9 in run J) with
run J's step_err_pct, 13.9062 and 11.0225; not yet through a whole CI run. The loop's whole run started about 75 minutes in. Next: an extraction with each
group of like parallel units as one device (m and mult set as the schematic sets them), if it
matches the schematic (signoff's `extracted` key), would cut the divider's share back.

### CI: the CI run of 569fc10 timed out (after run J)
The project's CI on 569fc10 (run J's tree with the drawn divider's trim guesses) was stopped at
its 120-minute limit (119 min 58 s). Cause: the guesses cut each seed's trim runs (10 to 5-6) but
not each run's cost; the extraction's 127 MOS (each finger and tail unit a device) still cost
about 1.6x the same circuit in 45 instances. Fix: `layout/merge_parallel.py` (make layout) merges
each group of parallel fingers and units into one instance (m = mult = N, the group's junction
areas; the 14 all-vss dummies dropped) and both configurations simulate it through the cells'
`extracted` key (signoff's pex check: 45 devices, 852.7 fF, the same as Magic's). The ilfd bench at
ss 320 on run J's extraction, merged and not (one core each, beside each other, 02:48-02:56 on
this machine): every printed figure the same, 379 against 617 CPU-seconds.

### CI: run K, the release check, took 113 min 47 s
Run K (`SIGNOFF_FLAGS=--release bash .ci/run` on a clean clone of 98a88ee, empty HOME, 8 cores,
04:54-06:48) took 113 min 47 s and counted 896.4 CPU-minutes in its sign-off runs (iq 351.1,
loop 207.7, ring 69.8, ilfd 60.5 + 18.2, pfd 49.8, tap 39.5, model 34.8). Causes: with -j 16
(twice the cores) the block benches' CPU per run roughly doubled against run J's -j 8 (ring
40.4 to 69.8, pfd 21.2 to 49.8, tap 13.8 to 39.5: the cores shared out, not the work cut); the
loop's whole run started 50.3 minutes in and ended at 101.3; the three iq sweeps, one ngspice
each at half a core, ended last at 107.7, and the faults followed. Fix (after
run K, not through a whole run): each sweep runs its codes four at a time at nice 5, to fill the
cores the other runs leave idle; the figures are those of single runs either way. Checked alone: `signoff sim signoff/foyl.toml iq --corner ff --samples 0 -j 1` on a clean clone of the tree after run K read run K's ff sweep to the digit (trim_phase 0.877216, trim_duty 1.31632, 10 codes, code 6) in 9.5 minutes wall and 30.9 CPU-minutes (run K: 43.9 at half a core).

### CI: the bench table counted the decks' wall time (R37)
Seen: the CPU table summed 846 CPU-minutes against time(1)'s 786 for every process of the run
(design review, R37). Cause: a deck's row read ngspice's "Total analysis time", which this OpenMP
build takes from the wall clock, so it grew when signoff ran twice the cores' runs. Fix: each
deck's last control lines write ngspice's utime + stime from /proc into `cpu_seconds.txt`, which
`benches/core_minutes.py` reads first (a run with only the wall figure is marked "wall"); under
`signoff sim ... -j 1` at tt: psdiv 63.38 s against time(1)'s 64.61, pfd 326.08 / 327.72, the
ring's two runs 295.69 / 299.87 (the rest is signoff's own process). Trap met on the way: on a
`shell` line ngspice substitutes `$NAME` (`PPID: no such variable`), expands braces, strips `\`
and single quotes and takes `>` for its own output; the line uses `$$` (ngspice's pid), `set
noglob`, and awk writes the file.

### CI: the loop's whole run started 65th (R37; not mended)
Seen: run K's whole transistor loop run started 50.3 minutes in at -j 16 and bounded CI's wall time.
Cause: signoff starts runs in the order of the locked rows, and the loop's rows come after 63 runs
of ring, ilfd, iq, model and spur. Tried: every run in flight at once (-j 128), the command
benches' ngspice runs sharing the cores less one through slots (benches/slots.py); not taken, since
a deck run holds 0.5-1.3 GB (pfd 1.27, tap 1.24 at tt, /usr/bin/time -v) and the 33 deck runs
at once would not fit in 24 GB. Kept: -j twice the cores with the slots, the whole run at nice -10
outside them; it starts once 49 runs have ended.

### CI: a kept ngspice session held a slot idle (R37)
Seen: `FOYL_SLOTS=1 signoff sim signoff/foyl_ilfd.toml ilfd --corner ss --at rate=320` stalled
after its free runs (no new file for 5 minutes, one waiter). Cause: the ilfd bench keeps each
search's ngspice session open, and the session held its slot from its start to its quit, so the
next search waited on an idle process. Fix: a session's command, not its life, holds the slot;
the same run then ended in 6 minutes with the figures as before (14.06 / 16.56 %).

### CI: run L's seed 14 failed in the iq bench's ngspice session
Seen: CI run L (clean clone of d421ede): `iq` sample 14 exited with an IndexError reading
trim4.dat (one data row), so quadrature, duty_low, duty_high and quadrature_fall had 29 of 30
values and foyl ended SIGNOFF FAIL. Cause: the trim test at code 4 stopped at its first time point
("Timestep too small; initial timepoint") inside the ngspice session, which prints no "error", so
the session took the run as good; a deck of its own repeats such a run by source stepping. Fix:
the session voids such a run (ngsession.bad_lines), and it is made again as its own deck.

### CI: the first CI run of 63b995d failed on seed 14 again
Seen: the first CI run of 63b995d ( 110 min 51 s, 755.2 CPU-minutes) ended foyl SIGNOFF FAIL, and
run M (`bash .ci/run` on a clean clone of 63b995d, empty HOME, 8 cores, 21:34-23:20 UTC, 105 min
50 s, 727.7 CPU-minutes) showed why: the same four mismatch rows "gave no value" at sample 14,
though its run printed every figure (quadrature 0.666°, duty 49.11-49.43 %, code 7,
`session_fallbacks = 1`). Cause: the bench printed the void session run's ngspice lines
("doAnalyses: TRAN: Timestep too small; initial timepoint") in its own output as it made the run
again as its own deck, and signoff took them for the command's own simulation. Fix: those lines
stay in the run's session log (`trim4_session.log`), as a deck run's first try before source
stepping stays in its `_gmin` log; the bench prints that the run was void and where its lines are
(iq and ilfd; known answer in tests/test_ngsession.py). Every other row of run M was met but
model_agreement (pending).

### CI: the deck benches and the whole run beside the slots (R31, R37)
Seen: in run M the whole loop run began at about 50 minutes (22:24), and from 22:37 the block
decks (tap, obuf, pfd, cp, reg, standby) ran beside the eight slots' runs and the whole run: load
17-19 on 8 cores, 17.9 GB in use at most; the whole run then ran alone from about 23:08 to its
end, the faults after it (436 s). Cause: the slots bounded only the command benches' ngspice runs;
signoff starts a deck's ngspice itself, and the whole run kept a core outside the slots. A deck
run holds 0.5-1.3 GB, so all of them could not simply be put in flight (item "the loop's whole
run started 65th"). Fix (after run M): a deck's ngspice takes a slot from its init, before it
reads its deck (11.7 MB while it waits, 1.24 GB once the tap deck has loaded, `signoff sim tap`
with the one slot held), and holds it for its life through a child process (benches/slots.py
hold); the whole run takes the first slot (rank -10), the loop's points next (-5), and the rest
are served in the order their process first asked, so a begun run finishes before the next
begins; -j 56 (two inotify instances a run in flight; fewer where the limit is under 128), so the
whole run is in flight once 9 runs have ended. Known answers in tests/test_slots.py, a deck and
its init among them. Run N (clean clone of c75d632, 23:22-00:49 UTC) was its first whole run:
86 min 48 s and 665.8 CPU-minutes (run M 105 min 50 s, 727.7), the whole run from about 5 to 67
minutes, 10.7 GB at most; the cores stayed full to the end, so what is left is the work itself.

### CI: run N's known-answer test of the ilfd bench's session note
Seen: run N's foyl ended SIGNOFF OPEN and foyl_ilfd PASS, but `make test` exited 1 on
tests/test_ilfd_measure.py::test_a_test_whose_session_fails_runs_alone (AttributeError: the
stand-in session has no `log`). Cause: the new note named the session's open log file, which the
test's stand-in, like any object with only a name, lacks; the whole suite had not been run after
that change. Fix (9b3b397): the note names `NAME.log` from the session's name, as the session
writes it; the test now also checks the note's words; 529 passed.

### CI: run O took 74 minutes (R31)
Seen: CI run O (`bash .ci/run` on a clean clone of 5fcefb8, empty HOME, 8 cores, nothing else
running, 12:22-13:37 UTC 2026-12-25) exited 0 in 74 min 17 s with 561.0 CPU-minutes (foyl SIGNOFF
OPEN, 67 of 68 items, model_agreement pending at ff 400; foyl_ilfd SIGNOFF PASS; 3 of 3 faults
caught; 539 tests passed). Cause: the cores stayed 94 % busy, and the ten cycles' rest (R42: the
free run, two probes and eight cycles before the step) costs 794-942 CPU-s a point, so each of
the six two-run points took 21.5-25.4 CPU-minutes against 18. Not mended: at that load, R37's 60
minutes holds about 450 CPU-minutes, 111 fewer than run O's (R31-ci-wall, loop-cost).
Run Q (clean clone of 73a695f, 14:55-16:18 UTC, nothing else running), with the ten cycles'
runs at 15 ps (loop bench item 22), took 82 min 57 s and 615.8 CPU-minutes: foyl SIGNOFF PASS,
68 of 68 items, foyl_ilfd SIGNOFF PASS, 540 tests passed; the six points 26.9-31.6 CPU-minutes,
their ten cycles' runs 1137-1333 CPU-s (1.4 times run O's at 25 ps in CI, 1.13 alone at ff 400).

### CI: run R, the first with R43's drives and the power-down, failed on the quadrature rows
Seen: CI run R (`bash .ci/run` on a clean clone of f611fd1, empty HOME, 8 cores, nothing else
running, 20:15-22:09 UTC 2026-12-25) exited 2 in 113 min 41 s with 806.7 CPU-minutes: foyl
SIGNOFF FAIL, 64 of 68 spec items (quadrature 3.25 and 4.13 deg at seeds 17 and 18 against 3;
seed 28 gave no value for quadrature, duty_low, duty_high and quadrature_fall: its divider-alone
trim test at code 11 stopped at 6 fs on "timestep too small" at xcq.ne, four tries); foyl_ilfd
SIGNOFF PASS; 3 of 3 faults caught; 556 tests passed. Every other row met, the tap's at all three
corners. Cause: the power-down's devices sit ahead of later devices in the netlist, so each later
device draws a new mismatch in every seed (run Q's worst 2.67 deg, seed 20): the row's margin is
thin; the seed-28 stop is a start-up convergence of that seed's converter. The cost: R43's drives
and loads (ilfd 29.7 -> 103.0, tap 18.3 -> 45.9 CPU-minutes; the tap decks ran last, 91-108 min,
near the benches' 110-minute time-out). Not mended (pending foyl:spec:quadrature and the three
seed-28 rows, R19-ci-budget, R31-ci-wall).
Attempts on the quadrature rows, each on the 30 seeds or the seeds named (tt 400, drawn divider,
`python3 benches/iq.py --seed N --extracted`, outside signoff): (1) seed 28's trim test started
from the duty loops' mid-rail (0b6a4d6, iq item 17): seed 28 reads 0.78 deg; (2) the buffers'
clock path doubled (6d16820): seed 18 4.13 -> 3.30, seed 17 3.25 -> 2.80, seed 28 0.17; (3) with
the trim test driven through the ring's last stage (63a586a, 245204d) all 30 seeds: quadrature at
most 3.30 (seed 18, the only one over 3), falling 2.62, duty 49.09-49.58 %, so the three seed-28
rows leave the pending list and quadrature stays. The outputs' 0.55 fF imbalance is not the
systematic +0.65 deg: +1 fF on ip and in moved it by -0.03 deg, 3 uS of loss on op or on by 0.02,
3 fF on op or on by 0.42 (docs/design/iq.md, The trim test through the ring's last stage). (4) The
buffers' clock-path NANDs 1.68 -> 3.36 um (scratch branch on 4671415): seed 18 3.15 deg, seed 17
2.56, obuf rows met (ss duty 51.61 %); not taken, seed 18 still over 3.

### CI: KLU again, on the command benches' decks (R19, R31)
Seen: run R's 806.7 CPU-minutes, 90 % of them in the command benches' ngspice runs. KLU had been
taken out twice (items 7 of the iq bench and the CI item of run H): its gmin stepping drove the
xhigh_po resistor's body out of range, and ngspice-45 has no noise analysis with it (`signoff sim`
of model and loop with `klu` in the header's options: "Noise simulation is not (yet) supported
with 'option KLU'"). Fix: `.options klu` in every deck a command bench writes but those with a
noise analysis (benches/spice.py `solver`); a failed gmin stepping is repeated by source stepping
(`OP_SOURCE`), and a deck that KLU failed both ways runs again on the default solver
(tests/test_spice_run.py). Same decks, KLU against the default solver, on df724a7 at a load of 8-11: loop tt
320 1645 / 2066 CPU-s, step_err_pct 6.95056 / 6.95081, tencyc_drift_ps 0.2623 / 0.2633; iq seed 5
(tt 400) 5.79 / 7.10 CPU-min, every printed figure the same; ilfd tt 400 873 / 1027, values the
same; spur tt 400 79.2 / 93.3 CPU-s, static_phase 34.2852 / 34.2854 ps. The deck benches keep the
default, which signoff runs once: with `klu` in the header's options (`signoff sim` of ring, pfd,
obuf, psdiv and cp at tt, ss and ff) the ring deck at ss -40 C stopped on "3.71613e+179, 2 out of
range for ^" in its gmin stepping, and psdiv and obuf ran no faster (323 / 330, 412 / 372 CPU-s).

### CI: KLU failing past its operating point (seeds 7 and 15)
Seen: `python3 benches/iq.py --seed 7 --corner tt --rate 400 --jobs 1 --extracted` on the merge of
the lean drives (f403f4a and the iq change after it): seeds 7 and 15 stopped at the ring point,
`ring_b4_vmid` "Error: 2.57335e+163, 2 out of range for ^" (1.18e+275 on seed 15), its session run
void and the deck made again, both on KLU; the operating point had passed ("Initial Transient
Solution"), so `Sim.run`'s repeat, which took only a failed gmin stepping, did not fire. Cause: KLU
past the operating point, in the transient, on the kit's expressions. Fix: any failure of a deck
on KLU runs it again on the default solver (benches/spice.py; tests/test_spice_run.py), a failed
gmin stepping first by source stepping as before. Made again on 245204d, seeds 7, 15 and 25 ran
to their end (0.19, 1.79 and 0.41 deg), their ring runs that failed on KLU each once more on the
default solver (`*_klu.log` beside them).

### CI: run S took 84 minutes (R19, R31)
Seen: CI run S (`bash .ci/run` on a clean clone of 81ead66, empty HOME, 8 cores, nothing else
running, 02:39-04:04 UTC 2026-12-26) exited 0 in 84 min 49 s with 626.3 CPU-minutes: foyl SIGNOFF
OPEN, 67 of 68 spec items (quadrature 3.29689 deg at seed 18, pending), foyl_ilfd SIGNOFF PASS,
3 of 3 faults, 570 tests. Against run R's 113 min 41 s and 806.7: the three cuts since (KLU on
the command benches' decks; the tap bench as two decks; the divider bench's drive cut to its
node's load) took the loop 268.8 -> 191.0, ilfd 134.3 -> 73.0 and the tap 45.9 -> 24.3
CPU-minutes; the iq bench's trim tests through the ring's last stage (R43) kept it at 234.4.
Cause of the rest: iq (30 seeds at 4.5-7.0, three sweeps at 24-28) and the loop (six points at
24-27, the whole run 41.4) are two thirds of it. Not mended: under 70 minutes needs about 110
CPU-minutes less (pending R19-ci-budget, R31-ci-wall; docs/design/cost.md, CI's cost (CI run S)).
CI run T on 2086a25 (the same benches) took 75 min 6 s and 579.4 with the same verdicts.

### CI: the CI of 402302b and run V stopped at their 120 minutes (R31)
Seen: CI's run of 402302b (18:57-20:57 UTC 2026-12-26) was stopped at 119 min 57 s while it waited
for the sign-off runs, so it did not land (its last line counted 31.2 CPU-minutes, the runs not yet
reaped); run V (`bash .ci/run` on a clean clone of 2d49d38, 22:17 UTC) was stopped by hand at 120
min 31 s with 66 of 105 sign-off runs ended, every loop run locked. Cause: the machine: each run took
1.5-1.7 times its CPU in run S (the loop's points 2227-2678 CPU-s against 1476-1590; in run U two
hours before, the ring 27.0 CPU-minutes against 13.0), and a Python loop took up to 1.6 times its
lone CPU with eight copies at once (21:00 UTC). In run V the iq sweeps at ss and ff 400 (about 40
CPU-minutes each) waited behind 16 seed runs. Fix: the sweeps now take the slots after the loop's
runs (rank -3, benches/iq.py), so that they no longer wait behind the seeds (not yet run in a
CI run); the work itself is not cut (R19, R31 pending).

### CI: CI's run of 21bd082 stopped at its 120 minutes; runs W to AB read 1.5-1.9 times run V's CPU (R31)
Seen: CI's run of 21bd082 (01:21-03:21 UTC 2026-12-27) was stopped at 119 min 56 s while it waited
for the sign-off runs. Runs W and X (`bash .ci/run` on clean clones of 21bd082, empty HOME, nothing
else running, from 03:39 and 03:56 UTC) were stopped by hand at 10 and 20 minutes, once their six
ring runs had ended: 2134 and 2286 CPU-s against run V's 1199 and run S's 780 (the ring's tt -40 C
run 406 and 470 against 230 in run V). Alone, that deck took 311 CPU-s at 03:23 (`signoff sim`) and
219 at 03:55 UTC (`ngspice -b`), and a divider-alone trim deck 53-64 alone and 54-70 with eight
copies at once (04:17-04:21 UTC): eight runs at once cost each about what one costs alone; the
machine as a whole runs slower, and its speed moves by a third within minutes. At run X's speed (2.9
times run S's on the ring) CI's work, 626 CPU-minutes in run S, is about 1800, some four hours on 8
cores, and the loop's whole run (68 CPU-minutes in run V) passes its 110-minute time-out. Tried: a
seed's runs at a 40 ps max step for 20, a third less CPU, moved its quadrature error
(docs/design/cost.md, Tried and not taken); no cut that keeps every row's method was found. Runs Y
and Z (on 345d4f6, from 04:37 and 05:19 UTC), AA (on 11fb90a, 05:52 UTC) and AB (on b736a4c, 06:03
UTC) were stopped the same way: their ring runs took 1816 and 1802 CPU-s, and 1818 and 1870 for five
of the six. Not mended (R19, R31).

### CI: run AD took 116 minutes on the slower machine (R31)
Seen: CI run AD (`bash .ci/run` on a clean clone of 212cf73, empty HOME, 8 cores, nothing else
running, 08:39-10:36 UTC 2026-12-27) exited 0 in 116 min 24 s with 874.5 CPU-minutes: foyl SIGNOFF
OPEN, 71 of 72 spec items (quadrature 3.29689 deg at seed 18, pending), foyl_ilfd SIGNOFF PASS, 3
of 3 faults, 571 tests. Its bench table, 815.4 CPU-minutes (iq 337.0, loop 223.0, ilfd 102.5 +
28.7, ring 22.1), is 1.4 times run S's 588.8 on run S's benches but for the detector's deck; the
faults ran last (444 s), with one ngspice run at the end. CI's own run of b364752 (06:16-08:16 UTC)
stopped at 119 min 57 s, and run AC (212cf73, from 08:22 UTC) was stopped by hand at 10 minutes,
its six ring runs at 1370 CPU-s. Run AE (a clean clone of ec324e9, run AD's tree with text only
changed, 10:42 UTC) was stopped by hand at 120 minutes with 55 of 105 sign-off runs ended (733.4
CPU-minutes in them): its ring runs took 0.85-1.05 times run AD's CPU, its later runs 1.2-1.7
times (the loop's seven 1.31-1.49). Cause: the machine, as in the item above, its speed moving by
half within two hours. Not mended: at run AD's speed CI holds its 120 minutes by 3.6, and not at
run AE's or runs W to AB's (R19, R31).

### CI: CI's run of adbd8ef stopped at 120 minutes; run AF's runs stopped at their time-outs (R31)
Seen: CI's own run of adbd8ef (12:53-14:53 UTC 2026-12-27) was stopped at 119 min 56 s while it
waited for the sign-off runs. Run AF (`bash .ci/run` on a clean clone of f1fb823, empty HOME, 8
cores, nothing else running, 15:27-17:38 UTC) exited 2 in 131 min 16 s with 919.3 CPU-minutes:
foyl SIGNOFF FAIL, 65 of 72 spec items, the other seven for runs stopped at the benches'
110-minute time-out (21 of 30 iq seeds, which had waited for the slots since the start; ilfd at ff
320 and 400; spur at ss 360 and ff 320), foyl_ilfd SIGNOFF PASS, 3 of 3 faults, 625 tests.
Every figure that ran is run AD's (the report's worst values, each ilfd point's printed lines, 9
seeds and 3 sweeps, the loop's codes). Cause: the machine: each run took 1.3-1.8 times its CPU in
run AD (ring 31.5 against 22.1 CPU-minutes, the loop's ten cycles 1657-1833 CPU-s against
880-1003, the whole run's transient 3422 against 1926), about 2.2 times run S's. Cut (f1fb823), each
answer the same: the trim rule's first question settled by the guessed ends (a seed 5 -> 4 runs),
the loop's tt 400 guess run AD's 4-12 (10 -> 4 runs; the seven points 37 -> 26), the ilfd bench's
rule guessed and its edges tested first at run AD's (7-8 -> 4 rule runs, 12-18 -> 4 edge tests a
point; its four points that ran took run AD's 61.6 CPU-minutes on the slower machine), the
divider-alone trim test at 50 steps of its drive, the tuning curves out of the sign-off run (the
faults 444 -> 390 s). Not mended: at this speed CI's work, about 1100 CPU-minutes with the cut,
does not fit 120 minutes on 8 cores (R19, R31, R37). Run AG (4b8fd2d, the same benches, 17:49-19:47 UTC 2026-12-27, clean clone, nothing else running) exited 0 in 117 min 41 s with 893.5 CPU-minutes at about 1.13 times run AD's CPU a run: foyl SIGNOFF OPEN 71 of 72 (quadrature at seed 18, pending), foyl_ilfd PASS, 3 of 3 faults, 625 tests, all 33 iq runs run AD's figures.

## Failures: the logic's OpenROAD flow (flow/)

Runs of 2026-12-24: **T1** the flow's ORFS part alone with `tap_clk` at 1.0 ns and
the platform's adder map (one thread); **T2** `tclsh flow/flow.tcl build/flow2` at 30 % use;
**F1** `FLOW_CORES=2 tclsh flow/flow.tcl` with the stock 1 µm core margin; **F2** the same with
the committed configuration; **F3** `signoff sim signoff/foyl.toml flow` on it; **F4-F7** `tclsh
flow/flow.tcl` on the tree after each cut of the tap logic (docs/design/flow.md, Results).

1. **The tap clock at 1.0 ns could not close** (T1: worst setup slack −4.13 ns at the slow
   corner). Cause: at ss_100C_1v60 a flop's clock-to-Q (0.88 ns) and setup (0.27 ns) alone pass
   1 ns. Fix: 2.5 ns, the tap's rate when its results count (400 MHz in lock), not the band search's.
2. **The kit's adders slowed the slip detector** (T1, the tap path: a full adder's carry 0.74 ns,
   5.24 ns to `turn[3]`). Cause: the platform's adder map puts fa/ha cells on every sum. Fix:
   `ADDER_MAP_FILE` empty; the same path read 3.69 ns before sizing (scratch synthesis).
3. **The tap domain missed 2.5 ns at the slow corner** (F3: −1.50 ns on `u_slip.turn[2]`,
   period_min 4.00 ns). Cause: slip's place, step and 4-bit turn in one tap cycle; then align's
   4-bit down-count (F4 −0.89 ns), its edge test and slip's move decode (F5 −0.48), a weak and-or
   behind a move flop (F6 −0.02). Fix: both re-cut as one-hot pipelines in three attempts and the
   repair's setup margin 0.3 ns: F7 +0.015 ns, every cal case as before (docs/design/flow.md).
4. **Magic found licon.8a in the routed block** (T1: 137 boxes at the top cell's cell edges;
   F4: 2). Cause: kit cells as drawn break it alone (`clkdlybuf4s15_1`, 2 boxes; `a2111oi_0`, 1;
   `buf_16`, 2, placed once the tap logic changed). Fix: the three in `DONT_USE_CELLS`.
5. **The flow's stock DRC (`make drc`, KLayout's deck) ran past 10 minutes** on T1's GDS and was
   stopped. Fix: Magic's full DRC (the kit's deck) in the extraction step, about a minute.
6. **Detailed routing at 30 % use ran past 12 minutes** (T2, stopped in the first pass; T1 at
   40 % routed in 406 s). Fix: 40 %.
7. **Eight met3 spacing violations the router never cleared** (F1, after 10 iterations): right
   edge pins 0.02 µm from the power grid's via stacks on VSS with the stock 1 µm core margin.
   Fix: `CORE_MARGIN = 5`; F2 and F3 routed clean.

## Failures: the crossings (make crossings, benches/crossings.toml)

Runs: `make crossings` on 569fc10 with benches/crossings.toml (2026-12-24, build/crossings/),
items 1-5, and on 40c8ab3 at five crossings with ss 0 C (2026-12-26; the table in
docs/design/crossings.md), items 6-8. Not re-designed yet; each is a pending row.

1. **tap at ss -40 C 1.71 V (R/C high): tap_ratio 0, tap_quadrant_steady 0.** In band 0 at vreg
   0.8 V the ring runs at 56.4 MHz and the tap gave under three output edges (no division); band 7
   at 1.2 V (1410 MHz) read 2.0278. The likely cause is the tap's AC-coupled input (high-pass near
   30 MHz by estimate, docs/design/tap.md) against a slow, small ring swing; not traced. At this
   crossing the band search picks band 7 at 1.0 V (the divider's run), where the tap divides.
   Which of the three locked quadrant cases moved the bench does not print; not traced.
2. **tap at ss 125 C 1.71 V (R/C low): tap_quadrant_steady 0** (tap_ratio 2 at all six points);
   not traced, as in item 1. Met in the run on 40c8ab3, with R43's drive in the tap bench.
3. **cp at ss -40 C: cp_preset_settle 24.6 mV against 5** (from a discharged filter; 5.9 mV from
   the high side; 0.25-1.14 mV at the other crossings). The preset follower is slower cold and
   slow; its settling was not re-timed.
4. **obuf at ss -40 C and at ff -40 C, both R/C high: obuf_switched_dead 0.** The switch to ref
   with the PLL clock dead completes, but the fifth ref edge at the far end came at 553.6 ns (ss)
   and 553.4 ns (ff) against the bench's 550 ns (held low after): the release without its clock
   is about 4 ns late. Both crossings have high resistors and capacitors, so an RC-timed release is
   the likely cause; not traced.
5. **pfd at ss 125 C (R/C low): lost_ref_peak 51.5 mV against 50** (20.2-39.5 mV at the other
   crossings). Probably the filter's capacitors at their low corner under the same pulse-limited
   charge; not checked by a run.
6. **tap at ss -40 C (R/C high): tap_quadrant_turns 0** in the tap bench since R43's drive
   (tap_quadrant_steady met there now), and tap_ratio 0 in the tap_ring bench at band 0 (54.2
   MHz in), as in item 1. Not traced.
7. **tap_ring at ss 0 C (R/C high): tap_ratio 2.0204 against 1.99-2.01** at its top point (band 5
   at 1.2 V, 1306.6 MHz in; 2 at the other five): the output lost about one edge in a hundred at the
   fastest input. Not traced.
8. **obuf at ss 0 C (R/C high): obuf_switched_dead 0**, as item 4 at the other two R/C-high
   crossings. Not traced.

## Failures: the drift bench (make drift, benches/drift.py, R10)

1. **ff, calibrated at -40 C and run at 125 C: the kept band does not reach the rate.** Band 2
   (picked at -40 C) makes 371.7-785.6 MHz at 125 C over vctrl 0.8-1.2 V, short of 800 MHz
   (make drift on 569fc10 + 6d867e5's bench, 2026-12-24). Cause: the ring's band slows with
   temperature at ff by more than the window's reach above the picked band's lock point (vctrl
   1.078 V at -40 C). Not mended: R10's slip detection and re-calibration is the path; the bench
   does not run it. Pending row `drift-ff-m40-to-125`.

## Failures: standby (benches/standby.sp)

1. **Standby draws about 1 mW: the analog is not off.** standby_power_uw 1036 / 922 / 1394 µW at
   tt / ss / ff (signoff sim standby, 6701dd7, 2026-12-24). Cause: pd reaches only the bias and the
   regulator; an operating point at tt splits vdd's 545 µA into 188 µA in each converter (its
   resistor loads and self-biased slicers have no enable) and 168 µA in the tap, vreg at 0.7 mV. Fix
   (ad1e13c): `pd` into both converters and the tap, each cutting its loads, slicers, input inverter
   and vb divider: 26.25 / 36.11 / 27.24 µW (signoff sim standby; docs/design/standby.md).
2. **The tap's NAND latches rested at their balance point.** Seen: the operating point of the
   standby deck on the first cut of the power-down (tt) gave the tap 42 µA, q0 and q1 at 0.83 V.
   Cause: the comparators' reset holds both set inputs high, and the op picked the latch's middle.
   Fix: MRi/MRq set both latches in standby (q0 = q1 = 0); the transient's figure did not move.
3. **quadrant_steady lost at ss.** Seen: signoff sim tap at ss on ad1e13c, quadrant_steady 0 (CI
   run Q 1). Cause: the locked case at vreg 1.0 V samples Q within a few mV of its zero crossing;
   the power-down's input and t devices make ck 20 ps later, and q1 flips once at 70 ns. On the
   bench as the part drives it (R43), judged over 40..100 ns, ss reads 1 (tt and ff 1; tap bench
   item "judged from 20 ns"); the locked case's distance from Q's boundary there was not measured.
4. **The ss wake leaves the limits again at vmid.** Seen: benches/wake.py at ss on ad1e13c (1 µs):
   I and Q inside 50 ± 2 % and 3° from 0.259 µs to 424 ns, then ±16° and 44–55 % to the end. Cause
   (not traced): with preset's vctrl at vmid (0.948 V) band 7's ring is slower than its lock point
   (1.0215 V) and the divider beats. Not mended: pending `standby-wake-ss`.
5. **The standby window over-reads by a third.** Seen: the tt standby deck run to 188 ns on
   ad1e13c, 26.07 µW over 13–38 ns against 19.55 over 88–188 ns. Cause: at 26 µW the first cycle
   after the operating point weighs; at 1 mW it did not. Not mended: pending `standby-window`.
