# cml2cmos — self-biased complementary differential CML to CMOS converter

Ports: `inp inn out ib vdd vss` (schematic `xschem/cml2cmos.sch`, symbol `xschem/cml2cmos.sym`).

## Topology (round 4)
One complementary self-biased differential stage slices the divider's differential signal, DC-coupled:
an lvt NMOS pair MN1/MN2 (W 8 L 0.5) and an lvt PMOS pair MP1/MP2 (W 4 L 0.5) share their drains,
`vb` on the `inp` side and `o1` on the `inn` side; the NMOS tail MNT (W 8 L 0.15) and the PMOS
tail MPT (W 16 L 0.15) take their gates from `vb`, so the stage biases itself at whatever common
mode the divider gives (0.65–0.85 V) and `o1` rests at `vb`'s level at zero differential input.
`o1` (in phase with `inp`) drives a first inverter (P 1.2 / N 1, L 0.15) and the output inverter
(P 4 / N 2). `ib` loads a diode (MD, W 1 L 1) as before; the stage does not use it. Sizes:
Pelgrom (kit slope of vth0: 5.5 mV·µm lvt NMOS, 13.9 mV·µm lvt PMOS) for the input offset, and
the divider's load for the upper bound (below). The figures of rounds 1–3 below are of the
earlier topology.

## Topology of rounds 1–3 (replaced)
Each input is AC-coupled by a ~100 fF MIM (7 × 7 µm) onto a node biased through a res_high_po
(W 0.35 L 40) from `vb`, the output of a shorted replica of the first inverter, so each first
inverter sits at its own trip point whatever the divider's common mode. The first inverters (and
the replica) are current-limited on both sides, NMOS footers and PMOS headers of 4 × ib (40 µA), so
rise and fall slew alike. Second inverters restore full swing; a cross-coupled inverter pair as
strong as the second inverters joins the two sides and averages their edges: the divider's outputs
carry a 2f common mode (200 mV p-p at tt, from the switched tails), which moves each single-ended
slice but not their average. The output inverter (P 4 / N 2) drives `out`; a dummy of equal size
with a 25 fF MIM loads the other side.

## Figures
Run: `build/work/ilfd/convtest.py` (scratch deck: ideal differential sine at 400 MHz plus a 0.1 V
common mode at 800 MHz, 25 fF load, tt), after the stronger cross-coupled pair:
duty 49.4 % (0.4 V diff p-p, CM 0.8 V, phase 0), 50.0 % (phase 90°), 49.4 % (0.3 V, CM 0.7 V);
power 0.42–0.45 mW (target ≤ 0.7 mW).
Before that fix, in the ilfd bench (tt, 400 MHz) the converters' outputs had 58 % duty.

## Figures at the ilfd bench's load (round 2)
Runs: `python3 benches/ilfd.py --corner C --rate R --work build/work/ilfd2/bench_C_R`, both
converters on the divider's outputs at the picked code, each output loaded with 25 fF, tails
driven at the ring's point. Duty is the mean high time over the mean period from interpolated
crossings at vdd/2 over the 32-cycle window (the bench's `duty_pct`; model/waves.py's sample
count quantised it to 1 %). Power is the vdd current over the second half of the run, halved:
it includes each converter's own 10 µA bias source and half of the divider's (about 27 µW each).

| figure | tt 320 | tt 400 | ss 320 | ss 400 | ff 320 | ff 400 | target |
|---|---|---|---|---|---|---|---|
| duty of the I clock, % | 51.25 | 51.40 | 50.74 | 50.72 | 51.10 | 51.38 | 50 ± 2 |
| duty of the Q clock, % | 51.25 | 51.40 | 50.74 | 50.72 | 51.10 | 51.38 | 50 ± 2 |
| power per converter, mW | 0.337 | 0.377 | 0.333 | 0.372 | 0.402 | 0.428 | ≤ 0.7 |

