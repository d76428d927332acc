# ilfd — injection-locked two-stage ring divider (round 3)

Ports: `injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss` (schematic `xschem/ilfd.sch`, symbol
`xschem/ilfd.sym`, unchanged). After "A 11-15 GHz CMOS ÷2 frequency divider for broad-band I/Q
generation" (Tedesco, Bonfanti, Panseri, Lacaita), sections 2.1 and 2.2. Round 3 answers design
review R14, R22 and R23: the round-2 divider switched its input-pair tails rail to rail (m = 1.72),
latched between edges, and every code divided statically.

## Topology
Two equal stages on `vreg`, each: res_high_po loads R1, R2; an lvt input pair M1, M2 on tail
`ti`; an lvt cross-coupled pair M3, M4 on its own DC tail `tc`; a differential MIM CL. Stage I
takes Q crossed (the loop's one inversion), stage Q takes I straight, so Q lags I by 90°.

The ring drives the input-pair tails through their gates, not as switches: each stage's tail is
a bank of mirror units (nfet_01v8 W 8 L 0.5, 10 µA each, the same device as the diode MD on `ib`)
whose common gate `vg` is biased from the diode through RB (21 kΩ) and AC-coupled to the ring's
output (`injp` for stage I, `injn` for stage Q) by CC. CC against the unit gates (0.38 pF for
19 units at tt, `.op` of a scratch deck) passes a few tens of mV of the ring's 0..vreg swing, so
the injected 2f current rides on the DC current and the tail never cuts off (least tail current
30–89 µA over the runs, the table). The 4-bit trim switches units of that same bank (8 base units plus
1, 2, 4, 8 units behind switches MS0..MS3, W 2 µm a unit): every unit carries DC and injection
alike, so m does not depend on the code, and the trim moves the input pair's current from 80 to
230 µA. The cross-coupled pair's tail is 12 units (120 µA), DC only, not trimmed.

| device | size | reason |
|---|---|---|
| R1, R2 (each stage) | res_high_po W 2.85 L 16, 45.6 µm², 2.15 kΩ (tt) | R23 asks ≥ 20 µm² at the same squares; R with CL and the gates sets the speed, (Ii + Ic)·R the swing |
| M1, M2 | nfet_01v8_lvt W 16 L 0.15 | the lowest Vgs (0.63 V at 80 µA) leaves the tail its 0.07–0.10 V at vreg 1.0 V; its Cgd gives ωz |
| M3, M4 | nfet_01v8_lvt W 10 L 0.15 | regenerative at balance so the ring starts (see the fit), weaker than the input pair at every code so no code holds a state |
| CL | MIM 8.5 × 8.5 µm | free-running at mid-code near 400 MHz at tt |
| MC | 12 units, 120 µA | cross-coupled tail |
| MB, MU0..MU3 | 8 + 1, 2, 4, 8 units on `vg` | input-pair tail: 80–230 µA over the codes |
| MS0..MS3 | nfet_01v8 W 2, 4, 8, 16, L 0.15 | switches, gates at vdd logic; the same drop a unit |
| CC | MIM 3.5 × 3.5 µm (~26 fF) | sets m |
| RB | res_high_po W 0.35 L 20, 21 kΩ | gate bias; with the gate load a ~10 MHz high-pass, far below 2f |
| MD | 1 unit | the 10 µA diode |

Every device carries its junction areas and perimeters: the kit's symbols compute them (the
schematic no longer sets them to 0).

## How it runs
The cross-coupled pair is regenerative at the balanced point (the bench's `.ac` fit of the opened
stage: T0 −5.3, ωp/2π −112 MHz at tt 400), so a kick grows; as the amplitude rises its effective
transconductance falls until the stage, driven at the ring's own amplitude, has a positive pole
(`ls_fp_mhz`, 57–145 MHz over the runs), as section 2.1 describes for the amplitude limiter. The
input pair's current (80 µA and up, plus the injection) overrides what the cross-coupled pair
holds: every code free-runs at every corner and rate run, and none holds a static state. The
free-running frequency rises about linearly with the input pair's current above an offset (tt
400: 170 MHz at code 0, 433 MHz at code 8, 598 MHz at code 15, where the squeezed tails flatten
it; at ss the top codes flatten more, 0.5–0.6 % steps).

