# cml2cmos — CML to CMOS converter: resistively loaded input pair, complementary slicer, duty-correction loop


## Topology (round 5)
The divider's outputs drive only the gates of an lvt NMOS pair MN1/MN2 (W 12 L 0.15) with a
saturated tail MT (W 24 L 0.5, 74 µA at tt, mirrored from the diode MD, W 4 L 1, on `ib`), loaded
by res_high_po Thevenin loads: RL1/RL2 (8.5 kΩ) to vdd and RB1/RB2 (24.7 kΩ) to vss, 6.3 kΩ from
1.34 V, so the pair's outputs `ap`/`an` sit near 1.0 V with a gain of about 3 and a pole near
1.6 GHz. Nothing that swings rail to rail is tied to `inp` or `inn`, so both see the same
admittance. The complementary self-biased slicer of round 4, at lvt N 4 / L 0.15 and P 8 / L 0.35
with tails W 8 / 16 L 0.3, slices `ap` against `an` (slicer a) and feeds the first inverter
(P 3 / N 2.5) and the output inverter (P 4 / N 2); a copy (slicer b, with its first inverter) has
its inputs swapped, so `ap` and `an` carry the same load, Miller included.

Duty-correction loop: RA1/CA1 and RA2/CA2 (res_xhigh_po 442 kΩ, MIM 12 × 12 µm, 130 ns) average
`out` and its complement `o2a`; their difference (zero at 50 %, mid-supply either way) is
amplified by ME1/ME2 (nfet W 4 L 2, 4.3 µA tail, 435 kΩ res_xhigh_po loads, gain about 8) and
fed back by the correction pair MA1/MA2 (W 4 L 1, 18 µA tail) as a differential current into the
pair's loads, which moves the slicing level by up to ±110 mV at `ap`/`an`. The loop holds the
duty at 50 % whatever moves it the same at the rising and the falling crossing: the pair's and
the slicer's offsets, the inverters' thresholds, and a common mode at 2f, which has the same
value at both crossings. At the deck's operating point the loop sits in its linear range (the
inverters at mid-rail, `va` = `vab` = 0.85 V), so a run starts with the loop balanced. `ib`
(10 µA) now sets every current: MT 7.4×, MTA 1.8×, MTE 0.43× of MD's at tt.

