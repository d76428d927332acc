# pfd: tristate phase-frequency detector with late and miss

Ports: `ref fb en up upb dn dnb late miss vdd vss` (xschem/pfd.sch, symbol xschem/pfd.sym).
All inputs and outputs are CMOS at vdd. 182 transistors of `nfet_01v8`/`pfet_01v8`, with the
wire loads of the developers' guide on every inner net (1 fF a gate input + 2 fF of route).

## Topology

- **Two static flip-flops with D = 1** (one on `ref` for up, one on `fb` for dn). Master:
  `M = NOT(R + CLK·Mb)` (an AOI21 with its inverter): M is set while CLK is low, held while CLK
  is high, and cleared by R, which dominates. Slave: `X = NOT(CLK·M + Q)`, `Q = NOR(R, X)`: Q
  rises on the CLK edge when M = 1 and holds until R. Static, so a dn held for microseconds
  (a lost reference) does not leak away at 125 °C, as a TSPC node would.
- **Reset**: `rst = NAND(NAND(qu, qd), en)`, so rst = AND(up, dn) OR NOT en. The loop (flip-flop,
  two NANDs, the slave NOR) is the reset delay; the flip-flop outputs are buffered so the loop
  stays lightly loaded. en = 0 holds both flip-flops reset: up = dn = 0.
- **miss** (R8; S1): a latch open while fb = 0 samples qd (taken two inverters down
  the late line for hold margin); its slave sets `miss` on the fb rise if that sample is 1, i.e.
  an fb edge arriving while dn is still set by the previous fb edge. `miss` is cleared by the
  buffered qu (the next ref edge) or en = 0. The outputs are `up = qu·NOT miss` and
  `dn = qd·NOT miss` (NAND + buffers), so the pump turns off one gate after `miss`. The
  flip-flops are not touched: the next ref edge sets qu, resets both, and clears `miss`.
  In lock with jitter (ref, fb, fb, ref with fb 10 ps after then 10 ps before ref) qd was
  already reset by the first ref edge, so the sample is 0 and `miss` does not fire.
- **late** (R9): `set = qu·qu(t − τ) + qd·qd(t − τ)` with τ a six-inverter line (two of
  L = 0.15, four of L = 0.35 since R21, 0.45 before), about 1 ns at tt with its gates (the limited
  pulse measures 0.98 ns); a short pulse is swallowed by the line. A
  set-dominant latch holds `late`; it is cleared by a pulse from 2 to 5 inverter delays after each
  ref rise (after reference-domain logic has sampled it), or by en = 0. So `late` rises on an up
  or dn pulse wider than the line and stays high until just after the next ref edge.
- **Pulse limit** (R21): the output NANDs take a third input, the line's own `NOT(qu·qu(t − τ))`
  and `NOT(qd·qd(t − τ))`, so `up = qu·NOT miss·NOT qu(t − τ)` and likewise `dn`: no pump pulse
  outlasts the late line (0.98 ns at tt, from the fb 1.5 ns early/late cases). When the
  reference stops, the first fb edge with no ref sets dn as before, but the pump now stops after
  τ instead of a whole reference period, so `vctrl` sees Icp·R·(1 − e^(−τ/(R·C2))) for about a
  nanosecond instead of the full Icp·R (163 mV at tt before) for 25 ns; `miss` still holds the pump
  off at the next fb edge until ref returns. The cost: the detector's gain saturates at ±τ.
  Pulses in lock (tens of ps) and the reset pulse pass unchanged; the 1 ns phase step of the loop
  bench (1 ns + the reset pulse) is trimmed slightly at tt and more at ff, where the line is
  shortest; acquisition from a frequency error runs on pulses of τ, an average current of
  Icp·τ/T (about 5 % of Icp). The loop model carries the limit as the clip of the net charge,
  Icp·clip(e, ±(τ − reset)), measured in the loop bench's own run (docs/design/model.md, "The
  detector's pulse limit"). The behavioural view does not carry it yet: with it the 3 µs
  behavioural loop did not lock (docs/failures.md, behavioural views, item 7). Stacked NMOS of the 3-input
  NANDs 1.26 µm (was 0.84 in the 2-input NAND), so their fall is no slower.
- **Outputs**: up/dn through three inverters, upb/dnb through one inverter, an always-on pass
  gate and one inverter, so the complements cross within ~45 ps of each other (upb is
  measured 46 ps shorter than up at tt, `build/work/pfd/dbg.sp`). Last stages 1.0/2.0 µm for the
  pump's switch gates and 20 µm of route.