A locked divider sits where the ring's 2f tail current, mixed down by the input pair, supplies the
phase the stage lacks at the injection's half-frequency (section 2.2). The lock range is wide
(15.6–40 % a side, the table), so the sequencer's run of matching codes is wide too (8 to 14
codes), and its centre, the picked code, free-runs −9 to +40 % from the target (ss 400 and
ff 400). The picked code differs between ss and ff at both rates (11 and 7 at 400 MHz, 10 and 3
at 320 MHz).

## Figures (bench `benches/ilfd.py`)
Runs: `signoff sim signoff/foyl.toml ilfd --corner C --at rate=R` (round 3 schematic; the ring's
point from `model/measure.py` on the transistor ring loaded by this divider, tails driven by an
ideal complementary pair with the ring's swing and 10–90 % edge; `ib` an ideal 10 µA; both
converters as load). Free-running: tails at their DC bias (the AC coupling makes that the
injection's DC level), a 0.5 ns kick, counted 30–110 ns. Lock test: `model/trim.py`'s
`lock_test` over 200 ns after 60 ns. Swing: differential peak. CPU: the run's `cpu_seconds`.

| figure | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| ring band / vreg V / edge ps | 3 / 1.0267 / 508.1 | 7 / 0.9450 / 420.2 | 1 / 1.0861 / 541.2 | 5 / 0.9998 / 384.7 | 7 / 1.0315 / 362.5 | 2 / 1.0764 / 431.2 |
| f free-running, code 0 / 8 / 15, MHz | 168.7 / 433.0 / 623.2 | 133.5 / 296.2 / 349.0 | 231.3 / 615.4 / 961.0 | 169.9 / 433.1 / 598.0 | 127.4 / 308.6 / 390.3 | 231.7 / 615.3 / 958.8 |
| trim_span | 3.695 | 2.614 | 4.154 | 3.520 | 3.064 | 4.138 |
| trim_step_max_pct / min | 17.22 / 2.21 | 16.19 / 0.60 | 17.92 / 4.65 | 17.15 / 1.61 | 16.36 / 0.52 | 17.89 / 4.61 |
| matching codes (tests) | 2–14 (7) | 5–15 (7) | 0–7 (5) | 3–15 (7) | 7–15 (8) | 1–14 (7) |
| picked_code | 8 | 10 | 3 | 9 | 11 | 7 |
| f free-running at the picked code, MHz | 433.0 | 320.7 | 361.0 | 468.0 | 362.6 | 561.9 |
| lock_below_pct | 32.81 | 30.31 | 38.44 | 40.00 | 40.00 | 27.50 |
| lock_above_pct | 40.00 | 22.50 | 40.00 | 40.00 | 15.62 | 40.00 |
| trim_step_over_lock | 0.237 | 0.307 | 0.228 | 0.214 | 0.294 | 0.265 |
| m | 0.461 | 0.763 | 0.389 | 0.682 | 0.910 | 0.377 |
| tail current DC / least, µA | 150.9 / 79.8 | 142.0 / 42.7 | 106.7 / 62.6 | 157.5 / 49.3 | 162.0 / 29.7 | 144.1 / 89.3 |
| swing_min_mv (matching run) / picked | 147.3 / 297.4 | 167.3 / 244.6 | 129.5 / 225.4 | 149.1 / 264.9 | 191.5 / 237.9 | 99.3 / 244.1 |
| ilfd_power_mw | 0.943 | 0.798 | 0.840 | 0.955 | 0.903 | 0.977 |
| quad_deg | 90.00 | 90.00 | 90.00 | 90.00 | 90.00 | 90.00 |
| CPU s | 176.67 | 240.82 | 159.75 | 187.81 | 225.57 | 196.15 |

"40.00" is the bench's search limit (`SPAN_PCT`): the divider still locked there.
`swing_min_mv` is the least free-running swing over the run of matching codes (the codes between
the rule's lowest and highest match); `swing_picked_mv` is the locked swing at the picked code.
`trim_step_over_lock` is the largest step over the lock range measured at the picked code
(below + above). The six runs cost 1188 CPU-seconds (19.8 of the 20 CPU-minutes CI gives the
ilfd rows). Under the divider's own configuration, `signoff sim signoff/foyl_ilfd.toml ilfd
--corner ss --at rate=400` (the netlist holds `ilfd` alone; the bench adds bias, reg, ring, tap
and cml2cmos from `build/netlist/`) gave the same figures (lock 40.00 / 15.62 %, picked code 11).

## Fit of ωp, ωz and m/SL against the simulated range
Section 2.1: T(jω) = T0(1 − jω/ωz)/(1 + jω/ωp), ω0 = √(ωp·ωz); section 2.2: Δω ≈ m/SL,
SL = 2/(ωp + ωz). The bench fits T(jω) of stage I with the ring opened before its input pair
(driven about stage Q's output common mode, tails at their DC bias, code picked) twice:
- `ac_*`: the small-signal `.ac` at the balanced point, 0.1–5× the target;
- `ls_*`: at the ring's own amplitude (`ls_amp_mv`, stage Q's swing in the locked run), the
  fundamental of ip − in over that of the drive at 0.7, 0.85, 1, 1.2, 1.4 × the picked code's
  free-running frequency (a describing function), then the same least squares.
It also measures the opened stage's phase slope about f0 at that amplitude (`sl_meas_ns`, from
0.85 and 1.2 × f0) and prints m/SL against the target, with the fitted and the measured slope.

| figure | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| ac: T0 / fp MHz / fz MHz / err | -4.674 / -123.1 / 43521.4 / 0.016 | -9.366 / -38.9 / 25494.8 / 0.017 | -3.455 / -177.2 / 42589.6 / 0.017 | -5.260 / -112.4 / 37853.1 / 0.014 | -6.598 / -65.0 / 28093.9 / 0.012 | -5.212 / -150.8 / 52269.2 / 0.017 |
| ls: amplitude mV | 296.1 | 243.1 | 224.9 | 263.9 | 236.4 | 243.6 |
| ls: T0 / fp MHz / fz MHz / err | 3.121 / 94.5 / 6230.2 / 0.035 | 4.691 / 57.9 / 3210.6 / 0.015 | 1.995 / 144.3 / 1881.5 / 0.130 | 3.655 / 92.6 / 6199.7 / 0.034 | 5.674 / 56.5 / 3929.6 / 0.031 | 2.601 / 145.2 / 6969.1 / 0.078 |
| ls: √(fp·fz) MHz / free-running at the code MHz | 767.3 / 433.0 | 431.1 / 320.7 | 521.1 / 361.0 | 757.6 / 468.0 | 471.1 / 362.6 | 1005.8 / 561.9 |
| SL fit / measured, ns | 0.0503 / 0.1058 | 0.0974 / 0.1250 | 0.1571 / 0.2125 | 0.0506 / 0.0909 | 0.0799 / 0.0970 | 0.0447 / 0.0756 |
| m/SL fit / measured slope, % of target | 455.7 / 216.8 | 389.7 / 303.5 | 123.0 / 90.9 | 536.3 / 298.6 | 453.6 / 373.3 | 335.5 / 198.5 |
| simulated lock, mean of below and above, % | 36.41 | 26.41 | 39.22 | 40.00 | 27.81 | 33.75 |

Where the fit holds. The one-pole, one-zero form fits each response (`*_fit_err`, the rms
relative error: 1.2–1.7 % for `.ac`, 1.5–13 % at the ring's amplitude), but what it describes is
not section 2.1's stage:
- at the balanced point T0 (−3.5 to −9.4) and ωp (−39 to −177 MHz) are negative: the stage is
  regenerative there and ω0 = √(ωp·ωz) does not exist; the cross-coupled pair starts the ring
  (`docs/failures.md`, item 16). The zero it finds (25–52 GHz) is the input pair's gm/Cgd.
- at the ring's amplitude ωp is positive (57–145 MHz), the limiter's effect of section 2.1, but
  the fitted zero (1.9–7.0 GHz) lies far below gm/Cgd: it stands for lag that the one-pole,
  one-zero form does not have (not traced; the converters' inputs, the tail node and the load
  are the candidates). So √(ωp·ωz) lands 1.3–1.8× above the free-running frequency, and the
  fit's SL is 0.48–0.82 of the stage's measured phase slope.
- m/SL over-predicts the simulated range 2.3–13× with the measured slope (more with the fitted
  one), and it does not even rank the runs: the largest predictions (ss, 304–373 %) go with the
  narrowest simulated ranges (26–28 %). Section 2.2's φmax ≈ m holds for a small m and an
  injection that reaches the output at the weight of the DC current; here m is 0.4–0.9, the 2f
  current reaches the fundamental through the input pair's mixing at a half to a third of that
  weight (a soft to a hard switching pair). These two do not close a gap of 2.3–13×; what ends
  the simulated range was not traced.
The design therefore takes the lock range from the bench, never from m/SL (R22), and the fit is
reported as a description of the limit cycle's phase slope, not as a predictor.

## Open (see `docs/failures.md`, items 16–22, and the pending keys in the round-3 report)
- m is 0.38–0.91 over the six runs against 0.5–0.8 (in range only at tt 400 and ss 320): the tails
  have 0.07–0.10 V of headroom at vreg ≈ 1 V and the pair's own 2f common mode modulates them
  (item 20).
- The least free-running swing over the matching codes is under 150 mV at tt (147–149 mV) and ff
  (99–130 mV) (item 21).
- The largest trim step (the first, 16–18 %) is above a quarter of the lock range measured at the
  picked code at ss (0.29–0.31) and ff 400 (0.27) (item 22).
- The opened stage is regenerative at the balanced point (item 16); the fit of section 2.1 does
  not predict this divider's lock range.
- Tracking of the ring through vreg: not measured.

## Round 4: differential MIMs 8.5 → 7.8 µm for the new converters' load
The converters now slice the differential signal with a DC-coupled complementary pair
(`docs/design/cml2cmos.md`, round 4), which loads each output more than the AC-coupled inverters
did (tt, converter alone: 10.9 fF on `inp`, 91.0 fF on `inn`, against 8.1 fF each before). With
the MIMs at 8.5 µm the ss 400 run kept its band but code 15 free-ran at 339.4 MHz and
lock_above fell to 4.69 %; CLI and CLQ at 7.8 µm (about 20 fF less across each stage) take it back.
Runs: `signoff sim signoff/foyl.toml ilfd --corner C --at rate=400`, commit 806b663.

| figure | tt 400 | ss 400 |
|---|---|---|
| f free-running, code 0 / 8 / 15, MHz | 166.8 / 431.3 / 580.1 | 127.5 / 310.8 / 383.7 |
| matching codes / picked code | 3–15 / 9 | 8–15 / 11 |
| f free-running at the picked code, MHz | 464.1 | 360.3 |
| lock_below_pct / lock_above_pct | 40.00 / 40.00 | 40.00 / 13.75 |
| trim_step_over_lock | 0.214 | 0.303 |
| m | 0.721 | 0.870 |
| swing_min_mv / picked | 151.1 / 269.2 | 198.3 / 233.8 |
| quad_deg (ip − in against qp − qn) | 88.84 | 86.30 |
| ilfd_power_mw | 0.953 | 0.898 |
| CPU s | 106.95 | 155.64 |

The lock rows hold at tt and ss 400 (ss lock_above 13.75 % against 12, 15.62 % before). The
divider's own quadrature is no longer 90.00°: the converters load `ip` and `in` (and `qp`, `qn`)
unequally. Not run with these sizes: ff 400 and the 320 and 360 MHz points.

The other four points, on commit 1ad744a's sources (the same divider and converters), by
`signoff sim signoff/foyl.toml ilfd --corner C --at rate=R -j 1`:

| figure | tt 320 | ss 320 | ff 320 | ff 400 |
|---|---|---|---|---|
| matching codes / picked code | 2–14 / 8 | 5–15 / 10 | 0–8 / 4 | 1–15 / 8 |
| lock_below_pct / lock_above_pct | 32.19 / 40.00 | 29.06 / 21.25 | 33.75 / 40.00 | 24.69 / 40.00 |
| trim_step_over_lock | 0.238 | 0.322 | 0.245 | 0.279 |
| m | 0.494 | 0.757 | 0.378 | 0.389 |
| swing_min_mv / picked | 151.1 / 307.3 | 173.9 / 248.2 | 117.8 / 242.6 | 54.4 / 258.2 |
| quad_deg (ip − in against qp − qn) | 91.18 | 85.34 | 92.68 | 92.30 |
| ilfd_power_mw | 0.943 | 0.797 | 0.875 | 1.012 |

The lock rows hold at all six points. The unequal load turns the divider's own quadrature by up
to 4.7° (ss 320), which the quadrature row (tt 400 only) does not see; the least free-running
swing at ff 400 fell from 99.3 to 54.4 mV (code 1). Both are on the pending list (conv-load,
ilfd-swing).