The duty is inside 50 ± 2 % at every run, but high by 0.7–1.4 % (the I and Q figures are equal at every run), above the budget's 0.8 %
systematic share at tt. Not yet traced (the divider's output shape at the slow ring edges, or
the output inverter's threshold against vdd/2): open.

## Round 3: junction areas, and the duty at the re-cut divider
Every device now carries its junction areas and perimeters (the kit's symbols compute them from W
and nf; the first cut set them to 0). Sizes are unchanged.

Runs: `signoff sim signoff/foyl.toml ilfd --corner C --at rate=R` on the round-3 divider (DC
tails, ring AC-coupled onto their gates), converters as before with 25 fF each, duty over the
200 ns lock window at the picked code from interpolated crossings at vdd/2.

| figure | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| duty of the I clock, % | 50.85 | 50.21 | 50.57 | 50.50 | 49.26 | 50.68 |
| duty of the Q clock, % | 50.85 | 50.21 | 50.57 | 50.51 | 49.27 | 50.68 |
| power per converter, mW | 0.338 | 0.331 | 0.416 | 0.392 | 0.387 | 0.457 |

Trace of the 0.7–1.4 % excess of round 2 (`conv-duty`): round 2 measured it on the switched-tail
divider, whose outputs were square with a 2f common mode of about 200 mV p-p; on the re-cut
divider the I and Q duty is 49.3–50.9 % over the six runs (50.5 % at tt 400), spread both ways. The converter alone (scratch deck `build/work/ilfd/duty.py`: one
converter, an ideal differential sine at 400 MHz of the divider's amplitude at that corner, 0.264 /
0.236 / 0.244 V peak, about its common mode, 25 fF load) gives 50.08 / 50.09 / 50.25 % at tt / ss /
ff, and 50.27 / 50.39 / 50.37 % with a 20 mV 800 MHz common mode added. So the converter itself
sits within 0.25 % of 50 %; the rest of the spread, −0.74 to +0.85 %, comes with the divider's
waveform (its shape at each corner and rate), not with the converter's threshold. Not traced
further.

Indifference to common mode and swing (scratch deck `build/work/ilfd/duty2.py`, the converter
alone, ideal differential sine at 400 MHz, 25 fF): at 150 and 200 mV differential peak and a
common mode of 0.65 or 0.85 V the duty is 50.14 / 50.12 % (tt), 50.11 / 50.12 % (ss), 50.26 /
50.26 % (ff), the same to 0.01 % at either common mode. At 100 mV peak the output does not toggle
at any corner (it stays at vdd). The divider's least free-running swing over its matching codes
is 99–130 mV at ff (`docs/design/ilfd.md`), so the converter's sensitivity, between 100 and
150 mV, is the reason the divider's swing row asks 150 mV; the locked swing at the picked code is
225–297 mV.

## Round 4: quadrature and duty under mismatch

**Cause.** The iq bench with mismatch (tt 400) gave 5.7–33.5° and duty 42.6–61.5 % (seeds 1–4 of
docs/design/iq.md and the last CI). A scratch copy of `benches/iq.py` that also saves the
divider's outputs and the converters' inner nodes split the error on seeds 2, 3 and 11 (the
round-3 converter, commit dcc02f7; `python3 build/work/iq/iq_diag.py --corner tt --rate 400
--seed N --jobs 1 --work build/work/iq/diag_sN`, the bench's own window 120–145 ns). Figures are
the mean signed quadrature error of the window and the duty, at the divider's differential zero
crossings, at the converters' outputs and at the far ends of the routes:

| seed, tap start | divider: quad / duty I / Q | converters: quad / duty I / Q | far ends: quad / duty I / Q |
|---|---|---|---|
| 2, 0 | 1.60° / 49.81 / 49.20 % | −19.38° / 50.53 / 60.11 % | −19.23° / 50.33 / 59.73 % |
| 2, 1 | −0.32° / 49.74 / 49.42 % | −19.91° / 50.36 / 59.81 % | −19.72° / 50.17 / 59.42 % |
| 3, 0 | 2.57° / 50.94 / 49.84 % | 22.03° / 54.95 / 44.14 % | 20.97° / 54.68 / 44.23 % |
| 3, 1 | 0.65° / 50.86 / 50.05 % | 19.61° / 54.59 / 44.53 % | 18.60° / 54.33 / 44.62 % |
| 11, 0 and 1 | 2.94° / 50.72 / 49.45 % | Q converter's output lost edges | as the converters |

The divider's own quadrature stays within 3° and its duty within 49.2–50.9 %; the converters'
outputs carry the whole error (up to 10 % of duty and 22° against their inputs); obufs and
routes move quadrature by at most 1.1° and duty by 0.4 %. Each single-ended side sliced its
AC-coupled input against a replica's trip point with L 0.15 W 1/2 devices: a replica-to-inverter
mismatch of tens of mV on a 125 mV single-ended peak. The converter was the cause.

**Fix, and its bound.** Slicing the differential signal with a pair leaves only the pair's
offset: duty moves by Vos/(π·A) and the edge by Vos/A rad (A the differential peak, 0.256 V at
tt), so the budget's duty σ 0.37 % and the converters' share of quadrature σ 0.6° ask about 2 mV.
The pair's input capacitance grows as its area, and the divider has little room for load at
ss 400 (the round-3 converter loaded each input with 8.1 fF). Candidates on the converter-alone
mismatch deck (below), tt, 30 instances of seed 1:

| pairs (lvt N / P, L 0.5) | duty σ / delay σ | input C inp / inn (tt) | ilfd at ss 400 |
|---|---|---|---|
| round 3 (single-ended) | — (seeds: σ 6.4 %) | 8.1 / 8.1 fF | lock 40.00 / 15.62 % |
| W 16 / 8 | 0.32 % / 0.70° | 22.6 / 184.4 fF | no code locks (code 15 free-runs too slow) |
| W 8 / 4 (chosen) | 0.45 % / 0.96° | 10.9 / 91.0 fF | lock 40.00 / 4.69 % (MIM 8.5 µm); 40.00 / 13.75 % (MIM 7.8 µm) |

`inn` sees `o1`'s full swing through MN2's and MP2's Cgd (Miller), `inp` only `vb`'s, so the
load is unequal. Regular-Vt pairs (PMOS Vth near −1 V) did not run at 0.75 V gates; an NMOS pair
with diode loads and mirrors (equal input loads, 15.5 fF AC-coupled) had duty σ 1.7–2.6 % from its
mirrors and a slow single-ended output; cascodes on the pair's drains did not keep `o1`'s swing
off `inn` (77 fF). The chosen size and the divider's differential MIMs cut from 8.5 to 7.8 µm
(`docs/design/ilfd.md`, round 4) keep the divider's lock rows at tt and ss 400.

**Converter-alone mismatch deck** (scratch `build/work/cml2cmos/mc.py`): 30 instances of
`build/netlist/cml2cmos.spice` in one deck, each with its own mismatch draw (kit mismatch on,
`.option seed=1`), driven by one ideal differential sine at 400 MHz of the divider's differential
peak about its common mode, 25 fF each, gear, 5 ps step, figures over 40–60 ns; delay from the
input's rising zero crossing to the output's rising edge at vdd/2; power is the vdd current over
the window, per instance. `python3 mc.py --n 30 --seed 1 --corner C --cm V --amp A --p
net=build/netlist/cml2cmos.spice` (the round-4 netlist):

| corner, CM, peak | duty mean / σ / range, % | delay mean / σ | power |
|---|---|---|---|
| tt, 0.75 V, 0.256 V | 49.52 / 0.453 / 48.45–50.54 | 59.6° / 0.96° | 0.189 mW |
| ss, 0.80 V, 0.236 V | 48.97 / 0.535 / 47.82–50.15 | 75.6° / 1.18° | 0.178 mW |
| ff, 0.70 V, 0.244 V | 49.80 / 0.449 / 48.71–50.83 | 49.8° / 0.93° | 0.210 mW |

No mismatch (`--n 1 --seed 0`): duty 49.47 % (tt), 48.91 % (ss), 49.76 % (ff). With a 55 mV
common mode at 800 MHz added (the divider's 2f common mode at tt is 111 mV p-p,
`build/work/iq/diag_s2/trim8.dat`): 48.02 % and 51.21 % for the two signs, so the slice still
moves with the divider's 2f common mode (about 1.4 % at tt), in opposite senses for I and Q.
Power 0.18–0.21 mW against 0.7 mW.

**Runs of round 4.**
- ilfd, `signoff sim signoff/foyl.toml ilfd --corner C --at rate=400` (commit 806b663):
  tt: lock 40.00 / 40.00 %, picked code 9 (464.1 MHz free-running), matching 3–15, swing_min
  151.1 mV, picked swing 269.2 mV, conv_power 0.180 mW, the divider's own quad 88.84°, duty I / Q
  50.14 / 50.52 %, 107 CPU-s. ss: lock 40.00 / 13.75 %, code 11 (360.3 MHz), matching 8–15,
  swing_min 198.3 mV, conv_power 0.166 mW, quad 86.30°, duty 48.67 / 49.50 %, 156 CPU-s.
  With the full-size pairs (W 16 / 8, MIM 8.5 µm, commit 479c03b): tt lock 40.00 / 24.06 %,
  quad 86.27°; ss: no trim code locks. Half size with MIM 8.5 µm: ss lock 40.00 / 4.69 %.
- iq with mismatch: `docs/design/iq.md`, round 4.

**Open.** The unequal input load (11 / 91 fF) turns the divider's own quadrature by 1.2° (tt) and
3.7° (ss) in the ilfd bench, no mismatch; at the far ends of the routes the iq bench reads less
(the converter's own asymmetry takes part of it back), not traced. The delay σ of 0.96° a converter
(1.36° between I and Q) is above the budget's 0.6° share for converters and obufs: a pair large
enough for it loads the divider beyond its ss lock, so the divider's load room, its swing or
cascoded pairs that keep `o1`'s swing off the inputs decide the rest. The 2f common mode moves
the duty by ±1.4 %. ff 400, 320 and 360 MHz: the ilfd bench was not run with this converter.
