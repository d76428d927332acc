# Foyl design failures

Each design failure met while building the first cut, with its cause and fix (or marked open),
block by block. Runs named 'scratch' are designers' exploratory decks under build/work/, not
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
14. **The ring's edge came out negative** from model/measure.py at ff 400 and tt 320 (−843 ps and
    −1101 ps): it takes the first 10 % and the first 90 % crossing after its start time, and when
    the run starts mid-edge the 90 % one belongs to the earlier edge. Fix in the bench: the edge
    is taken modulo the ring's period (407 and 464 ps), with the raw figure printed.
15. **Converter duty quantised to 1 %**: model/waves.py's duty counts samples above the threshold
    (one step is 1 % at 50 steps a cycle), so 51.00 % read for 50.80 %. Fix: the bench computes
    duty from interpolated rising and falling crossings.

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
