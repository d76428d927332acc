# tap: ring/2 at vdd and the divider's quadrant

## Topology and sizes (round 4)

- **Input: AC coupling to vdd.** `in` (the ring's op, 0..vreg, rail to rail with about 0.07 V of
  overshoot, near-sinusoidal) reaches a 100 fF MIM (7 × 7 µm) whose far side xi is held at the trip
  point of a minimum inverter on vdd (NMOS 0.42/0.15, PMOS 0.84/0.15, standard Vt) by a 400 kΩ
  res_xhigh_po (0.35 × 70 µm) from its output x1. The coupling is the level shift: the signal is
  0.8–1.3 V peak to peak whatever vreg, and the inverter sits in its high-gain region. By estimate
  (R/(1 + A) with A ≈ 5, against 100 fF) the high-pass is near 30 MHz, under band 0 at 0.8 V, ss
  (105 MHz). The ring sees 4.25–4.38 fF on op at tt, 4.59–4.75 at ss and 3.98–4.06 at ff (the
  quadrature part of the current at the fundamental, op driven by a sine 0..vreg at 640, 720 and
  800 MHz and vreg 0.85–1.2 V; scratch `build/work/tapB/adm/run2.py C 0.42 1.26`), which the ring's
  dummy on `on` now copies: 4.20–4.39 fF at tt, 4.67–4.89 at ss, 3.75–3.94 at ff.
- **Divide-by-two on vdd.** A second inverter (0.42/0.84) squares x1 into cl; a 9-transistor TSPC
  toggle of standard devices on vdd (PMOS 0.84, NMOS 0.42–0.84, all L = 0.15) divides it by two. The
  fastest ring point, 2.1 GHz (1.2 V, band 7, ff), is divided exactly. t is buffered (0.42/0.84) to yb.
