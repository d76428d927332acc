# ilfd — injection-locked two-stage ring divider (round 5)

Ports: `injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss` (schematic `xschem/ilfd.sch`, symbol
`xschem/ilfd.sym`, unchanged). After "A 11-15 GHz CMOS ÷2 frequency divider for broad-band I/Q
generation" (Tedesco, Bonfanti, Panseri, Lacaita), sections 2.1 and 2.2. Round 5 answers design
review R26, R29 and R32–R35: pairs and tails sized for the quadrature budget, the load capacitor
given up to the larger gates, the paper's m measured on the opened stage, the injection buffered
inside the cell. Rounds 3 and 4 (the first DC-tail cut and its 7.8 µm load MIMs) are recorded in
`docs/failures.md`, ilfd items 16–25, and in this file's history.

## Topology
Two equal stages on `vreg`, each: res_high_po loads R1, R2; an lvt input pair M1, M2 on tail
`ti`; an lvt cross-coupled pair M3, M4 on its own DC tail `tc`. No load MIM: the gates of the
larger pairs and the converters' inputs are the load (R34). Stage I takes Q crossed (the loop's
one inversion), stage Q takes I straight, so Q lags I by 90°. Every output node sees the same
devices: one gate of the other stage's input pair, one gate and one drain of its own
cross-coupled pair, one drain of its own input pair, one load and one 6 fF wire load (R27, R28,
inside this cell).

Each input-pair tail is a bank of mirror units (nfet_01v8 W 12 L 1, 15 µA each from the diode MD,
W 8 L 1 at `ib` = 10 µA) whose common gate `vg` is biased from `ib` through RB (21 kΩ) and
AC-coupled by CC to a buffer: two lvt inverters on `vreg` (W 2 / 6, then W 8 / 24; PMOS L 0.35)
take the ring's output (`injp` for stage I, `injn` for stage Q), so the ring sees one small
inverter gate and the coupling capacitor is driven rail to rail on `vreg` (R35). The 4-bit trim
switches units of that same bank (6 base units plus 1, 2, 4, 8 behind switches MS0..MS3, W 3 µm
a unit): every unit carries DC and injection alike, so m does not depend on the code; the input
pair's current runs from 90 to 315 µA over the codes. The cross-coupled tail is 9 units (135 µA),
DC only.

| device | size | reason |
|---|---|---|
| R1, R2 (each stage) | res_high_po W 2.85 L 10.5, 29.9 µm², 1.34 kΩ (tt, `.ac` at 100 MHz) | R23 asks ≥ 20 µm²; 2.15 kΩ ÷ 1.6 so that code 15 at ss 400 free-runs 22.5 % above the target with the larger gates (R34); L 10 left ff 400 at 147 mV free-running (scratch), longer costs ss 400's speed |
| M1, M2 | nfet_01v8_lvt W 72 L 0.45, 4 fingers, 32.4 µm² | 13.5× the first cut's 2.4 µm² (R26, R33: σ of the pairs 0.5° between I and Q); W/L 160 keeps Vgs low for the tail's headroom |
| M3, M4 | nfet_01v8_lvt W 48 L 0.45, 4 fingers, 21.6 µm² | 14.4× the first cut's 1.5 µm²; regenerative at balance so the ring starts, then the limiter |
| MC | 9 units, 135 µA | 12 units (180 µA) carry V1 but no injection: m_paper 0.10 (item 26); 8 units: ff under 150 mV (item 31) |
| MB, MU0..MU3 | 6 + 1, 2, 4, 8 units on `vg` | input-pair tail 90–315 µA: the 16 codes span about 3× in frequency |
| unit, MD | nfet_01v8 W 12 L 1 (12 µm², 3× the first cut's unit); MD W 8 L 1 | about 15 µA a unit (14.2 µA at Vds 0.2 V, tt `.op`) for the 1.5× current; L 1 for matching |
| MS0..MS3 | nfet_01v8 W 3, 6, 12, 24, L 0.15 | switches, gates at vdd logic; the same drop a unit |
| MNA, MPA | lvt W 2 L 0.15 / W 6 L 0.35 | first buffer inverter: the ring's load; standard-Vt devices had a dead band at ff (item 29) |
| MNB, MPB | lvt W 8 L 0.15 / W 24 L 0.35 | second inverter, 4× the first: drives CC in series with the unit gates |
| CC | MIM 7 × 7 µm | 5.5 µm kept the least tail current at or above 20 % of DC (R32) but ss 320 locked only 9.38 % above (item 32); 7 µm takes the lock rows, the least current falls to 12.1 % at ss 400 |
| RB | res_high_po W 0.35 L 20, 21 kΩ | gate bias; with about 1.6 pF of gates a 5 MHz high-pass, far below 2f |

Every device carries its junction areas and perimeters (the kit's symbols compute them). Gate
area (W·L·mult summed over the schematic): 966.5 µm² against 308.6 µm² in the round-4 divider
(bb72d23): pairs 216.0 against 15.6 (13.8×), tail units and diode 728.0 against 284.0, switches
13.5 against 9.0, buffers 9.0 (new).

## Measurements (bench `benches/ilfd.py`)
- The drive (R43): `injp` and `injn` are the ring's `op` and `on`, driven by a copy of the ring
  opened before its last stage (`ring_open`: every MOS with its gate on p2 or n2 and its drain on
  op or on, the stage's base inverter and its band fingers, gated from two new ports; made from
  the ring's netlist at run time, and by `make netlists` for the tap bench), in the band the ring
  bench picked, on its own vreg source at the bench's vreg. Its inputs take ideal pulses with the
  ring bench's own 10–90 % edge at p2 (`edge_cut_ps`, measured in the same lock-vctrl run as
  `edge_ps`), so `op` and `on` carry their whole load as in the loop: the ring's next stage with
  its fingers, the last stage's couplers, the tap's dummy on `on`, the tap's input on `op` (its
  samplers' input networks on the divider's outputs), the divider's injection inverters and 12 fF
  of route each. The bench holds only what that load is made of (`ring_lean`, `tap_in`; The drive
  cut to its node's load, below): of the ring, the last stage, the next one whole (so p1 / n1
  swing as in the loop) with its couplers, the gates of the one after it on p1 / n1 as gate
  loads, the dummy; of the tap, its input networks with what sets their DC and, as gate loads, the gates
  their inner nodes drive. Every sweep and phase step is in the pulses ahead of the stage. The divider and the converters
  take their currents from the real bias on a supply of its own (`ib_ilfd`; `ib_conv`'s 20 µA
  shared by the two converters as in the part, the Q converter's input diode standing for it
  where a deck holds the I converter alone), where ideal 10 µA sources stood before. The lock run at the picked code
  prints `op` as the divider gets it: `edge_op_ps` (its median 10–90 % rise) and `duty_op_pct`.
- Free-running: tails at their DC bias (the buffers static: the stage's inputs held, `injp` low
  and `injn` high), a 0.5 ns
  kick, counted 30–110 ns, for every code; span, steps and the least swing over the run of
  matching codes.
- The sequencer's rule (`model/trim.py`) at exactly the target picks the code; the lock run there
  gives the quadrature (`quad_deg`, no mismatch, with the converters on the outputs), duty, power
  and the input-pair tail current over the cycle: its DC, its least value and the least as a
  share of DC (`itail_min_pct`, R32); `m_tail` is that current's 2f over DC (the old `m`, R29).
- `m_paper`, `phi_max_deg` (section 2.2, R29): stage I opened before its input pair and driven by
  a sine at the target with the locked amplitude and common mode of stage Q's outputs (the lock
  run at the picked code); once with the buffers static (V1), then with the ring's drive (the
  stage's input pulses) at 2f
  delayed in twelve steps of 30° of 2f, each after 60 ns for the AC coupling. m = |v2|/|V1|, with
  v2 the part of the output phasor that turns once as the injection's phase turns once (either
  sense), and φmax the largest phase the injection adds to V1 over the twelve. `quad_gain` is
  (1 + m)/m, equation 3 at α = 0.