## Sizes and why

| devices | size (W/L µm) | reason |
|---|---|---|
| inverters | 0.42/0.15 N, 0.84/0.15 P | minimum, PMOS twice for equal edges |
| NAND2 | 0.84 N stacked, 0.84 P | stacked NMOS twice as wide |
| NOR2 | 0.42 N, 1.68 P stacked | stacked PMOS four times |
| AOI21 | 0.84 N stack, 0.42 N, 1.68 P | as NAND/NOR (the master's reset input: below) |
| master clear (the AOI21's reset input) | 1.26/0.15 N | the master clears while the reset lasts: at ss −40 °C 1.71 V mbu rises 106 ps before rst falls (178 ps after it at 0.42 µm, when the master set again) |
| master inverter (mbu, mbd) | 0.84 N, 1.68 P | twice the minimum, for the same race |
| slave NOR | 0.84 N, 2.5 P | short reset: its fall ends the reset pulse |
| reset NANDs | 1.68/0.15 N and P | drive the four reset inputs quickly |
| late line | 4 × 0.42/0.35 N, 0.84/0.35 P after two minimum inverters | the pulse limit and `late`: 0.98 ns at tt, 1.29 at ss, 0.75 at ff on the pulse (1.07 ns at L = 0.5 and ~1 ns at 0.45 in the first cut; 0.35 keeps the lost-reference peak under 50 mV at ss) |
| output inverters | 1.0 N, 2.0 P | the pump's steering switches + 5 fF of route |

## Figures

Bench `benches/pfd.sp`: nine detectors, one a case (A: ref and fb together; B: fb 50 ps late and
early; C: fb 1.5 ns early and late; D: ref, fb, fb, ref at ±10 ps; E: the reference lost after
75 ns, with the pump at code 01 = 20 µA and, in a second copy, at code 11 = 30 µA, and the
filter; F: fb 200 and 100 ps early and 100 and 200 ps late at the edges of 50, 75, 100 and
125 ns, each cycle's pulses over well inside it), `tran 10p 175n 0 25p` (a 25 ps cap since the
R37 cost cut; the 10 ps figures in the section below). In A, B, C and F the deck counts the
rising crossings of qu and qd in a window from 5 ns before each reference edge of 50 to 150 ns
to 20 ns after it, and prints the fewest and the most (rows pfd_sets_min and pfd_sets_max:
exactly one set an edge); in F it integrates up − dn over each edge's window (pfd_net_*_ps) and
prints whether its sign follows fb − ref (rows pfd_sign_fb_early and pfd_sign_fb_late). Case F
costs 1.23 times the eight-detector deck: 489.3 against 396.6 CPU-s at tt, side by side on the
same cells. Each detector is driven and loaded as in the part (R43):

- **ref and fb**: the ideal edges (the cases' offsets) go through kit inverter pairs, each
  detector its own. fb's is psdiv's output pair (0.42/0.84 into 1.26/2.52 µm, xschem/psdiv.sch)
  into 21 fF of route; ref's the same pair 1.43 times as wide (0.6/1.2 into 1.8/3.6, a clock-tree
  buffer's strength) into 42 fF. ref's route is twice fb's, but the detector's ref pin has 6.3 µm
  of gate against fb's 10.1 (the miss latch), so the width that brings the two together was
  found by trial on a scratch deck of the two pairs and one detector (docs/failures.md, pfd,
  cp, lpf item 16): at 1.43 ref and fb reach the pins together at every corner, and the cases'
  offsets stand there as written. The deck prints the skew at the pins (case A, fb − ref, second edge):
  −3.18 / +1.16 / −0.31 ps rising and −3.75 / −2.45 / −5.67 ps falling at tt / ss / ff (the
  detector acts on rising edges). The pairs take 120 ps (ff) to 190 ps (ss) from the ideal edge.
  Svt PMOS on both, as psdiv's: an hvt PMOS on ref alone would track differently over corners.
- **en**: the logic's output, a sky130_fd_sc_hd__inv_1's devices (0.65 N, 1.0 hvt P) on kit
  devices, into 100 µm of route (20 fF). The library's own netlists carry no junction areas, so
  every stage is written out on the kit's devices with the areas its symbols compute.
- **up, upb, dn, dnb**: the real pump in case E; in A to D the pump's four steering switches
  (4/0.15 PMOS on up and upb, 2/0.15 NMOS on dn and dnb, channels at the rail their current
  source sits near) as the gates they are; 5 fF of route (20 µm) each.
- **late, miss**: the logic's synchroniser input (a sky130_fd_sc_hd__dfrtp_1's D devices, 0.42 N
  and 0.42 hvt P) and 100 µm of route (20 fF).
- **bias**: each pump on its own `bias` cell, as in the part; pd, preset and the pump code from
  the logic's inverters; the bias's other outputs into the devices they feed (the regulator's
  2/1 diode, the divider's 8/1, the converters' two 4/1) with the top's route estimates. The bias
  starts in the transient's operating point (its start-up leg holds `st` high until the core
  conducts, so the off state is no DC solution), so the run spends no time on start-up; the cp
  bench's currents show it there at 10.46 µA (tt).
- **vctrl**: the filter, the regulator's input device (lvt 4/1, its whole gate) and 10 fF.

Before (ideal PULSE sources on ref, fb and en, an ideal 10 µA into `ib` and an ideal 1.0 V `vmid`,
5 fF on up/upb/dn/dnb, late and miss open): CI run Q (73a695f). After: `signoff sim
signoff/foyl.toml pfd --corner C -j 1` on the tree of 9da1015, one corner at a time on this
machine:

| figure | tt before | tt after | ss before | ss after | ff before | ff after | want |
|---|---|---|---|---|---|---|---|
| pfd_reset_ps | 295.6 | 283.0 | 377.2 | 368.9 | 233.2 | 225.4 | ≥ 150 |
| late_fb_early (fb 1.5 ns early) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| late_fb_late (fb 1.5 ns late) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| late_in_lock (±50 ps) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| miss_in_lock (ref, fb, fb, ref, ±10 ps) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| miss_on_lost_ref | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lost_ref_step_mv (20 µA) | 0.410 | 0.418 | 0.445 | 0.429 | 0.364 | 0.383 | ≤ 15 |
| lost_ref_step_c3_mv (30 µA) | 0.616 | 0.632 | 0.685 | 0.664 | 0.542 | 0.571 | ≤ 15 |
| lost_ref_peak_mv (worst of 20 and 30 µA) | 38.31 | 38.18 | 44.21 | 42.14 | 33.05 | 33.28 | ≤ 50 |
| pfd_pulse_max_ps (longest pulse the pump sees) | 983.4 | 981.0 | 1293.1 | 1294.4 | 754.3 | 750.5 | figure |
| CPU seconds (cpu_seconds.txt) | 267.8 | 280.0 | 253.6 | 244.8 | 302.6 | 287.3 | |

Every row is met at tt, ss and ff after as before. The reset pulse is 8–13 ps shorter: up now
rises 33 ps after dn at tt (20 ps in CI run Q) while the reset ends both together; the two pins
cross mid-rail within 3 ps, so it is likely the two edges' slopes (a wider driver into a larger
route on ref), not traced further. The row keeps 75 ps of margin at ff. The lost-reference
figures follow the pump's current, now the bias's (code 01 +5.1 / −1.1 / +5.5 % at tt / ss / ff,
docs/design/cp.md), against the regulator's gate now on `vctrl` (about 35 fF, some 6 % of C2's
0.58 pF): the peak −0.3 / −4.7 / +0.7 %. The CPU rows are not one machine's: CI run Q shared the
cores with CI's other runs. Run Q's decks rerun here with `ngspice -b` beside the after runs
(the machine at a load of about 6) took 211.2 / 218.8 / 229.0 s, so the drivers and loads cost
1.23 times as much over the three corners (18 transistors a detector, two biases with their
loads, the pumps' logic inputs; docs/design/cost.md, Open).

Before the drivers (CI run Q), the peak was at code 11 everywhere (code 01: about 2/3 of
it). Before the pulse limit the same bench at tt gave a 163 mV peak and a 10.7 mV step (C2
18 × 18 µm); with the limit at the line's first length (L = 0.45) 42.0 / 54.0 / 39.4 mV at
tt / ss / ff (failure 13). The reset pulse is 14–20 ps longer than before (the 3-input output
NANDs); the step is now the charge of one limited pulse, Icp·τ/(C1 + C2), so R8 holds at every
pump code and the pump-code table need avoid none for it.

Against the divider: about 50 mV moves the ring about 12 % at its ~2.5 /V, the divider's least
lock range; the worst peak, 44 mV at ss and 30 µA, lasts about a nanosecond before the filter
shares it out, and the regulator (crossover 30 MHz at ss) passes part of it to `vreg`.

Whole loop on transistors with the first pulse limit (L = 0.45), the new regulator, follower and
17 × 17 µm C2: `make loop CORNER=tt RATE=400` on a copy of HEAD with these files
(`build/work/loopfix/wt`): locked = 1, band 5, trim 9, pump code 0, power 5.65 mW, quadrature
0.70°, fb within 11.6 ps of ref in the last ten cycles, first-cycle phase error −898 ps for the
1 ns step (the limit trims it), step_err_pct 24.4 against the loop bench's model without the limit.
The same run with the final line (L = 0.35): locked = 1, power 5.65 mW, quadrature 0.69°, fb
within 11.1 ps of ref in the last ten cycles, first-cycle phase error −707 ps, step_err_pct 41.5:
the loop locks, but `model_agreement` needs the limit in the model.

**One set an edge.** In cases A, B, C and F each flip-flop sets once a reference edge and the net
pulse's sign follows fb − ref at tt, ss and ff and at the five crossings of the ranges
(`signoff sim signoff/foyl.toml pfd --corner C -j 1` and `signoff sim benches/crossings.toml pfd
--corner X --at temp=T -j 1` with xschem/pfd.sch of 18b6ed4, 2026-12-26, with other runs beside;
the crossings' whole table in docs/design/crossings.md):

| figure | tt | ss | ff | ss −40 °C | ss 0 °C | ff 125 °C 1.71 V | ss 125 °C R/C low | ff −40 °C R/C high | want |
|---|---|---|---|---|---|---|---|---|---|
| pfd_reset_ps | 299.3 | 389.6 | 239.9 | 381.7 | 382.1 | 294.1 | 389.6 | 239.9 | ≥ 150 |
| pfd_sets_min / max | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| pfd_sign_fb_early / late | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| late and miss rows (five) | met | met | met | met | met | met | met | met | |
| lost_ref_step_mv / _c3_mv | 0.421 / 0.636 | 0.440 / 0.678 | 0.384 / 0.572 | 0.496 / 0.388 | 0.327 / 0.447 | 0.517 / 0.776 | 0.666 / 1.005 | 0.186 / 0.283 | ≤ 15 |
| lost_ref_peak_mv | 38.21 | 42.13 | 33.26 | 18.26 | 27.42 | 44.46 | **54.52** | 19.43 | ≤ 50 |

The race these rows guard: the reset ends once qu and qd fall, and by then each master must be
held cleared, its inverter having raised mbu (mbd); a master left uncleared with ref (fb) still
high sets again, and its slave with it. With the master's clear NMOS at 0.42 µm and its inverter
at the minimum, mbu rose 178 ps after rst fell at ss −40 °C 1.71 V and the flip-flops set twice
at ss −40 °C and 0 °C (docs/failures.md, pfd, cp, lpf item 19); at 1.26 µm and 0.84/1.68 it
rises 106 ps before rst falls there and 96 ps before at tt (a scratch deck of one detector, ref and
fb together, driven and loaded as in the bench). The reset pulse is 14–21 ps longer for it
(283.0 / 368.9 / 225.4 ps at tt / ss / ff before). The loop bench locks with it at tt 320, ff 320
and tt 360 MHz (`signoff sim signoff/foyl.toml loop --corner C --at rate=R -j 1`): its settling
run rests with fb 31.3 / 29.7 / 31.5 ps after ref (30.3 at tt 320 with the narrow clear, run side
by side) and at most 43.6 / 32.3 / 37.6 ps in the last ten cycles, against 50. In CI run AD
(212cf73) every loop run locked, model_agreement 5.23–10.74 % (6.35 % at tt 360), power 7.04 mW at
tt 400; the spur bench read ref_spur −75.2 / −75.3 / −74.0 dBc at tt, −74.8 / −73.3 / −69.5 at ss
and −74.2 / −85.5 / −73.3 at ff (320 / 360 / 400 MHz), and a static phase error of 36.6 / 32.2 /
30.3 ps at tt (37.4 / 35.3 / 34.3 in run S; pending `static-phase-drive`); the model bench:
bandwidth 1.92–2.69 MHz, phase margin 60.4–63.2°, lock time 17.9–18.1 µs, jitter 9.12 ps at ss
400 (9.06 in run S), of which the pump's share, which follows the detector's on-time, 4.49 ps.
Run AD's pfd rows are the table's tt, ss and ff columns. The lost-reference
peak at ss 125 °C with low R/C misses as before (below).

## Bench cost (run H): not cut

Run H took 19.8 CPU-minutes for the three corners (up to 6.9 a run): eight detectors, two pumps
and two filters over 175 ns at a 10 ps step, the lost-reference case (E) setting the length.
Both step trials moved the figures (scratch runs of the deck at tt on run H's header and cells):

| max step | CPU (s) | pfd_reset_ps | pfd_pulse_max_ps | lost_ref_step_mv | lost_ref_peak_mv |
|---|---|---|---|---|---|
| 10 ps (run H's deck; run H's figures) | 509 | 293.487 | 980.475 | 0.405 | 38.121 |
| 20 ps | 292 | 292.041 | 983.360 | 0.4068 | 38.158 |
| 100 ps (without signoff's start-up file) | 110 | 282.590 | 1004.19 | 0.4186 | 39.050 |

A 20 ps step moves the reset pulse 1.4 ps and the longest pump pulse 2.9 ps, more than the 1 ps
a delay is read to, so the deck keeps its 10 ps step and its length; the 509 s is the deck run
the same way without the start-up file (its figures differ from run H's in the last digits).
A cut needs the cases split into decks of their own (A to D need about 100 ns, E 175 ns), which
is one bench a deck for signoff: not done here.

**The 25 ps cap taken (R37).** Measured as CPU time (ngspice's own utime + stime, one run
alone, `signoff sim signoff/foyl.toml pfd --corner C -j 1`), the 10 ps deck cost 326.1 / 483.8 /
329.1 s at tt / ss / ff, 19.0 CPU-minutes, against the block benches' share of 30 for six benches;
with a 25 ps cap 159.5 / 175.5 / 208.2 s, 9.1. The figures move: pfd_reset_ps 293.487 → 295.602
(tt), 375.552 → 377.195 (ss), 235.696 → 233.218 (ff), so 1.6–2.5 ps, past the 1 ps that the
paragraph above reads a delay to; pfd_pulse_max_ps +2.0 to +2.9 ps; lost_ref_step_mv +0.002 to
+0.005 mV; lost_ref_peak_mv −0.01 to +0.19 mV; the 0/1 figures the same. The rows' margins are
80 ps and more (reset), 5.8 mV (peak, ss). The split into decks of their own is still the way
to the 10 ps figures at this cost (docs/design/cost.md).

## Limits of this cut

- The crossings with the real bias: the table of "One set an edge" above. At ss 125 °C R/C low
  the peak misses: the deck of 73a695f on the cells of 9da1015 read 49.1 mV there, so the bias's
  current, 12 % high at that crossing (docs/design/cp.md, Not yet shown), takes the row past its
  limit (pending `crossings-pfd-ss-rc-low`; make crossings on 569fc10 had read 51.5 mV on older
  cells). At ff 125 °C R/C low the peak is 44.5 mV (39.5 in that run).
- The detector's gain saturates at ±τ, the line's length (0.75–1.29 ns over corners), and the
  pump's net pulse at ±(τ − reset): +509 / −532 ps at ff and +680 / −706 ps at tt 400, +910 /
  −942 ps at ss (the loop bench's pfd deck, `measure.pfd_limit`; ff and tt in the loop runs of
  docs/design/model.md, ss in the scratch run `build/work/loopjudge/pfdlim.py ss 320 0 0.9362`).
  The knee is soft at ss: with fb 1 ns early dn is ended by the reset 135 ps before up (1242 ps
  against 1292 ps when cut by the line), so up − dn reads −892 ps where the clip gives −942.
  `model/loop.py` carries the limit, `behav/pfd.spice` not yet; the soft knee is not modelled.
- Not in the bench: en = 0 holding up = dn = 0 beyond the first 5 ns (it holds both flip-flops
  in reset by construction), `late` and `miss` cleared by en = 0.
- The late threshold follows the corner (gate delays), and is now shorter: the same line sets
  both, 0.75 ns at ff to 1.29 ns at ss as measured on the pulse.
