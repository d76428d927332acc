# cml2cmos — AC-coupled, self-biased CML to CMOS converter

Ports: `inp inn out ib vdd vss` (schematic `xschem/cml2cmos.sch`, symbol `xschem/cml2cmos.sym`).

## Topology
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