- Lock range: on a grid of 0.3125 % (40 % / 128, the last bracket of CI run H's search, which
  went out from 40 % by 20 % and halved while wider than 0.5 %), from a first test 6 grid steps
  (1.9 %) past the guess that the rule's own tests give (below: the picked code's free-running
  frequency over that of the first code above the matching ones; above: over that of the lowest
  matching code), then 5 % steps out while it locks or 2.5 % steps in while it does not, to a
  bracket, which is then split at 0.6 of its width from its locked end down to one grid step.
  Where lock holds up to the edge and not past it, it returns the grid point the old search
  returned, in 10 tests a side or fewer. It never clips: a lock still held at 95 % below or 300 %
  above fails the run.
- Lock tests (the rule's and the edge search's) are judged from 60 to 160 ns; the picked code's
  own run, which gives the quadrature, duty, tail current and power, keeps 60 to 260 ns. A test
  halts at 67, 70, 75, 80, 90, 105, 120 and 140 ns and stops there once its I edges have drifted a
  quarter turn against the injection since 60 ns: the span only grows with the window and fails
  the test on its own, so the verdict is the whole run's.
- The tests of one search run in one ngspice (pipe mode), each an `alter` of the trim switches'
  sources and the drive's pulses and a `tran`: the free runs, the rule's tests with the picked
  code's run, each side's edge search and the opened stage's runs, two sessions at a time.