- **out and ck.** From yb, two inverter chains: `out` (0.42/0.84 then 1/2 µm, 21 fF of route and
  psdiv's mux) and the comparators' clock `ck`. The `vreg` pin is kept for the architecture's port
  list and carries no current; everything in the tap is on vdd.
- **Quadrant: differential, behind a preamp (round 4, R28).** Each of the four divider outputs
  reaches a 43 fF MIM (4.5 × 4.5 µm) into a node held at vb = 0.55·vdd by 200 kΩ of res_high_po
  (τ = 8.6 ns, 18 MHz corner, 3.3° at 320 MHz), so `ip` and `in_` (and `qp` and `qn`) see the same
  load and the divider's common mode (vreg − 0.2…0.4 V, 0.4 to 1.0 V over the window) and its 2f
  ripple cancel. Each pair drives an always-on preamp: an NMOS pair 2/0.3 µm (σ of offset near 5 mV
  against about 65 mV of least differential amplitude after the coupling), res_high_po loads of about
  44 kΩ and a 49 kΩ tail: 2.7 µA a side at tt, gm 53 µS, a gain of about 2.3, outputs near 1.68 V.
  The StrongARM comparators (input pair now 1/0.15, its offset divided by the preamp's gain) take the
  preamp outputs, crossed because the preamp inverts. NAND latches hold each decision; q0 = ¬I,
  q1 = ¬Q. The signs of I and Q are a Gray code of the quadrant (I Q = 11, 01, 00, 10 as the phase
  advances), so one bit changes per boundary.
- **Why the preamp.** Sampling differentially alone left the two tap starts 1.07° apart on seed 2
  (the round-3 latch pair, 2/0.3), and 0.32° with a latch pair of 1/0.15: the latch's kick still
  reached the divider through the coupling capacitors. With the comparators held off the two starts agree to 0.002°, so the kick
  is the whole of it; behind the preamp they are 0.07° apart (Figures). See `docs/failures.md`.
- **Slip detector.** The logic records the quadrants at its own clock; `out` is that clock
  (S3). A full turn of q1 q0 (four changes, bits alternating) is a slip (R10); the bench's
  quadrant_turns applies the same rule.

## Ports and files

Ports, in order: `in ip in_ qp qn pd vreg vdd vss out q0 q1` (`in` is the ring's op; `ip in_` and
`qp qn` are the divider's I and Q pairs; `pd` the sequencer's power-down, 1 in standby). Schematic `xschem/tap.sch`, symbol `xschem/tap.sym`,
benches `benches/tap.sp` (quadrant and power) and `benches/tap_ring.sp` (divide-by-two on the ring), known-answer tests of their figures `tests/test_tap_bench.py`
(cases in `tests/cases/tap_bench.json`).

## Power-down (round 5)

In standby the tap drew 168 µA at tt (docs/failures.md, standby item 1): the self-biased input
inverter at its trip point, the second inverter and the TSPC on a mid-level clock, the vb divider
(9 µA) and the preamps (11 µA). `pd` now cuts each (docs/design/standby.md):

- **Input.** MSX (nfet 1.26/0.15, 3× the input NMOS, about 0.35 kΩ on) in series with MA1n's
  source, and MPX (pfet 0.42/0.15) from x1 to vdd, both on `pdb`: in standby x1 goes high, RF
  takes xi to vdd with it, and no current flows in the inverter or in RF; cl is low. The ring's
  dummy copies both (MDS in series with its input NMOS, gate on vreg; MDX off on dx1). Seen from
  op at tt, vreg 1.0 V, 800 MHz (a sine 0..vreg, the fundamental of the source current, gear 2 ps;
  scratch `/work/runs/standby/adm`): the tap's input 3.391 → 3.344 fF, 6.21 → 6.17 µS; the dummy
  3.160 → 3.143 fF, 3.29 → 3.06 µS; the gap between them 0.231 → 0.201 fF (this method reads
  about 1 fF under the round-4 note's; only the differences are compared).
- **Divide-by-two.** With cl low the TSPC would leave t floating; MPT (pfet 0.42/0.15 on `pdb`)
  holds t high, so n1 is low, n2 high, yb low, `out` low and `ck` low: the comparators sit in
  reset, their tails off.
- **Quadrant.** MPB (pfet 4/0.15, about 0.7 kΩ on, vb 2.5 mV lower) opens the vb divider's top:
  vb goes to vss through RB2 and the preamps' pairs are off. MRi and MRq (nfet 0.42/0.15 on `pd`)
  pull qmi and qmq low: with both set inputs held high by the reset, the operating point left
  each NAND latch at its balance point (both outputs at 0.83 V and q0, q1 drawing 9 µA each; the
  deck's transient settled it), so the latches are set, q0 = q1 = 0.

**Standby.** 0.003 µA from vdd at tt (docs/design/standby.md, split), against 168 µA.

**The tap bench after the change** (`signoff sim signoff/foyl.toml tap --corner C -j 1`, folders
`/work/runs/standby/tap_C`, on ad1e13c's circuit; before: CI run Q, 73a695f):

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| quadrant_steady | 1 / 1 | 1 / **0** | 1 / 1 |
| quadrant_turns | 1 / 1 | 1 / 1 | 1 / 1 |
| tap_ratio | 2 / 2 | 2 / 2 | 2 / 2 |
| tap_duty_pct_v08 / tap_duty_pct / _v12 | 51.30 / 52.51 / 52.51 → 51.29 / 52.52 / 52.54 | 51.95 / 53.84 / 53.84 → 51.95 / 53.85 / 53.87 | 50.84 / 51.65 / 51.65 → 50.86 / 51.70 / 51.70 |
| tap_power_mw | 0.1941 / 0.1947 | 0.1769 / 0.1785 | 0.2182 / 0.2185 |
| CPU (s) | 368.8 / 357.2 | 338.9 / 323.8 | 392.0 / 371.8 |

**quadrant_steady at ss was lost** on this bench (ideal sines, judged from 20 ns; docs/failures.md,
standby item 3; met again on the bench as the part drives it, judged over 40..100 ns: Status). In the locked case at vreg 1.0 V the bench samples Q on its zero crossing at ss:
at `ck`'s rising edge Q's preamp output reads −6 mV before and −1.5 mV after the change, and
crosses zero some 30 ps later (copies of the ss deck with the locked taps alone, the old tap and
the new, 80 and 160 ns; scratch `/work/runs/standby/tapdbg*`). The new input and t devices make
`ck` 20 ps later, so that decision now lands on the other side: q1 starts as before, flips once
at 70 ns as the preamp's coupling settles, and then holds (to 160 ns). The row is a window of
the locked code's steadiness; the case sat within a few mV of Q's boundary before the change too.

## The bench (round 4: one run a corner, 80 ns; drive and loads of the part since R43)

tap_ratio from six taps each driven by the transistor ring (cell `ring` on an ideal vreg, 12 fF on op
and on) at vreg = 0.8, 1.0, 1.2 V in bands 0 and 7, the worst of the six; the ring is kicked on its
inner nodes p1 and n1 so op starts from its own mid level, and op's and out's edges are counted after
15 ns. Since R43 op and on carry the divider's injection inverters (in `ilfd_out`, below) beside the
tap and the route, so these rings run 3.2–5.0 % slower than before (table below), and each tap's samplers sit on the
copy's outputs (one level, its pairs' gates held) and its out on psdiv's mux input.

The quadrant cases and the power (R43): each tap's `in` is the ring's op from its own copy of the ring
opened before its last stage (`ring_open`, from `benches/ilfd.py`, as the divider bench makes its
own; since the split below, `ring_drive`), its last stage driven at p2 /
n2 by the ideal sine clock 0..vreg (400 MHz at 0.8 V, 800 MHz at 1.0 and 1.2 V; the sine stays the
source ahead of the stage), in band 7 at 0.8 V (the band that reaches 400 MHz there at ss), band 5 at
1.0 V (the band picked for 800 MHz at tt, vreg 1.00 V) and band 2 at 1.2 V (ff's for 800 MHz, vreg
1.08 V). op and on carry their whole load: the ring's next stage and couplers, the dummy on on, the
tap on op, the divider's injection inverters and 12 fF of route each. The divider's outputs come from
`ilfd_out`, a copy of its two output stages as `xschem/ilfd.sch` draws them less the cross-coupled
pairs: injection inverters, MIM, tail (the bias unit and the trim's code-8 unit), input pair and
res_high_po loads, fed 10 µA; its input pairs take the ideal sines (16 mV a gate, about 75 mV peak
to peak a side at the outputs: gain 2.37 / 2.35 / 2.27 at tt / ss / ff, vreg 1.0 V, scratch), about
a gate common mode of vreg − 0.3 V with the assumed 50 mV 2f ripple; the outputs' own common mode
(vreg − 0.13 V at 1.0 V, tt) carries the 2f that the ring's drive puts on the tail, and 8 fF of
route each. A locked (half the clock) and a slipping pair at each vreg, each with its own driver and
copy. out carries psdiv's mux input (`mux_in`: its NAND of tap and sel_tap, sel_tap high, into the
output NAND's gates) beside its 21 fF of route. The slip is 40 MHz (one turn in 25 ns, 36° a sample
at 0.8 V and 18° at 1.0 and 1.2 V, so no sample can skip a quadrant), so six steps fit in 20–80 ns;
steadiness, duty and power are read over 20–80 ns; the drivers and copies have supplies of their own,
so tap_power is still the tap's alone.

CPU time of one run (ngspice's own `Total analysis time`, `signoff sim signoff/foyl.toml tap
--corner C -j 1`): tt 731 s before (the round-3 bench and tap of bb72d23, `build/work/tapB/so_old_tt`) and 228 s
after with the round-4 bench on the differential tap without preamps; with the preamps, tt 246 s,
ss 230 s, ff 271 s: 12.4 CPU-minutes for the three, against 30.7 in run G (CI on 348ae3f).

## Figures (round 4)

Runs `signoff sim signoff/foyl.toml tap --corner <c> -j 1 --out build/work/tapB/so_<c>`, c = tt, ss, ff,
on f9b996c (the netlists the runs used match that commit's export device for device).

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) |
|---|---|---|---|
| quadrant_steady (all three vreg) | 1 | 1 | 1 |
| quadrant_turns (all three vreg) | 1 | 1 | 1 |
| tap_ratio (worst of six ring points; 1.99–2.01) | 2 | 2 | 2 |
| ring at 0.8 V, band 0 / band 7 (MHz), ratio | 143.6 / 530.3, 2 / 2 | 105.2 / 410.4, 2 / 2 | 201.3 / 714.5, 2 / 2 |
| ring at 1.0 V, band 0 / band 7 (MHz), ratio | 299.7 / 1070.9, 2 / 2 | 216.5 / 809.0, 2 / 2 | 405.6 / 1411.3, 2 / 2 |
| ring at 1.2 V, band 0 / band 7 (MHz), ratio | 458.3 / 1601.9, 2 / 2 | 329.5 / 1199.9, 2 / 2 | 611.3 / 2099.2, 2 / 2 |
| slip_turn_ns (vreg 0.8 V; 25 expected, steps on the 5 ns samples) | 24.5 | 24.5 | 24.5 |
| tap_duty_pct_v08 / tap_duty_pct / tap_duty_pct_v12 | 51.2 / 52.4 / 52.4 | 52.0 / 54.0 / 53.7 | 50.8 / 51.6 / 51.6 |
| tap_power_mw (vreg 1.0 V, 800 MHz, locked; ≤ 0.3) | 0.194 | 0.177 | 0.218 |
| CPU time of the run (s) | 245.7 | 229.8 | 270.5 |

The ring frequencies are the bench's tap_fin_mhz_<k>, op's mean period after 15 ns. Duty is out's
high share of 20–80 ns in the locked cases (out drives the logic, which uses its rising edges).

Since the R37 cost cut the step is capped at 9.5 ps, 50 a cycle of the 2099 MHz point at ff (10 ps
was 47.6): the same rows and ratios, the frequencies within 0.021 %, the duty figures within
0.31 % (tt 51.3 / 52.5 / 52.5, ss 52.0 / 53.8 / 53.8, ff 50.8 / 51.7 / 51.7), CPU 233 / 237 / 283 s
(docs/design/cost.md).

**Both tap starts, on the iq bench.** `python3 benches/iq.py --corner tt --rate 400 --seed N --jobs 1`
(which runs both starts; the divider of bb72d23, today's, with the tap and the ring's dummy as
committed in f9b996c; the ring's added devices shift the kit's mismatch draws of every block after it, so a seed's
sample is not the one of the earlier iq notes):

| seed | code | quad_mean_deg start 0 / start 1 | apart | quad_err_deg start 0 / start 1 | phases_seen |
|---|---|---|---|---|---|
| 2 | 9 (band 5) | −0.951 / −0.882° | 0.068° | 0.964 / 0.889° | 2 |
| 3 | 9 (band 5) | 0.101 / 0.147° | 0.046° | 0.122 / 0.174° | 2 |
| 11 | 9 (band 5) | −3.142 / −3.084° | 0.058° | 3.166 / 3.104° | 2 |
| 7 | 9 (band 5) | 1.173 / 1.234° | 0.061° | 1.247 / 1.310° | 2 |
| 2, ss 400 (`--corner ss`) | 11 | −1.972 / −1.883° | 0.089° | 2.003 / 1.909° | 2 |
| 2, ff 400 (`--corner ff`) | 8 | 1.036 / 1.000° | 0.035° | 1.200 / 1.164° | 2 |

Work folders `build/work/tapB/iq4_s{2,3,11,7}`, `iq4_ss_s2` and `iq4_ff_s2` (5.7–6.0 CPU-minutes a seed with both starts at tt, 8.4 at ss, 9.4 at ff). The quadrature
itself is not this note's figure (seed 11 reads 3.17°, the divider under this sample's mismatch).
The dummy's copy on vreg draws 5.7 µA from vreg (tt, vreg 1.0 V, 800 MHz; scratch `run3.py`).

Before (round-3 tap, single-ended): 1.7–1.8° apart on seeds 2, 3 and 11 (docs/design/iq.md). Steps on
seed 2 (code 9, band 5, vctrl 0.9931 V, scratch `build/work/tapB/exp/exp.py`, the bench's
`both_phases` on an edited netlist, except the first): differential with the round-3 latch pair
(2/0.3), the bench itself (`build/work/tapB/iq_s2`), −0.314 / −1.381° (1.07° apart); latch pair 1/0.15 −0.533 / −0.854° (0.32°); comparators held off −0.696 / −0.698°
(0.002°); with the preamps −0.945 / −0.878° (0.067°).

## The drive and loads of the part (R43)

Before: CI run Q (73a695f; the tap, ring and bench as on this branch's base 374be1a). After:
`signoff sim signoff/foyl.toml tap --corner C -j 1 --out /work/runs/ringdrive/tap_C_a` on b7741a1
(the bench above), C = tt, ss, ff, on a machine shared with other runs (run Q's CPU was under CI's
own load).

| row / figure | tt | ss | ff |
|---|---|---|---|
| quadrant_steady (all three vreg; at least 1) | 1 → 1 | 1 → 1 | 1 → 0 |
| quadrant_turns (all three vreg; at least 1) | 1 → 1 | 1 → 1 | 1 → 1 |
| tap_ratio (worst of six ring points; 1.99–2.01) | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_power_mw (vreg 1.0 V, 800 MHz, locked; at most 0.3) | 0.194 → 0.197 | 0.177 → 0.178 | 0.218 → 0.221 |
| ring at 0.8 V band 0, MHz (tap_fin_mhz_0) | 143.6 → 138.1 | 105.2 → 101.2 | 201.3 → 193.4 |
| ring at 0.8 V band 7, MHz (tap_fin_mhz_1) | 530.3 → 512.9 | 410.4 → 397.2 | 714.6 → 690.5 |
| ring at 1.0 V band 0, MHz (tap_fin_mhz_2) | 299.7 → 286.8 | 216.5 → 207.7 | 405.6 → 387.3 |
| ring at 1.0 V band 7, MHz (tap_fin_mhz_3) | 1071.1 → 1033.7 | 809.1 → 781.5 | 1411.2 → 1360.8 |
| ring at 1.2 V band 0, MHz (tap_fin_mhz_4) | 458.2 → 436.5 | 329.5 → 314.8 | 611.3 → 580.9 |
| ring at 1.2 V band 7, MHz (tap_fin_mhz_5) | 1602.0 → 1543.2 | 1200.1 → 1156.9 | 2099.7 → 2021.0 |
| slip_turn_ns (0.8 V) | 24.46 → 24.40 | 24.46 → 24.95 | 24.46 → 24.42 |
| tap_duty_pct_v08 | 51.30 → 51.30 | 51.95 → 52.06 | 50.84 → 50.88 |
| tap_duty_pct (1.0 V) | 52.51 → 52.54 | 53.84 → 53.93 | 51.65 → 51.64 |
| tap_duty_pct_v12 | 52.51 → 52.54 | 53.84 → 53.88 | 51.65 → 51.65 |
| quadrant_locked_gray_v08 | 2 → 2 | 2 → 2 | 2 → 2 |
| CPU s (the run's cpu_seconds.txt) | 368.8 → 650.7 | 338.9 → 601.5 | 392.0 → 692.6 |

At ff the locked pair at 1.0 V changes its Q bit once, at 22.2 ns, and then holds: a settle past the
row's 20 ns, not a wandering decision; I at out's edges drifts from −9.4 to −27.4 mV over 2–72 ns
(the locked cases alone, scratch copy of the ff run's deck; docs/failures.md, tap bench items on
R43). tap_quadrant_steady at ff is a listed miss on signoff/pending (`foyl:spec:tap_quadrant_steady`).
The bench's CPU rises 1.77× (1944.9 CPU-s for the three against 1099.7 in run Q): pending
`block-bench-cost`. Not run: the ring bench with the divider copy's injection load (the ring
bench already holds the real divider), and the quadrant cases at the opposite temperatures.

**The bench as merged** (the drive and loads of the part, the power-down, the divider copies on the
real bias, 100 ns judged over 40..100 ns; `signoff sim signoff/foyl.toml tap --corner C -j 1` on
the merge, before CI run R): quadrant_steady and quadrant_turns 1 at tt, ss and ff; tap_ratio 2;
tap_power 0.1969 / 0.1786 / 0.2207 mW; tap_duty_pct 52.52 / 53.91 / 51.62 %; slip_turn_ns 24.99 /
24.98 / 24.46; CPU 1032.1 / 934.8 / 1149.1 s (368.8 / 338.9 / 392.0 in CI run Q). From 20 ns the
merged bench had read quadrant_steady and quadrant_turns 0 at ss: the copies' AC-coupled tails and
the tap's input were still settling (docs/failures.md, tap bench items on R43).

## The bench's cost: two decks (since CI run R)

In CI run R the bench cost 45.9 CPU-minutes, one run a corner of 12 circuits over 100 ns, and its
runs were CI's last. Now two benches, side by side under `make test`, with the same rows:

- **tap** (`benches/tap.sp`): the quadrant cases and the power. One driver, one divider copy, one
  bias and one tap a vreg, where each case had its own: the locked case judged over 40..100 ns as
  before, then from 100 ns the pair's gates run on at fd + 40 MHz, the phase continuous, and the
  slipping case is judged over 100..160 ns (its window keeps its 60 ns). The clock, band and bias
  are the same in both cases, and the switch moves neither the copy's tails nor the tap's
  couplings, so the slipping case starts settled. The drivers are `ring_drive`
  (`build/netlist/ring_drive.spice`, `benches/ilfd.py --ring-drive`): ring_open less its second
  stage, which only follows once the ring is opened (32 of its 108 MOS); the first stage's gates,
  the couplers and the dummy still load op and on.
- **tap_ring** (`benches/tap_ring.sp`): the six ring points (tap_ratio, tap_ratio_k,
  tap_fin_mhz_k) as they were, 100 ns at 9.5 ps at most. On the 100 ns run at tt each point's
  frequency over 15..80 ns and over 35..100 ns is within 0.016 % of 15..100 ns, so the rings
  are settled from 15 ns; the window still ends at 100 ns, since band 0 at 0.8 V gives out only
  4 rising edges in 15..100 ns at ss (101 MHz) and tap_ratio needs 3.
- The divider copy (`ilfd_out`), its bias (`ibias`) and psdiv's mux input (`mux_in`) moved to
  `benches/drivers.spice`, which both decks include.

Runs: before, `signoff sim signoff/foyl.toml tap --corner C -j 1 --out /work/runs/taplean/before_C`
on df724a7; after, `signoff sim signoff/foyl.toml tap --corner C -j 1` and `... tap_ring --corner
C -j 1` on 5c60599 (its decks; this note came after), C = tt, ss, ff, on a machine shared with other runs (load about 8 on 8
cores). CPU is the run's cpu_seconds.txt; wall is /usr/bin/time's elapsed.

| figure | tt before → after | ss before → after | ff before → after |
|---|---|---|---|
| quadrant_steady | 1 → 1 | 1 → 1 | 1 → 1 |
| quadrant_turns | 1 → 1 | 1 → 1 | 1 → 1 |
| tap_ratio | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_ratio_0 | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_ratio_1 | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_ratio_2 | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_ratio_3 | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_ratio_4 | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_ratio_5 | 2 → 2 | 2 → 2 | 2 → 2 |
| tap_fin_mhz_0 | 138.058 → 138.058 | 101.256 → 101.256 | 193.404 → 193.404 |
| tap_fin_mhz_1 | 512.943 → 512.943 | 397.174 → 397.174 | 690.563 → 690.563 |
| tap_fin_mhz_2 | 286.821 → 286.821 | 207.692 → 207.692 | 387.308 → 387.308 |
| tap_fin_mhz_3 | 1033.88 → 1033.88 | 781.508 → 781.508 | 1360.91 → 1360.91 |
| tap_fin_mhz_4 | 436.525 → 436.525 | 314.833 → 314.833 | 580.963 → 580.963 |
| tap_fin_mhz_5 | 1543.62 → 1543.62 | 1157.13 → 1157.26 | 2021.34 → 2021.34 |
| tap_power_mw | 0.196871 → 0.196865 | 0.178582 → 0.178618 | 0.220684 → 0.220677 |
| slip_turn_ns | 24.985 → 24.4382 | 24.9802 → 24.4213 | 24.4551 → 24.9992 |
| tap_duty_pct_v08 | 51.3297 → 51.2747 | 52.0422 → 52.0032 | 50.7914 → 50.7997 |
| tap_duty_pct | 52.5172 → 52.4624 | 53.911 → 53.8084 | 51.6147 → 51.5598 |
| tap_duty_pct_v12 | 52.4855 → 52.5099 | 53.9263 → 53.8242 | 51.6147 → 51.639 |
| quadrant_locked_gray_v08 | 2 → 2 | 2 → 2 | 2 → 2 |

| corner | CPU s before (tap) | CPU s after: tap + tap_ring = sum | after / before | wall s before | wall s after: tap / tap_ring (longest / before) |
|---|---|---|---|---|---|
| tt | 1059.2 | 134.4 + 346.1 = 480.5 | 0.45 | 1073 | 136 / 349 (0.33) |
| ss | 953.6 | 114.5 + 292.4 = 406.9 | 0.43 | 978 | 117 / 295 (0.30) |
| ff | 1212.2 | 122.0 + 394.7 = 516.7 | 0.43 | 1283 | 124 / 398 (0.31) |
| all three | 3225.0 (53.7 min) | 1404.2 (23.4 min) | 0.44 | | |

Every row holds at tt, ss and ff, and every 0/1 figure, tap_ratio_k and quadrant_locked_gray_v08
is the same. tap_fin_mhz_k is identical but at ss 1.2 V band 7 (1157.13 → 1157.26 MHz, 0.011 %:
the deck's time points, no longer shared with the quadrant cases). tap_power_mw moves by 0.02 %
at most. The duty figures (no row reads them) move by 0.10 points at most, nearly all from the
dropped second stage (at tt, on a scratch copy of the two-case deck: 52.5172 one deck, 52.5099
two cases on one tap, 52.4624 with ring_drive; power 0.196871, 0.196892, 0.196865): p1 now
carries only the couplers and its route, so op's Miller load from the first stage changes a
little. slip_turn_ns steps between about 24.44 and 24.99 with where the window falls on the
0.8 V case's 5 ns samples: nine steps over 55 ns read 55/9 × 4 = 24.44, eight over 50 ns 25.0
(before: 24.99 at tt and ss, 24.46 at ff).

## Status

With the part's drive and loads (R43), the power-down and the real bias, judged over 40..100 ns,
every row is met at tt, ss and ff (the merged bench, above). Judged from 20 ns, the drive alone
missed tap_quadrant_steady at ff and the merge missed it and tap_quadrant_turns at ss.
Before R43, on the ideal clock and sines, every row was met at tt, ss and ff (round-4 table).
Both tap starts within 0.2° of each
other on every seed run (four at tt 400, one each at ss and ff 400). Not run: the tap bench at ss or ff at the
opposite temperature, the tap bench's ring points with the whole divider as load (they carry its injection inverters), the tap's own mismatch
beyond the iq seeds, the iq bench with the re-cut divider, and the layout.

## Earlier rounds

Round 3 (single-ended samplers against a reference RC, the 1/0.15 dummy in the ring; runs
`cd /work/main && signoff sim signoff/foyl.toml tap --corner <c> --out build/work/tap3/so_<c>`, 260 ns,
12–14 minutes a run): quadrant_steady 1, quadrant_turns 1 and tap_ratio 2 at tt, ss and ff,
tap_power_mw 0.179 / 0.164 / 0.198; the two tap starts 1.7–1.8° apart on the iq bench.

Round 2 (`build/work/tap2/so_tap_<c>`, the TSPC on vreg and its cross-coupled shifter, an ideal 800 MHz
clock with 100 ps edges): tap_ratio 3 (tt), 4 (ss), 2 (ff) at vreg = 0.8 V; quadrant_steady and
quadrant_turns 0 at tt; tap_power_mw 0.298 / 0.283 / 0.317. Driven by the ring, that TSPC divides by 3
at tt in band 7 at 0.8 V and 1.0 V and gives no output at 1.2 V. See `docs/failures.md`.