## Topology of round 4 (replaced)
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
crossings at vdd/2 over the 32-cycle window (the bench's `duty_pct`; benches/waves.py's sample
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

## Round 5: equal input load, common-mode rejection, duty loop (R27, R30, R33)

**Bench.** `benches/cml2cmos_mm.py` (known answers `tests/test_cml2cmos_mm.py`): N instances of
the converter's netlist in one deck, each with its own mismatch draw (`--seed S`, kit mismatch
on; `--seed 0` one instance without), each driven by its own pair of sources, an ideal
differential sine at the rate (`--amp`, the differential peak) about `--cm`, plus an optional
common mode at twice the rate (`--cm2` peak, `--cm2-deg` its sine phase against the input's),
25 fF on each output, 10 µA into each `ib`, trap, 10 ps step, 110 ns, figures over 70–110 ns
(16 cycles). Delay: each output edge at vdd/2 against the input's own zero crossing of the same
sense, in degrees of the cycle (rising `delay_*`, falling `delay_fall_*`); duty from
interpolated crossings; power: each instance's vdd current and its 10 µA bias; input admittance:
the fundamental of each input source's current over the fundamental of its voltage (400 MHz),
and at 2f over the common-mode tone (800 MHz), as C = Im(Y)/ω and G = Re(Y), a describing
function at the working swing. The bench exits non-zero when an output does not toggle once a
cycle or its edges wrap round the cycle. Runs below: the round-5 netlist (`make netlists`),
the divider's differential peak and common mode of round 4 at each corner
(tt 0.256 V about 0.75 V, ss 0.236 V about 0.80 V, ff 0.244 V about 0.70 V).

**Mismatch, tt 400, 30 instances, seed 1:** `python3 benches/cml2cmos_mm.py --corner tt --seed 1
--n 30`: duty 49.62 % mean, σ 0.079 %, 49.42–49.73 %; rising delay 74.27° mean, **σ 0.46°**;
falling delay 72.88°, σ 0.49°; 0.568 mW; inputs 16.65 / 16.77 fF and 5.93 / 5.90 µS (mean of
the 30). Round 4 on its own deck: duty σ 0.45 %, delay σ 0.96°. The target, σ ≤ 0.25° of delay
(R33), is **not met**; the loop holds the duty and the offsets, and what is left is the spread of
the chain's common delay (rise and fall together), below.

**No mismatch, against the common mode** (`--seed 0`, one run each; `--cm` the corner's common
mode and ±0.1 V, `--cm2 0.055` at four phases; 55 mV is the divider's 2f common mode at tt,
111 mV p-p, from round 4's diagnosis run):

| corner | duty at CM, −0.1 V, +0.1 V | duty with 55 mV at 2f, 0/90/180/270° | rising delay at CM, −0.1, +0.1 V | rising delay with 2f, 0/90/180/270° | power |
|---|---|---|---|---|---|
| tt | 49.65 / 49.69 / 49.64 % | 49.61 / 49.70 / 49.70 / 49.62 % | 74.39 / 76.24 / 73.92° | 71.43 / 76.03 / 77.92 / 72.95° | 0.567 mW |
| ss | 49.94 / 49.95 / 49.93 % | 49.93 / 49.92 / 49.95 / 49.94 % | 87.76 / 89.36 / 87.27° | 84.81 / 90.03 / 91.10 / 85.79° | 0.525 mW |
| ff | 49.60 / 49.59 / 49.61 % | 49.61 / 49.59 / 49.59 / 49.61 % | 62.48 / 63.77 / 62.03° | 60.03 / 63.36 / 65.47 / 61.68° | 0.636 mW |

The duty moves by at most 0.05 % with ±100 mV of DC common mode or 55 mV at 2f (round 4:
±1.4 % for the 2f tone, R30), and stays within 0.41 % of 50 % at every corner. The delay does
move with the 2f tone: 6.5° p-p at tt (5.4° at ff, 6.3° at ss). The tone modulates the pair's
current at 2f (the tail's drain and the pair's sources swing with the input's common mode, so
their capacitance draws a 2f current), and that gain modulation, through the pair's output
pole, shifts the phase of the fundamental; rising and falling edges move together, so the duty
loop does not see it. The I and Q converters see their divider stage's own 2f tone; what differs
between the two tones (amplitude, phase) turns into quadrature error at about 0.06° per mV of
2f amplitude difference (6.5° over ±55 mV). With round 4's triode tail (W 48 L 1, 0.08 V across
it) the same tone moved the delay 12.0° p-p: the tail's current swung ±24 %.

**Input admittance, no mismatch** (same runs): at 400 MHz inp / inn 16.62 / 16.75 fF (0.8 %)
and 5.90 / 5.86 µS at tt, 16.50 / 16.58 fF at ss, 16.71 / 16.73 fF at ff; at 800 MHz, with the
2f tone at 0°, 9.64 / 9.76 fF (1.2 %) and −20.7 / −21.1 µS at tt (the tone's phase moves the 2f
figure, 4.0–10.8 fF over the four phases, the same on both inputs within 2.5 %). Round 4: 10.9 /
91.0 fF. The re-cut divider (R34) counts 52 fF a node.

**Where the delay spread comes from** (scratch sensitivity deck `build/work/conv/sens.py`, tt 400,
no mismatch, one instance a device with 10 mV in series with that device's gate; times the kit's
vth σ of each device as drawn, sw_mm_vth0 over √(W·L) with the kit's size factors for nfet_01v8;
linear, so an estimate): MD 0.31°, MP2a 0.20°, MN2a 0.19°, MPTa 0.16°, MT 0.15°, MNTa 0.15°,
MNIa 0.14°, MP1a 0.13°, MN1a 0.12°, MN2 0.09°, MP2b 0.08°, MN1 0.07°, ME1 / ME2 0.06° each; in
all 0.57° (the 30 instances read 0.46°). The bias mirror (MD, MT: its current sets the pair's
output common mode and gain, 0.14–0.17° per mV) and the slicer's self-bias (its current sets its
edges) carry most of it; the input pair's own offset is held by the loop (0.07–0.09°). Tried
after the runs below, not landed: MD W 8 L 2 with its mirrors MTA / MTE at L 2 and MT W 39 L 0.5
(MT's current kept): 30 instances of seed 1 (scratch netlist, the same bench with `--netlist`)
gave delay σ 0.41° (falling 0.46°), duty σ 0.075 %, 0.569 mW, and 6.8° p-p of delay with the 2f
tone; a 10 % gain for 60 % more tail drain, so the bias mirror alone does not close the gap.

**The ilfd bench with this converter** (today's divider, no mismatch): `python3 benches/ilfd.py
--corner C --rate 400`, run with one ngspice at a time (a scratch wrapper that sets the bench's
PARALLEL to 1, one core), on 73a650b's netlists:

| figure | tt 400 | ss 400 | ff 400 | round 4 (tt / ss) |
|---|---|---|---|---|
| quad_deg | **89.96** | **90.00** | **89.97** | 88.84 / 86.30 |
| duty I / Q, % | 49.63 / 49.65 | 49.89 / 49.89 | 49.58 / 49.59 | 50.14 / 50.52, 48.67 / 49.50 |
| picked code, matching codes | 9, 3–15 | 10, 6–15 | 5, 0–11 | 9, 3–15 / 11, 8–15 |
| lock below / above, % | 35.94 / 40.00 | 40.00 / 21.25 | 35.00 / 40.00 | 40.00 / 40.00, 40.00 / 13.75 |
| swing least / picked, mV | 158.7 / 294.3 | 203.2 / 272.4 | 110.5 / 239.8 | 151.1 / 269.2, 198.3 / — |
| conv_power, mW | 0.539 | 0.483 | 0.614 | 0.180 / 0.166 |

With equal loads on `ip`/`in` and `qp`/`qn`, the divider's own quadrature at 400 MHz is within
0.04° of 90° at the three corners, inside the joint target of 90 ± 0.3° (at 320 MHz too, below); the converter's
part of it, the unequal load of round 4, is gone (1.2° at tt, 3.7° at ss). The converter's own
delay is common to I and Q: with no mismatch both converters see their stage's waveform alike,
so what it adds between I and Q is the 2f tones' difference (above) and, with mismatch, its
σ of 0.46° a converter. The lower load also raises the free-running frequencies (code 9 at tt:
520.2 MHz against 464.1 MHz in round 4), and ss 400's lock above from 13.75 to 21.25 %; the
picked code is now 10 at ss and 5 at ff. 320 MHz: below; 360 MHz was not run.

At 320 MHz, the same runs (`--rate 320`):

| figure | tt 320 | ss 320 | ff 320 | round 4 (ss / ff, R27) |
|---|---|---|---|---|
| quad_deg | **89.99** | **89.99** | **90.01** | 85.34 / 92.68 |
| duty I / Q, % | 49.68 / 49.68 | 49.88 / 49.87 | 49.65 / 49.66 | — |
| picked code, matching codes | 6, 1–12 | 9, 4–15 | 3, 0–6 | — |
| lock below / above, % | 35.94 / 40.00 | 26.25 / 29.38 | 32.81 / 40.00 | — |
| swing least / picked, mV | 157.0 / 295.3 | 183.9 / 280.6 | 138.4 / 246.3 | — |
| conv_power, mW | 0.524 | 0.461 | 0.596 | — |

Over the six points `quad_deg` is 89.96–90.01°, with no mismatch.

**Swing** (`--seed 0`, the corner's common mode, `--amp` 0.05 / 0.1 / 0.15 / 0.45 V differential
peak): the output toggles at every one, duty 49.38–50.03 %; rising delay 92.9 / 84.2 / 79.6 /
69.6° at tt, 106.4 / 97.6 / 92.7 / 81.5° at ss, 78.1 / 70.1 / 66.4 / 58.6° at ff. Round 4 stopped
at 100 mV. The delay falls with the swing, about 0.03° per mV between 150 and 450 mV at tt, so a
difference of the I and Q stages' swings turns into quadrature error at that rate (10 mV, 0.3°).

**Behavioural view.** `behav/cml2cmos.spice` now draws 287 µA besides its output's charging
current (0.57 mW at tt 400 with the 25 fF load) and loads each input with 16.7 fF in series with
3.35 kΩ (16.7 fF and 5.9 µS at 400 MHz, the transistor view's tt figures above); the diode input
is 72 kΩ (0.72 V at 10 µA). `python3 benches/foyl.py loop --view behav --rate 400` (on
713804e): locked = 1, f_i_mhz 400.006, quad_err_deg 0.131, power_mw 7.24; `--rate 320`
(at ebc089e): locked, 320.014 MHz, −0.036°, 6.47 mW; `--rate 360`: locked, 359.994 MHz, 0.084°,
6.81 mW. (A first 320 / 360 pair run side by side shared the loop's work folder and its 360
figures, 0.043° and 6.31 mW, were not its own; each rate was then run alone.)

## Round 6: power-down from pd (standby)

Ports, in order: `inp inn out ib pd vdd vss`. In standby each converter drew 188 µA at tt
(docs/failures.md, standby item 1): 108 µA through the Thevenin loads RL/RB, which have no
enable, and the two self-biased slicers. `pd` now cuts both (docs/design/standby.md):

- **Loads.** RB1 and RB2 meet at `nb`, which MSB (nfet W 8 L 0.15, on `pdb` from a minimum
  inverter) takes to vss: about 55 Ω on, 4 mV under their 80 µA, common to both loads, so it
  moves `ap` and `an` alike and the same in both converters. Off, `ap` and `an` rise to vdd
  through RL1/RL2 (the pair and the correction pair have no tail current without `ib`).
- **Slicers.** MZa and MZb (nfet 0.42/0.15 on `pd`) pull the self-bias nodes vba and vbb to vss:
  both tails of each slicer are off, o1a and o1b go low through the NMOS pairs (their gates at
  vdd), o2a and o2b high, `out` low. One on each slicer, so `ap` and `an` keep equal loads; in
  use each adds about 0.3 fF to a node of some 30 fF of tail gates.
- **Duty loop.** Nothing is added: with `ib` off its pairs carry nothing; va rests at 0 and vab at
  vdd (the averages of `out` and o2a), and come back with τ 130 ns on wake.

Standby: 0.034 µA from vdd a converter at tt, against 188 µA (docs/design/standby.md, split).
The wake, judged at the converters' outputs: docs/design/standby.md, Wake.

The converter alone before and after (`python3 benches/cml2cmos_mm.py --corner tt --seed 0 --cm
0.75 --amp 0.256`, no mismatch; before: the round-5 netlist of 374be1a, wrapped to take `pd`;
folders `/work/runs/standby/conv_before` and `conv_after`, on ad1e13c): duty 49.6543 → 49.6539 %,
rising delay 74.386 → 74.379°, falling 73.121 → 73.112°, power 0.5674 → 0.5661 mW, input C 16.62 /
16.75 fF on inp / inn both times. ss and ff, and the mismatch seeds, were not run: the added
devices shift the kit's mismatch draws of every device after them in a deck, so a seed's sample is
not the one of CI run Q.