- The fit of section 2.1 (`ac_*` at the balanced point, `ls_*` at the ring's amplitude), as in
  round 3, with m/SL now from `m_paper` (`lock_pred_*`).

## Figures
Runs: `signoff sim signoff/foyl.toml ilfd --corner C --at rate=R -j 1`, on 29c28f2
(schematic and bench as committed there; the ring's point measured with this divider as its load; `ib` an ideal
10 µA; both of today's converters as load). `swing_min_mv` is the least free-running swing over
the run of matching codes; `trim_step_over_lock` the largest step over the lock range at the
picked code (below + above). CPU: the run's `cpu_seconds`.

| figure | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| ring band / vreg V / edge ps | 3 / 1.0079 / 478.6 | 6 / 0.9621 / 412.3 | 1 / 1.0711 / 521.1 | 5 / 0.9823 / 360.6 | 7 / 1.0089 / 336.2 | 2 / 1.0611 / 416.6 |
| f free-running, code 0 / 8 / 15, MHz | 212.9 / 479.1 / 613.1 | 184.9 / 391.8 / 465.9 | 239.1 / 555.7 / 742.8 | 212.8 / 475.8 / 602.0 | 184.8 / 400.4 / 489.9 | 238.9 / 554.9 / 740.8 |
| trim_span | 2.879 | 2.520 | 3.107 | 2.829 | 2.650 | 3.100 |
| trim_step_max_pct / min | 18.87 / 2.48 | 18.17 / 1.28 | 18.61 / 3.09 | 18.80 / 2.23 | 18.34 / 1.54 | 18.59 / 3.07 |
| matching codes (tests) | 1–8 (7) | 3–7 (5) | 0–9 (7) | 3–9 (7) | 5–14 (7) | 1–11 (7) |
| picked_code | 4 | 5 | 4 | 6 | 9 | 6 |
| f free-running at the picked code, MHz | 363.0 | 331.4 | 410.6 | 423.4 | 418.4 | 486.3 |
| lock_below_pct / lock_above_pct | 36.88 / 44.38 | 25.31 / 22.50 | 31.88 / 72.19 | 34.06 / 29.38 | 15.00 / 22.50 | 35.31 / 56.88 |
| trim_step_over_lock | 0.232 | 0.380 | 0.179 | 0.296 | 0.489 | 0.202 |
| m_paper / phi_max_deg | 0.231 / 17.5 | 0.179 / 13.1 | 0.249 / 20.2 | 0.212 / 14.9 | 0.171 / 12.4 | 0.245 / 18.2 |
| (1 + m)/m | 5.33 | 6.60 | 5.02 | 5.71 | 6.86 | 5.07 |
| m_tail (the old m) | 0.653 | 0.879 | 0.441 | 0.919 | 0.956 | 0.609 |
| tail current DC / least µA (least %) | 157.5 / 47.3 (30.1 %) | 167.7 / 32.9 (19.6 %) | 159.2 / 69.3 (43.5 %) | 184.4 / 29.5 (16.0 %) | 225.7 / 27.3 (12.1 %) | 190.2 / 60.8 (32.0 %) |
| swing_min_mv / swing_picked_mv | 190.0 / 309.4 | 231.2 / 327.6 | 156.1 / 285.5 | 190.0 / 287.7 | 238.4 / 346.5 | 155.9 / 289.8 |
| ilfd_power_mw | 1.476 | 1.441 | 1.555 | 1.645 | 1.764 | 1.772 |
| quad_deg (today's converter) | 90.09 | 88.10 | 90.67 | 88.28 | 86.47 | 89.98 |
| duty I / Q % | 49.51 / 49.36 | 50.24 / 51.26 | 50.07 / 49.57 | 49.65 / 50.53 | 50.75 / 52.85 | 49.72 / 49.52 |
| ac: T0 / fp MHz / fz MHz / err | -3.379 / -151.7 / 5219.2 / 0.055 | -3.951 / -115.0 / 4315.5 / 0.055 | -3.533 / -163.9 / 6738.1 / 0.059 | -4.113 / -143.4 / 5626.7 / 0.060 | -5.329 / -110.5 / 5480.8 / 0.062 | -4.264 / -157.6 / 7157.4 / 0.065 |
| ls: amplitude mV | 281.8 | 297.1 | 265.9 | 261.4 | 311.9 | 266.9 |
| ls: T0 / fp MHz / fz MHz / err | 2.131 / 121.5 / 1502.0 / 0.032 | 2.615 / 102.0 / 1405.6 / 0.026 | 1.844 / 146.2 / 1761.9 / 0.031 | 2.601 / 124.8 / 1931.0 / 0.026 | 2.896 / 121.9 / 2044.9 / 0.021 | 2.050 / 156.4 / 2300.9 / 0.026 |
| ls: √(fp·fz) MHz | 427.3 | 378.6 | 507.5 | 491.0 | 499.2 | 600.0 |
| SL fit / measured, ns | 0.1961 / 0.2386 | 0.2111 / 0.2505 | 0.1668 / 0.2135 | 0.1548 / 0.1837 | 0.1469 / 0.1822 | 0.1295 / 0.1634 |
| m/SL fit / measured slope / φmax over measured slope, % of target | 58.6 / 48.2 / 63.6 | 42.1 / 35.5 / 45.3 | 74.2 / 57.9 / 82.3 | 54.6 / 46.0 / 56.3 | 46.2 / 37.3 / 47.1 | 75.4 / 59.8 / 77.2 |
| simulated lock, mean of below and above, % | 40.62 | 23.91 | 52.03 | 31.72 | 18.75 | 46.09 |
| CPU s | 268.16 | 235.62 | 327.55 | 264.35 | 231.83 | 291.94 |

Free-running frequency of every code, MHz (the same runs):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 400 | 184.8 | 218.8 | 250.9 | 281.0 | 309.0 | 335.0 | 358.8 | 380.6 | 400.4 | 418.4 | 434.7 | 449.3 | 462.2 | 473.2 | 482.5 | 489.9 |
| ff 400 | 238.9 | 283.4 | 327.0 | 369.3 | 410.2 | 449.2 | 486.3 | 521.5 | 554.9 | 586.3 | 616.0 | 644.0 | 670.4 | 695.3 | 718.8 | 740.8 |

Code 15 at ss 400 free-runs at 489.9 MHz, 22.5 % above the target (R34 asks 15 %, leaving about
7 % for the layout's routes). The picked code is 9 at ss 400 and 6 at ff 400 (5 and 4 at 320).
The divider draws 1.44–1.77 mW from vdd at the picked code (buffers included), under 2.5 mW.

## Fit of ωp, ωz, m/SL and (1 + m)/m against the simulated range
Section 2.1: T(jω) = T0(1 − jω/ωz)/(1 + jω/ωp), ω0 = √(ωp·ωz); section 2.2: Δω ≈ m/SL,
SL = 2/(ωp + ωz), φmax ≈ m; equation 3: dα = dφ·(1 + m² + 2m cos α)/(m(m + cos α)), (1 + m)/m at
α = 0. The `ac_*` and `ls_*` rows fit stage I opened as in round 3; `lock_pred_*` take m_paper.
- At the balanced point the stage is regenerative (T0 −3.4 to −5.3, ωp/2π −110 to −164 MHz): ω0 does
  not exist there; the cross-coupled pair starts the ring (item 16).
- At the ring's amplitude the pole is positive (102–156 MHz) and the fitted zero 1.4–2.3 GHz;
  √(fp·fz) lands 1.14–1.24× above the free-running frequency at the picked code, and the fit's SL is
  0.78–0.84 of the stage's measured phase slope.
- m_paper/SL with the measured slope is 1.11–1.99× the simulated mean range (round 3, with the
  old m: 2.3–13×); it ranks the corners (ff, tt, ss) but not the two rates within ss or ff. φmax in
  radians is 1.23–1.42× m_paper, so φmax/SL over-predicts a little more; Fig. 2's φmax ≈ m is
  for a small m. The simulated range is asymmetric (ss 400: 15.00 % below, 22.50 % above) where
  m/SL is symmetric; the largest miss, ss 400, is the narrowest side.
- (1 + m)/m is 5.0–6.9: the quadrature's sensitivity to a stage's frequency error is twice what
  the budget's 3 took. The `iq` split at each corner, which these would be compared with, is not
  run yet (part 4).
So the fit now describes the divider to within a factor of two and is a fair guide to
its trends; the lock rows are still taken from the bench (R22).

## What the ring sees (R35)
Each ring output drives one first-stage buffer inverter: 7.6–18.3 fF at 800 MHz (tt, vreg 1.0 V,
`.ac` of the cell with `injp` held at 0, 0.5 and 1.0 V; scratch deck), against the round-4
divider's 3.5 µm MIM in series with about 0.4 pF of unit gates (about 25 fF, an estimate). Ring
bench with this divider as its load, `signoff sim signoff/foyl.toml ring --corner ss --at
temp=-40,125 -j 1` (on 29c28f2): band_high 1367.8 MHz at −40 °C and 1165.2 MHz
at 125 °C (README, before: 1279 / 1114), band_low 57.6 / 106.1 MHz, band_overlap at least
111.8 %. Not run: the ring bench at tt and ff.

## The drive through the ring's last stage (R43)

Before R43 the bench drove `injp` and `injn` from ideal complementary pulses with the ring's swing
and op's edge (`edge_ps`); now from the ring's last stage with the node's whole load (Measurements,
the first item). Before: CI run Q (73a695f; the divider, ring, tap and converters as on this
branch's base 374be1a). After: `signoff sim signoff/foyl.toml ilfd --corner C --at rate=R -j 1
--out /work/runs/ringdrive/b_foyl_CR` and `signoff sim signoff/foyl_ilfd.toml ilfd --corner ss
--at rate=400 -j 1` on b7741a1, and foyl_ilfd at ss 320 on b7741a1's benches less its
`edge_op_ps` and `duty_op_pct` lines (the run began before they were added; the circuit and every
other line the same), on a machine shared with other runs; every run on the drawn divider
(`cells.spice` reads "* ilfd, extracted by the project"). Cells "before → after"; the ring's point
(band, vreg, `edge_ps`) is the same run on the same ring in both.

| figure | tt 320 | tt 400 | ss 320 | ss 400 | ff 320 | ff 400 | foyl_ilfd ss 320 | foyl_ilfd ss 400 |
|---|---|---|---|---|---|---|---|---|
| ring band | 3 | 5 | 7 | 7 | 1 | 2 | 7 | 7 |
| vreg V | 1.0270 | 1.0000 | 0.9407 | 1.0272 | 1.0940 | 1.0835 | 0.9407 | 1.0272 |
| op's edge on the ring bench, ps (`edge_ps`) | 509.4 | 385.9 | 420.5 | 360.6 | 547.4 | 437.0 | 420.5 | 360.6 |
| p2's edge on the ring bench, ps (`edge_cut_ps`, the pulses') | 384.5 | 280.9 | 310.8 | 265.6 | 423.4 | 333.5 | 310.8 | 265.6 |
| op's edge as the divider gets it, ps (`edge_op_ps`) | 525.7 | 387.6 | 410.6 | 358.7 | 550.2 | 435.4 | — | 358.7 |
| op's duty, % (`duty_op_pct`) | 48.63 | 47.81 | 51.72 | 50.20 | 47.10 | 46.67 | — | 50.20 |
| picked_code | 4 → 5 | 7 → 8 | 7 → 7 | 11 → 11 | 4 → 5 | 6 → 7 | 7 → 7 | 11 → 11 |
| matching codes | 1–8 → 2–9 | 4–11 → 4–13 | 4–10 → 4–11 | 7–15 → 7–15 | 0–9 → 0–10 | 2–11 → 2–12 | 4–10 → 4–11 | 7–15 → 7–15 |
| **lock_below_pct** | 43.12 → 37.81 | 30.31 → 27.50 | 14.06 → 16.56 | 17.81 → 20.00 | 39.06 → 33.44 | 41.25 → 36.88 | 14.06 → 16.56 | 17.81 → 20.00 |
| **lock_above_pct** | 31.56 → 35.62 | 23.12 → 24.69 | 16.56 → 16.88 | 17.19 → 15.94 | 58.12 → 57.81 | 43.75 → 42.19 | 16.56 → 16.88 | 17.19 → 15.94 |
| quad_deg | 90.48 → 90.46 | 90.52 → 90.27 | 90.49 → 90.42 | 90.37 → 90.36 | 90.11 → 90.15 | 90.27 → 90.30 | 90.49 → 90.42 | 90.37 → 90.36 |
| m_paper | 0.245 → 0.241 | 0.212 → 0.210 | 0.144 → 0.146 | 0.157 → 0.159 | 0.258 → 0.259 | 0.254 → 0.256 | 0.144 → 0.146 | 0.157 → 0.159 |
| itail_min_pct | 16.5 → 18.1 | 10.2 → 12.1 | 17.1 → 17.6 | 12.5 → 13.0 | 31.7 → 36.6 | 15.7 → 17.0 | 17.1 → 17.6 | 12.5 → 13.0 |
| duty I / Q % | 49.72 / 49.73 → 49.70 / 49.71 | 49.67 / 49.67 → 49.66 / 49.68 | 49.88 / 49.89 → 49.87 / 49.88 | 49.87 / 49.88 → 49.87 / 49.88 | 49.67 / 49.66 → 49.65 / 49.66 | 49.60 / 49.60 → 49.60 / 49.60 | 49.88 / 49.89 → 49.87 / 49.88 | 49.87 / 49.88 → 49.87 / 49.88 |
| swing_picked_mv | 285.9 → 300.4 | 279.5 → 286.2 | 323.9 → 315.9 | 341.0 → 329.4 | 283.6 → 294.9 | 277.3 → 284.5 | 323.9 → 315.9 | 341.0 → 329.4 |
| ilfd_power_mw | 1.571 → 1.624 | 1.800 → 1.848 | 1.550 → 1.551 | 1.940 → 1.936 | 1.682 → 1.737 | 1.918 → 1.973 | 1.550 → 1.551 | 1.940 → 1.936 |
| trim_step_over_lock | 0.255 → 0.261 | 0.355 → 0.365 | 0.589 → 0.543 | 0.532 → 0.521 | 0.195 → 0.208 | 0.223 → 0.240 | 0.589 → 0.543 | 0.532 → 0.521 |
| CPU s (cpu_seconds.txt) | 280.45 → 725.65 | 306.48 → 745.55 | 250.81 → 654.47 | 271.76 → 746.66 | 337.11 → 979.03 | 335.72 → 1010.39 | 246.37 → 722.73 | 284.82 → 724.80 |

The foyl_ilfd ss 320 run printed no `edge_op_ps` or `duty_op_pct` (above); foyl's ss 320 run, the
same deck, gives them.

- The stage gives op the ring's own edge: `edge_op_ps` is within 3.2 % of the ring bench's
  `edge_ps` at every point, from pulses of the ring's p2 edge (`edge_cut_ps`, 23–27 % faster than
  op's, since p2 carries only the last stage's gates and its couplers). R43's scratch copy read op's
  edge 389 ps at ss 400 (the edge of its pulses at the cut is not recorded there); here 358.7 ps
  against the ring bench's 360.6. op's duty at vreg / 2 is
  46.7–51.7 %: the stage's pull-up and pull-down are not matched, which the ideal pulses (50 %)
  did not show.
- Every lock row holds: the least is 15.94 % above at ss 400 (17.19 before); the rows move from
  −5.62 (ff 320 below) to +4.06 points (tt 320 above), most at tt and ff, where the ranges are
  widest. At ss the locked rows on the drawn divider (foyl_ilfd) move by +2.50 / +0.32 points at
  320 (below / above) and +2.19 / −1.25 at 400; foyl's ss runs, on the same drawn divider (signoff
  labels them "schematic", pending `values-netlist-label`), read the same.
- The picked code moves one up at tt 320, tt 400, ff 320 and ff 400 and stays at ss (the rule's
  tests at the target see a slightly different drive); quad_deg moves within 0.25° (90.15–90.46°
  after, 90.11–90.52° before), m_paper and the tail floor a little (pending `ilfd-m`,
  `ilfd-tail-floor`, `ilfd-quad` and `ilfd-step` keep CI run K's figures).
- CPU: the six foyl points 4861.8 CPU-s (81.0 CPU-minutes) against 1782.3 (29.7) in run Q,
  foyl_ilfd's two 1447.5 (24.1) against 531.2 (8.9): 2.4–3.0 times a point (a shared machine here,
  CI's own load in run Q; docs/failures.md, ilfd item 34; pending `ilfd-cost`); since cut to the
  node's load (below).
- Not run: the iq and loop benches (they hold the whole ring and need no driver), the divider under
  mismatch with this drive.

### The drive cut to its node's load (cost)

R43's drive held the whole opened ring (108 MOS) and the whole tap (77 MOS, its divide-by-two,
samplers, latches and buffers) for the load of `op` and `on`; a point cost 2.4–3.0 times the ideal
pulses' (failures, ilfd item 34). The bench now holds only what that load is made of, each
cut made from the blocks' own netlists at run time (`benches/ilfd.py`: `lean_ring`, `lean_tap`):
- `ring_lean` (the ring's stages by its netlist: 1 op → p1, 2 p1 → p2, 3 p2 → op): stage 3, the
  last, whole (base inverter, band fingers and their switches, on dp / dn); stage 1 whole, so p1 /
  n1 swing as in the loop and its gates' Miller share on op / on is the loop's, with its couplers
  and 7 fF wires; stage 2 only as its gates on p1 / n1 (drain and source on its bulk: a gate load,
  the capacitance it puts on p1 with its swing); the couplers between op and on; the dummy on on.
  p2 / n2, which in the opened ring stage 2 drives for its couplers only, go with them and stage
  2's band switches. The band fingers that are on (or off)
  at the ring's band are one chain of their summed multiplicity (their inner nodes carry equal
  voltages: an exact merge, the kit's `mult` only scaling mismatch): 108 MOS → 92, 52 at band 7
  and 68 at bands 2 and 5.
- `tap_in`: the tap's input on op (the 7 × 7 µm MIM, RF's self-bias, the first inverter with its
  power-down switches and their gate, the second inverter as x1's load) and its samplers' input
  networks on ip / in / qp / qn (the 4.5 µm MIMs, the bias vb with its divider and MIM, the preamp
  pairs with their loads and tail resistors); as gate loads the gates these inner nodes drive (the
  divide-by-two's clock gates on cl, the comparators' input gates on the preamps' drains). The
  tap's out, q0 and q1 and out's 21 fF route go: no node is left that only a capacitor holds.
  77 MOS → 22 (13 and 9 gate loads), its 19 resistors and MIMs kept.
- Every inner node of both has a DC path (`floating`, checked at run time and in
  tests/test_ilfd_netlist.py).

The load is the same (one lock test, ss 320, code 7, 640 MHz, 160 ns, decks from the bench's own
circuit, scratch): op's 10–90 % rise 410.8 → 411.2 ps, fall 271.3 → 271.2 ps, dp-to-op delay
235.6 → 236.2 ps, duty 51.71 → 51.66 %, the divider's I output within 0.2 mV of the whole drive's
at every point and its phase against the injection 0.8944 → 0.8940 turn. Without stage 2's
gate loads p1 / n1 ran faster and op's fall read 285.8 ps, its delay 242.4 ps and the I
output 5.3 mV off: they stay. On the same test ngspice's own counts (`rusage`): transient load
time 16.5 s with the whole drive, 11.4 with the cut one (unmerged), 9.0 without the tap's input,
5.9 on the ideal pulses; 1788 / 1388 / 1247 / 754 equations; 7385 / 7261 / 7205 / 7399 points.
CPU of one lock test, run side by side (pairs on the shared machine, user seconds): ss 320 code 7
whole 25.03 against cut 11.75 at trtol 7 and 14.60 at trtol 1 (merged); tt 400 code 8, 615 MHz,
whole 26.02 against cut 14.86 (trtol 1).

trtol: with the default 7 the run that stopped at ss 400 (code 7, +25 %; failures, ilfd item 28) now
ends, and the ss 320 test reads as at trtol 1 on 12 % fewer points; but a whole bench at trtol 7
(scratch `signoff sim` runs on 7d6f412) moved tt 400's lock_below_pct from 23.12 to 22.81: the
test at 23.125 % below (code 8) holds lock at trtol 1 with the whole drive and the cut one (drift
0.009 / 0.014 turn) and slips at trtol 7 with either (0.46 / 0.48). The tolerance, not the load,
moved it, so trtol 1 stays.

Before (df724a7) and after (bfd7647), `cd /work/wt/ilfdlean && /usr/bin/time -f "%U %S %e" signoff
sim signoff/foyl_ilfd.toml ilfd --corner ss --at rate=R -j 1 --out DIR` for ss 320 and ss 400
and the same on signoff/foyl.toml at tt 400, one after another on the shared machine (load 7–11
of 8 from other runs); CPU is the run's `cpu_seconds`:

| figure | ss 320 (foyl_ilfd) | ss 400 (foyl_ilfd) | tt 400 (foyl) |
|---|---|---|---|
| ring band, vreg V, op's edge on the ring bench ps (`edge_ps`) | 7, 0.9407, 420.6 | 7, 1.0271, 360.5 | 5, 1.0000, 385.8 |
| op's edge as the divider gets it, ps (`edge_op_ps`) | 410.5 → 410.8 | 358.7 → 358.7 | 387.4 → 387.4 |
| op's duty, % (`duty_op_pct`) | 51.72 → 51.66 | 50.16 → 50.16 | 47.79 → 47.78 |
| picked_code, matching codes | 7, 4–11 → the same | 11, 7–15 → the same | 8, 4–12 → the same |
| **lock_below_pct / lock_above_pct** | 16.56 / 16.56 → the same | 20.00 / 15.94 → the same | 23.12 / 25.31 → the same |
| quad_deg | 90.44 → 90.43 | 90.34 → 90.34 | 90.28 → 90.28 |
| m_paper, itail_min_pct | 0.147, 17.6 → the same | 0.160, 13.0 → the same | 0.201, 11.6 → the same |
| ilfd_power_mw, conv_power_mw | 1.545, 0.465 → the same | 1.929, 0.486 → the same | 1.911, 0.543 → the same |
| duty I / Q % | 49.87 / 49.89 → the same | 49.88 / 49.89 → the same | 49.65 / 49.66 → the same |
| figures printed the same, of 80 | 74 | 80 | 78 |
| cpu_seconds | 807.45 → 427.41 | 603.63 → 538.35 | 694.67 → 592.62 |
| `time`: user + sys, wall s | 811.3, 565.5 → 430.1, 297.5 | 606.9, 418.9 → 541.5, 374.7 | 698.1, 469.6 → 595.8, 398.5 |

The other figures that moved: ss 320 ls_t0 2.757 → 2.756, ls_fz_mhz 1297.8 → 1298.1,
lock_pred_meas_pct 26.0 → 26.1; tt 400 ls_f0_mhz 501.2 → 501.1. Every free-running frequency and
swing, every rule and edge test's verdict, and the edge searches' tests are the same at the three
points. op's edge as the divider gets it is within 0.3 ps of the whole drive's (410.8 / 358.7 /
387.4 ps, against the ring bench's 420.6 / 360.5 / 385.8), its duty within 0.06 points.

CPU: the three points ran one after another among other runs, and a run's CPU moved with the
machine's load as much as with the drive: from the files' times, at ss 320 each part of the run
(free runs, rule, picked run, stage, searches) took 45–54 % less wall time, at ss 400 and tt 400
4–23 % less, with the same simulations in each (ss 400's two reruns aside, below). The pair of lock tests run side by side (above:
25.0 → 14.6 and 26.0 → 14.9 CPU-s, 42–43 % less) is the cut's own measure.

At ss 400 after the cut the free run of code 3 and the rule's test at code 3 failed in their
sessions (dynamic gmin stepping: "singular matrix: check node xci.vab", the I converter's duty
loop; then "too many iterations without convergence") and ran alone, as the bench does with a
void session run (Session); alone they converged and printed the whole drive's figures. The two
sessions were opened again (`s_free0_2`, `s_rule_2`), part of that point's CPU.

With KLU as well (benches/spice.py, merged with the cut at f403f4a): `signoff sim signoff/foyl.toml
ilfd --corner tt --at rate=400 -j 1` and `signoff sim signoff/foyl_ilfd.toml ilfd --corner ss --at
rate=400 -j 1`, side by side at a load of 6–8 on 8 cores, printed every figure of the table's tt 400
and ss 400 columns again (codes, lock rows, quad_deg, m_paper, itail_min_pct, powers) in 520.2
and 444.6 CPU-s (cpu_seconds) against 592.6 and 538.4 on bfd7647.


## Cost
The six `ilfd` runs took 1620 CPU-seconds (27.0 CPU-minutes; 232–328 s a point), against the 30
the Budgets give the bench. `trtol=1` (item 28) and the twelve opened-stage runs of m_paper are in
that figure.

### The cut for CI (after run H)
In CI run H (commit 92579e6) the six points took 475–671 CPU-s (57 CPU-minutes). From the file
times of its run folders, ss 400 spent its time in 16 edge tests (8 a side, 260 ns each), 8 lock
tests of the rule, 16 free runs, 5 ring runs and 19 opened-stage runs, in that order.
- Lock tests (rule and edge search) now run 60 + 100 ns instead of 60 + 200 ns. Judged again over
  shorter windows from run H's own waveforms (all 141 lock tests of the six points: 44 of the
  rule, 97 of the edge searches), every judgement stands from 60 + 60 ns on; settling of 30 or
  40 ns changes 18 or 12 of them (a locked test next to an edge still pulling in), so the 60 ns
  stays. A beat of 10 MHz or more turns a full turn in 100 ns (known-answer test
  `test_lock_test_window_of_a_search_test`); after Adler's equation, as section 2.2 uses it, a
  steadier beat hides only within d = (10 MHz)² / (2 e f²) of an edge e at target f: 0.17 % at
  ss 400's 18.44 %, 0.23 % at ss 320's 21.25 %, under the search's 0.3125 % for any edge over
  15.6 % at 320 MHz or 10 % at 400 (the 200 ns window: a quarter of these).
- The picked code gets its own 60 + 200 ns run (`picked<code>`), the run that gave quad_deg, duty,
  drift_picked_turns, the tail current and the power before: those figures come from the same
  deck as before.
- The edge search starts from the rule's guess on the old search's 0.3125 % grid (Measurements):
  on run H's twelve edges it takes 83 tests against 97 and returns the same figures
  (`test_edge_search_from_the_rule_guess_costs_fewer_tests`).
- Not cut: the free runs (counting 30–70 or 30–90 ns instead of 30–110 moves f_free by up to 1.3
  and 0.6 MHz, against its printed 0.1 MHz: the frequency still drifts after the kick), the
  opened-stage runs (taken after 50 ns of coupling instead of 60, run H's waveforms give m_paper
  0.003–0.005 and φmax 0.5–0.7° higher, against printed 0.001 and 0.1°), the time steps (R19) and
  the ring point (benches/measure.py, not this bench's).

Before and after, ss 400, one run at a time on 2 cores (the machine shared with
other runs, load 7–10 of 8): `signoff sim signoff/foyl.toml ilfd --corner ss --at
rate=400 -j 1` under `/usr/bin/time`, on 76141a8 (before) and at fb0e305
(after, with this file's text only added since):

| | CI run H | before (76141a8) | after (fb0e305) |
|---|---|---|---|
| cpu_seconds | 526.18 | 765.04 | 502.32 |
| wall | | 9 min 10 s | 6 min 11 s |
| simulations (edge / rule / picked / free / ring / stage) | 16 / 7+1 / 0 / 16 / 5 / 19 | 16 / 7+1 / 0 / 16 / 5 / 19 | 12 / 7 / 1 / 16 / 5 / 19 |
| lock_below_pct / lock_above_pct | 19.69 / 18.44 | 19.69 / 18.44 | 19.69 / 18.44 |

Every one of the 77 figures the bench printed after is the one it printed before, digit for
digit (the two command logs compared whole), and both equal run H's. The CPU count moves with the
machine's load (run H: 526 s for the same simulations as the 765 s here), so the cut is read
from the pair: 34 % at ss 400.

After only, ff 400 (run H's dearest point, 671 CPU-s), the same command at fb0e305: 516.09 CPU-s,
6 min 29 s, 13 edge tests (7 below, 6 above) against run H's 16, 7 rule tests and the picked run;
its command log equals run H's whole (lock 31.88 / 56.56 %). ss 320 (run H 475.12 CPU-s), the
same way: 417.10 CPU-s, 5 min 21 s, 13 edge tests, 7 rule tests and the picked run; its command
log equals run H's whole (lock 25.62 / 21.25 %). tt 400 (run H 602.64): 471.28 CPU-s, 6 min 5 s,
14 edge tests, 7 rule tests and the picked run; its command log equals run H's whole (lock
31.56 / 29.38 %). tt 320 (run H 533.16): 449.81 CPU-s, 15 edge tests, 6 rule tests and the picked
run; ff 320 (run H 587.30): 559.48 CPU-s, 15 edge tests, 5 rule tests and the picked run; both
command logs equal run H's whole (lock 36.56 / 42.19 and 31.25 / 69.38 %).

All six points after, at fb0e305 on this loaded machine: 2916 CPU-s (48.6 CPU-minutes; 417–559 a
point) against run H's 3396 (56.6), every printed figure equal to run H's. The one pair measured
on the same machine (ss 400) ran 1.45× run H's count before the cut; by that ratio the six would
count about 2010 CPU-s (33.5 CPU-minutes, 288–386 a point) under run H's load: ff 320, ff 400, tt
400, ss 400 and tt 320 still over the 300 s a point the plan aims at (not met; failures item 33).


### Cost (R37)

The plan's share: 30 CPU-minutes for the six `ilfd` points of foyl.toml (tt/ss/ff × 320/400, the
drawn divider's merged extraction) and 10 for foyl_ilfd's two (ss 320/400, the same bench on the
same netlist); CI run K counted 60.5 and 18.2 (at `-j 16`). Costed bottom up: each ngspice run's
CPU (its children's rusage; a session's ngspice from /proc), one at a time (`PARALLEL` 1), by
kind, `python3 benches/ilfd.py --corner C --rate R --extracted --work DIR` under a scratch harness
and `/usr/bin/time`. Before: b64aa4a. After: e9e57d1 (ss 320: the machine as quiet as before's,
its ring and free runs within 2 %) and the same for tt 400, started beside b64aa4a's tt 400 (both
on a loaded machine, so the pair is read, not the quiet run):

| kind: runs × CPU-s a run = CPU-s | ss 320 before | ss 320 after | tt 400 before (paired) | tt 400 after (paired) |
|---|---|---|---|---|
| the ring's point (band search, lock vctrl; benches/measure.py) | 6 × 8.34 = 50.0 | 6 × 8.50 = 51.0 | 5 × 9.90 = 49.5 | 5 × 10.42 = 52.1 |
| free runs (16 codes, 110 ns at 20 ps) | 16 × 6.28 = 100.5 | 16 × 6.28 = 100.4 | 16 × 7.60 = 121.7 | 16 × 7.28 = 116.5 |
| the rule's lock tests (60 + 100 ns) | 7 × 9.62 = 67.4 | 7 × 7.32 = 51.2 | 7 × 12.24 = 85.7 | 7 × 10.58 = 74.0 |
| the picked code's run (60 + 200 ns) | 1 × 16.41 = 16.4 | 1 × 14.29 = 14.3 | 1 × 18.88 = 18.9 | 1 × 18.17 = 18.2 |
| opened stage: V1 and 12 phases (m_paper, φmax) | 13 × 2.57 = 33.5 | 13 × 2.15 = 27.9 | 13 × 3.05 = 39.6 | 13 × 2.52 = 32.7 |
| opened stage: large-signal fit (5) and ac fit (1) | 6 × 1.15 = 6.9 | 6 × 0.81 = 4.8 | 6 × 1.08 = 6.5 | 6 × 0.97 = 5.8 |
| lock search below | 6 × 8.20 = 49.2 | 7 × 4.04 = 28.3 | 8 × 10.22 = 81.8 | 6 × 8.71 = 52.3 |
| lock search above | 6 × 9.89 = 59.3 | 7 × 5.90 = 41.3 | 6 × 14.93 = 89.6 | 6 × 8.02 = 48.1 |
| sessions opened (deck read, in the session's own CPU) | — | 6 × 0.39 = 2.3 | — | 6 × 0.42 = 2.5 |
| runs / whole process (`/usr/bin/time`) | 383.2 / 384.2 | 321.6 / 323.0 | 493.2 / 494.0 | 402.2 / 403.7 |

What changed (every figure kept, the windows and steps as they were):
- One ngspice a search: the free runs, the rule's tests and the picked run, each side's edge
  search, the opened stage's phases and its large-signal runs each run in one process (pipe mode;
  the trim switches' sources, the drive's pulses and the stage's sine altered, then `tran`), two
  at a time as before. A separate process cost 0.3–0.5 CPU-s a run in reading the deck and the
  models; a session pays it once. The session's waveforms are the separate runs' to the byte
  (ss 320: free0, free1, code4, code5 and edge_lo_12p188 compared whole). A command that fails
  closes the session and the test runs again alone through `Sim.run`, whose operating-point retry
  stands (`test_a_test_whose_session_fails_runs_alone`).
- A lock test stops once lost: it halts at 67, 70, 75, 80, 90, 105, 120 and 140 ns (`stop after`
  a count of time points, which moves no time point: halted and resumed, the waveform is the
  unbroken run's) and ends when its I edges have drifted a quarter turn against the injection
  since 60 ns. That span only grows with the window and fails the test by itself, so the verdict
  is the whole run's: on three saved tests of ss 320 (`tests/cases/ilfd_lock_tests.npz`: the last
  locked grid point above, drift 0.22 turn, never stopped; the first one past it, a slow beat,
  stopped at 80 ns; code 3 at the target, stopped at 70 ns). A test past the edge now costs
  3.1–6.3 CPU-s against 8–15; one whose beat is slow runs on (code 11 at tt 400, just past its own
  range: 11.7 CPU-s, stopped at 140 ns or not at all).
- The edge search starts 6 grid steps past the rule's guess, steps in by 2.5 %, and splits a
  bracket at 0.6 from its locked end: a test past the edge is the cheap one now. On the 16 sides
  known (run H's twelve, ss 320 and tt 400) it costs 11 % less than halving from the guess, in
  99 tests against 108, and returns the old search's grid point on each
  (`test_edge_search_costs_less_than_halving_from_the_guess`).
- Not cut, with their reasons: the free runs (26–30 % of a point; the count window after the kick
  moves f_free, The cut for CI; KLU ran free0 in 6.28 against 5.64 CPU-s, failures item 42), the
  opened stage's 60 ns of coupling, the 100 ns lock window (the slow beat near the edge), the
  time steps (50 a cycle of the drive at most: 1/(50 f_in) for lock tests, 20 ps free, T/100 for
  the stage) and the ring's point (benches/measure.py's helpers, called as they are).

Figures: every line that `benches/ilfd.py` printed after is the one it printed before, at both
points (the whole outputs diffed; both before runs of tt 400 read alike): ss 320 lock_below_pct
14.06, lock_above_pct 16.56, quad_deg 90.49; tt 400 30.31, 23.12, 90.52. The edge searches ran
other tests (ss 320: 7 and 7 against 6 and 6; tt 400: 6 and 6 against 8 and 6) and ended on the
same grid points.

Cost: ss 320 384.2 → 323.0 CPU-s (−16 %; b64aa4a's ss 320 again afterwards: 389.9, the same
figures); tt 400 494.0 → 403.7 (−18 %, the pair). The searches
and rule fell by 24–44 %, the opened stage by 17 %; the ring's point and the free runs, 150–170 s,
are now 47–50 % of a point. By these ratios CI run K's 60.5 CPU-minutes for the six points would
be about 50, and foyl_ilfd's 18.2 about 15, against 30 and 10 (not met); on a quiet machine, one
ngspice at a time, the six points are about 6 × 350 s = 35 CPU-minutes.

`make ilfd CORNER=ss RATE=320 LAYOUT=1` on this tree (two workers, as under signoff): 4 min 8 s,
346.6 + 3.3 CPU-s by `time`, every figure the runs above printed, and its last lines the locked
rows, e.g. "row ilfd_lock_below: 14.06 % (at least 12): met" (the bars read from
foyl.limits.toml and foyl_ilfd.limits.toml). `make layout` ends with "make layout: drawn checks:
DRC passed, LVS passed, parasitics passed"; on a copy of the tree with the planted crossed gate
the extract step fails first (its LVS), and the drawn checks on that GDS read "LVS FAIL (0 of 1
items passed, 2 s)" in the line, with signoff's exit 1.
`signoff sim signoff/foyl_ilfd.toml ilfd --corner ss --at rate=320 -j 1` on 373de2d: 4 min 8 s,
the run's own cpu_seconds 347.73 (the sessions' ngspice counted, waited for at the bench's end),
both drawn lock rows met at 14.06 / 16.56 %, every figure as above.

**The rule's guessed ends and the recorded edges (after CI run AD).** Run AD's six points took
7-8 rule tests and 12-18 edge tests each (102.5 CPU-minutes, and 28.7 in foyl_ilfd), on the
same drawn divider at every run. Two changes, each of which runs other tests and returns the
same answer while lock holds up to an edge and is lost past it (the search's premise above):
- The rule asks through `trim.Guessed` with the matching codes' ends that run AD found at each
  CI point (`RULE_GUESS`): at tt 400 the runs are 4, 12, 3, 13 for the rule's 7 questions
  (8, 3, 5, 4, 12, 14, 13). `codes_tested` stays the rule's count.
- Each side's search first tests run AD's edge at that point and code (`EDGE_AT`) and the grid
  point past it (`search_edge_from`); where the first locks and the second does not, that is the
  edge, in two tests; else `search_edge` runs as before from the rule's guess, the two tests
  kept (`tests/test_ilfd_measure.py`: for ten recorded edges, right and wrong, and five edges,
  the figure search_edge returns).
`signoff sim signoff/foyl.toml ilfd --corner C --at rate=400 -j 1` at tt and ff on the tree after
38ba2bd (2026-12-27, 15:05-15:18 UTC, four to six runs on 8 cores): every printed line the same
as run AD's, in 4 rule runs and 4 edge tests at each (run AD: 7 and 15); 1008.9 and 1103.0 CPU-s
against run AD's 1062.8 and 1279.9 in CI, on a machine whose iq seed runs took 1.4-2 times run
AD's that hour, so not a like-for-like figure (the CI run after it gives one).

## Open
- The lock rows hold at all six points (least 15.00 %, ss 400 below), but ss 400 has 3 points of
  margin for the extracted layout's rows.
- R32: the least tail current over the cycle is 12.1 % (ss 400), 16.0 % (tt 400) and 19.6 %
  (ss 320) of its DC, under 20 %. At the 20 % floor (5.5 µm MIMs) ss 320 held lock only 9.38 %
  above (item 32): at ss the large pairs' own 2f ripple takes most of the floor (item 30).
- m_paper is 0.17–0.25, (1 + m)/m 5.0–6.9 against the 3 that R33's budget took. A hand estimate
  of the tails' share of quadrature (A_VT 5 mV·µm on the 12 µm² units, gm/Id 16.3 V⁻¹ from a tt
  `.op` of one unit at 15 µA, the frequency's sensitivity to the input-pair tail current from
  the bench's codes about the picked one, the measured SL, equation 3 at α = 0): σ 0.9–1.4°
  between I and Q over the points run, against 0.3°; the pairs (13.8× the area, the review's
  1.9° scaled) about 0.5°. Not simulated with mismatch: the `iq` split (part 4) measures it.
- R22: the largest trim step (the first, 18.2–18.8 %) is 0.18–0.49 of the lock range at the
  picked code: under 0.25 at tt 320, ff 320 and ff 400; 0.296, 0.380 and 0.489 at tt 400, ss 320
  and ss 400. Met: span 2.52–3.11× (≥ 2.5×), least swing over the matching codes 155.9–238.4 mV
  (≥ 150 mV), power 1.44–1.77 mW (≤ 2.5 mW), picked code 9 at ss 400 and 6 at ff 400.
- `quad_deg` with today's converters (no mismatch) is 86.47–90.67° against 90 ± 0.3°: the
  converters load `ip`/`in` unequally (R27, part 1 re-cuts them); inside this cell both outputs
  of each stage and the two stages see the same devices.
- The opened stage is still regenerative at the balanced point (`ac_t0` < 0, `ac_fp_mhz` < 0).
- Not run on the re-cut: the `iq` bench, the transistor loop, the divider under mismatch.

## On the merged tree: the round-5 divider with the round-5 converter and the round-4 tap

Figures of the `ilfd` bench in CI run H (`bash .ci/run` on a clean clone of 92579e6, the
sign-off run of foyl.toml), no mismatch; the same figures came from `python3 benches/ilfd.py`
at the six points on the merged tree before it:

| | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| lock below / above, % | 36.56 / 42.19 | 25.62 / 21.25 | 31.25 / 69.38 | 31.56 / 29.38 | 19.69 / 18.44 | 31.88 / 56.56 |
| picked code | 3 | 4 | 3 | 5 | 7 | 5 |
| quad_deg | 90.25 | 90.41 | 90.18 | 90.23 | 90.36 | 90.10 |
| m_paper / φmax, ° | 0.228 / 17.9 | 0.180 / 13.7 | 0.241 / 20.4 | 0.210 / 15.4 | 0.179 / 13.3 | 0.238 / 18.5 |
| least tail current, % of DC | 32.8 | 20.3 | 46.4 | 17.6 | 11.7 | 38.3 |
| trim step / lock range | 0.234 | 0.374 | 0.182 | 0.301 | 0.469 | 0.207 |
| least swing, mV | 194.5 | 236.2 | 161.5 | 195.0 | 245.0 | 161.2 |
| divider / converters' power, mW | 1.42 / 0.53 | 1.39 / 0.47 | 1.50 / 0.60 | 1.60 / 0.54 | 1.67 / 0.49 | 1.72 / 0.61 |

With the round-5 converter the divider's own quadrature is 90.10–90.41° (86.47–90.67° with the
round-4 converter on this divider, and 85.34–92.68° before the re-cut): within 90 ± 0.3° at
tt and ff, over it by 0.06° and 0.11° at ss 400 and ss 320 (pending ilfd-quad). The picked code
is 7 at ss and 5 at ff at 400 MHz. ss 400 keeps 7.7 % and 6.4 % of margin over the 12 % rows
for the layout's route capacitance.

## Drawn (layout/ilfd.tcl)

`make layout` runs `layout/ilfd.tcl` in Magic (the kit's sky130 device generators, wired by
hand in the script), then `signoff extract signoff/foyl_ilfd.toml ilfd` and the drawn checks of
`signoff/foyl_ilfd.toml`; `make layout-plot` draws `docs/plots/ilfd_layout.png` from the GDS.
The schematic lost its wire-load capacitors (6 fF an output, 5 and 3 fF on the tail nodes, 10 fF
on `ib`); the extraction gives them. Every bench that holds the divider simulates the extracted
layout (its `layout` key in both configurations).

**Floorplan** (rows bottom to top; each step's reason is in the script beside it):
- each stage's 30 tail units (MC 9, MB 6, MU 1+2+4+8, W 12 L 1) in a 3 × 10 array of its own,
  right under that stage's pairs, common-centroid within the stage (slot (r, c) pairs with
  (2 − r, 9 − c)), MB in the middle columns, MC in columns 2–7, the trim units outside, a dummy
  at each row end; the I array left of the centre line, Q its mirror image;
- the trim switches beside the tail arrays they steer, the coupling MIMs CC at that row's ends
  beside their stage's array; the bias resistors RB in a row of their own under the arrays;
- the input and cross-coupled pairs of a stage in one row, input pair outside, each ABBA with
  end dummies, each half's strips drain–source–drain (one tail strip a half); Q mirrors I;
- the injection inverters' PMOS in one n-well tied to `vreg`, mirrored; the loads R1/R2 of a
  stage side by side, Q mirrored; p-taps along both edges of every row (LU.2);
- a net's metal1 stubs join metal2 tracks in the channels, and the tracks one metal3 spine; a Q
  stage's net shares its I twin's track height, and a stage's spines are placed in mirrored pairs,
  the tail nodes first. Ports are labelled on metal3 in the top cell.

**Checks** (`signoff run signoff/foyl_ilfd.toml --only drc,lvs,pex` on 191e96c): DRC (the kit's
KLayout deck and Magic's full rules; antenna and density rules not run), LVS (45 devices after
merging, 13 ports) and pex pass; area 15 458 µm² (71.4 × 220.8 µm), wiring 852.7 fF. The
planted fault `tests/faults/ilfd_layout_crossed_gate.patch` (one half of M1Q's gate on `in`) is
caught by LVS (`signoff run signoff/foyl_ilfd.toml --only faults`).

**Wiring capacitance by net** (sums of the extraction's capacitors touching the net, fF):
tii / tiq 74.2 / 73.1, tci / tcq 64.0 / 62.0, vgi / vgq 72.3 / 73.0, ip / in 59.3 / 63.7,
qp / qn 55.6 / 62.0, x0–x3 15.8 / 22.0 / 33.2 / 52.7 (I and Q equal), ib 96.6. The tail nodes
set the lock range: the injected 2f current is shunted there before the pair's sources
(`docs/failures.md`, ilfd items 38 and 39: the first layout's 110–120 fF gave 10.31 % below at
ss 320). Without its tracks and spine, tii's devices alone carry 57.6 fF (strip and source–drain
coupling), so the 30 fF once aimed at is under what these device forms allow. The outputs differ
by 4.4 fF (I) and 6.4 fF (Q): the drain–source–drain strips put one output outermost, beside
the vss end dummies.

**Merged for simulation** (since run K): Magic writes each finger and tail unit as a device of its
own (127 MOS, 14 of them all-vss dummies). `layout/merge_parallel.py` (a step of `make layout`)
writes `build/extracted/ilfd_merged.spice`: each group of MOS with one model, size, gate, bulk and
pair of drain/source nets as one instance with m = mult = N (the kit's mult scales the mismatch as
N units average it) and the group's junction areas over N, the dummies dropped, every capacitor,
resistor and MIM as extracted. Both configurations simulate it through the cell's `extracted`
key; signoff's pex check reads 45 devices and 852.7 fF of wiring, as on Magic's own netlist. The
`ilfd` bench at ss 320 on run J's extraction, both forms side by side on one core each: every
printed figure the same, 379 against 617 CPU-seconds. The mismatch draws of a seed differ from
run J's (fewer instances draw fewer numbers), so a seed's figures do not repeat run J's.

**Schematic against extracted**, no mismatch, the `ilfd` bench (divider with its converters, the
ring's point at each corner, the sequencer's trim rule). Schematic: `python3 benches/ilfd.py` at
each point on bf52abc (the schematic without its wire loads), scratch runs outside CI.
Extracted: CI run J (`bash .ci/run` on a clean clone of 191e96c), the sign-off run of foyl.toml,
whose ilfd bench holds the drawn divider (foyl_ilfd's own ilfd runs at ss read the same figures).

| | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| free-running at the picked code, MHz (schematic) | 363.4 | 334.8 | 410.9 | 430.8 | 409.6 | 494.6 |
| free-running at the picked code, MHz (extracted) | 360.0 | 327.9 | 384.8 | 429.4 | 399.6 | 480.7 |
| picked code (schematic) | 3 | 4 | 3 | 5 | 7 | 5 |
| picked code (extracted) | 5 | 7 | 4 | 8 | 11 | 7 |
| m_paper (schematic) | 0.227 | 0.179 | 0.240 | 0.209 | 0.179 | 0.237 |
| m_paper (extracted) | 0.230 | 0.143 | 0.256 | 0.203 | 0.156 | 0.243 |
| lock below / above, % (schematic) | 35.62 / 44.06 | 24.38 / 22.81 | 30.31 / 71.25 | 30.94 / 30.94 | 18.44 / 19.69 | 31.25 / 58.44 |
| lock below / above, % (extracted) | 36.56 / 38.75 | 15.62 / 16.56 | 39.69 / 57.19 | 23.75 / 27.81 | 19.06 / 16.25 | 36.25 / 50.31 |
| quad_deg, no mismatch (schematic) | 90.24 | 90.41 | 90.19 | 90.23 | 90.38 | 90.10 |
| quad_deg, no mismatch (extracted) | 90.61 | 90.73 | 90.06 | 90.69 | 90.38 | 90.29 |
| divider power, mW (schematic) | 1.422 | 1.396 | 1.496 | 1.596 | 1.672 | 1.715 |
| divider power, mW (extracted) | 1.625 | 1.547 | 1.678 | 1.850 | 1.936 | 1.973 |
| least tail current, % of DC (schematic) | 35.0 | 21.2 | 47.5 | 18.4 | 11.5 | 40.4 |
| least tail current, % of DC (extracted) | 18.4 | 16.9 | 31.2 | 10.2 | 12.7 | 18.1 |
| trim step / lock range (schematic) | 0.232 | 0.373 | 0.181 | 0.298 | 0.470 | 0.205 |
| trim step / lock range (extracted) | 0.255 | 0.564 | 0.197 | 0.371 | 0.530 | 0.220 |
| quadrature, worst of 30 seeds / duty range, % (tt 400, the `iq` bench's mismatch run) | — | — | — | schematic (with its wire loads, CI run I): 2.45° / 48.81–49.99; extracted (run J): 2.79° (seed 30) / 48.70–49.85; falling edges 3.21° (seed 21) against 2.40° | — | — |

The divider's area: 15 458 µm² (71.4 × 220.8 µm, signoff's `ilfd.area_um2`).

What the extraction moved: at a fixed code the divider free-runs 14–18 % slower (code 7 at
ss 400: 409.6 to 340.1 MHz; code 15: 508.1 to 436.0 MHz, 9.0 % above the target where R34 asked
15 % on the schematic), so the rule picks 1–4 codes higher (11 of 0–15 at ss 400), all inside
the codes' span: no re-centring was needed. The lock
range at ss fell to 15.62 / 16.56 % (320) and 19.06 / 16.25 % (400), over the extracted rows'
12 %; m_paper fell at ss (0.179 to 0.143 and 0.156) and held at tt and ff. The divider's own
quadrature moved 0.0–0.5° off 90° (the outputs' unequal wiring, 4.4 and 6.4 fF): within
90 ± 0.3° only at ff and ss 400 (pending ilfd-quad). The largest trim step is now 0.53–0.56 of
the lock range at ss (pending ilfd-step), and the least tail current 10.2 % of DC at tt 400
(pending ilfd-tail-floor).

**Outputs balanced** (since run K; `layout/ilfd.tcl` on b234320). In every channel that holds the
outputs, vss's track lies between ip and in (qp and qn), where in and qn alone had it beside
them; the outputs' tracks are twinned there (qp at ip's height, qn at in's) and their spines
placed in mirrored pairs; in the cross-coupled pair M4 takes the outer halves, so each output
has one pair's outer strips beside the end dummies; the Q coupling MIM is drawn flipped, so
vgq's spine mirrors vgi's (x 58.5 µm, the mirror of vgi's 18.85, where it stood at 63.5). Extracted, fF (before /
after): ip / in 59.3 / 63.7 → 58.8 / 59.0, qp / qn 55.6 / 62.0 → 59.2 / 59.7, tii / tiq
74.2 / 73.1 → 72.7 / 72.3, tci / tcq 64.0 / 62.0 → 63.0 / 62.7, vgi / vgq 72.3 / 73.0 →
72.9 / 74.0; wiring 852.7 → 848.6 fF, area 15 232 µm² (71.4 × 217.6 µm); DRC, LVS and pex
pass (`make layout`), and LVS still fails with the planted crossed gate (`signoff run
signoff/foyl_ilfd.toml --only faults`, on a copy). The bench, `python3 benches/ilfd.py --corner C
--rate R --extracted --work build/work/ilfd_CR` on b234320, one core each, two at a time (before:
run J; tt 400 rerun on 5789288 on this machine read run J's figures):

| run J → b234320 | tt 320 | ss 320 | ff 320 | tt 400 | ss 400 | ff 400 |
|---|---|---|---|---|---|---|
| quad_deg, no mismatch | 90.61 → 90.48 | 90.73 → 90.49 | 90.06 → 90.11 | 90.69 → 90.52 | 90.38 → 90.37 | 90.29 → 90.27 |
| lock below, % | 36.56 → 43.12 | 15.62 → 14.06 | 39.69 → 39.06 | 23.75 → 30.31 | 19.06 → 17.81 | 36.25 → 41.25 |
| lock above, % | 38.75 → 31.56 | 16.56 → 16.56 | 57.19 → 58.12 | 27.81 → 23.12 | 16.25 → 17.19 | 50.31 → 43.75 |
| picked code | 5 → 4 | 7 → 7 | 4 → 4 | 8 → 7 | 11 → 11 | 7 → 6 |
| free-running at it, MHz | 360.0 → 333.9 | 327.9 → 330.2 | 384.8 → 387.4 | 429.4 → 410.4 | 399.6 → 402.6 | 480.7 → 453.4 |
| m_paper | 0.230 → 0.245 | 0.143 → 0.144 | 0.256 → 0.258 | 0.203 → 0.212 | 0.156 → 0.157 | 0.243 → 0.254 |
| least tail current, % of DC | 18.4 → 16.5 | 16.9 → 17.1 | 31.2 → 31.7 | 10.2 → 10.2 | 12.7 → 12.5 | 18.1 → 15.7 |
| trim step / lock range | 0.255 → 0.255 | 0.564 → 0.589 | 0.197 → 0.195 | 0.371 → 0.355 | 0.530 → 0.532 | 0.220 → 0.223 |

The quadrature moved 0.13–0.24° toward 90° at tt 320, ss 320 and tt 400 (where the extraction had
moved it most from the schematic), 0.01–0.02° at ss 400 and ff 400, and 0.05° away at ff 320 (still
90.11°); it is still outside 90 ± 0.3° at tt 320, ss 320, tt 400 and ss 400 (ilfd-quad stays
pending). Where the rule picked one code lower (tt 320, tt 400, ff 400: about 1.6 % less output
capacitance), part of the change is the code's. The lock range at ss stays over 12 % both ways
(14.06 / 16.56 at 320, 17.81 / 17.19 at 400); the least tail current fell to 15.7 % at ff 400
and the trim step rose to 0.589 of the lock range at ss 320 (ilfd-tail-floor, ilfd-step pending).
