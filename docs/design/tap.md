# tap: ring/2 at vdd and the divider's quadrant

Ports, in order: `in ip qp vreg vdd vss out q0 q1`. Schematic `xschem/tap.sch`, symbol
`xschem/tap.sym`, bench `benches/tap.sp`.

## Topology and sizes (round 3)

- **Input: AC coupling to vdd.** `in` (the ring's op, 0..vreg, rail to rail with about 0.07 V of
  overshoot, near-sinusoidal) reaches a 100 fF MIM (7 × 7 µm) whose far side xi is held at the trip
  point of a minimum inverter on vdd (NMOS 0.42/0.15, PMOS 0.84/0.15, standard Vt) by a 400 kΩ
  res_xhigh_po (0.35 × 70 µm) from its output x1. The coupling is the level shift: the signal is
  0.8–1.3 V peak to peak whatever vreg, and the inverter sits in its high-gain region, so there is no
  cross-coupled shifter to fight. By estimate (R/(1 + A) with A ≈ 5, against 100 fF) the high-pass is
  near 30 MHz, under band 0
  at 0.8 V, ss (105 MHz). The ring sees the MIM in series with xi's few fF: its band-0 and band-7
  frequencies with this tap are within 0.3 % of those with the round-2 tap (scratch runs
  `build/work/tap3/run.py tt`, r1 against a), so the ring's dummy on `on` still balances it.
- **Divide-by-two on vdd.** A second inverter (0.42/0.84) squares x1 into cl; a 9-transistor TSPC
  toggle of standard devices on vdd (PMOS 0.84, NMOS 0.42–0.84, all L = 0.15) divides it by two. At vdd
  |Vtp| + Vtn is about 1.1 V, well below the supply, so the falling-edge race of the round-2 TSPC on vreg
  does not arise, and the stages are faster than the ring's own (which run on vreg; the margin was not
  measured separately): the
  fastest ring point, 2.1 GHz (1.2 V, band 7, ff), is divided exactly. t is buffered (0.42/0.84) to yb.
- **out and ck.** From yb, two inverter chains as in round 2: `out` (0.42/0.84 then 1/2 µm, 21 fF of
  route and psdiv's mux) and the comparators' clock `ck`. The `vreg` pin is kept for the architecture's
  port list and now carries no current; everything in the tap is on vdd.
- **Quadrant.** Two StrongARM comparators on vdd fire on each rising edge of `ck`. Each input is
  AC-coupled: 40 fF MIM from ip (qp) to a node held at vb through 200 kΩ of res_high_po
  (τ = 8 ns, 20 MHz corner, 3.6° of phase at 320 MHz); the other input sees vb through an equal
  200 kΩ and 40 fF to vss, so each signal is compared with its own mean whatever the divider's
  common mode (vreg − 0.2…0.4 V, 0.4 to 1.0 V over the window) and the kickback is alike on both
  sides. vb = 0.55·vdd (90 k / 110 k res_high_po, 9 µA, 200 fF MIM) keeps the NMOS input pair
  (2/0.3 µm, about 5 mV σ of offset against 33 mV of least amplitude after coupling) in its fast
  range. The load on ip and on qp is the same: the 40 fF in series with about 5 fF of node.
  NAND latches hold each decision; q0 = ¬I, q1 = ¬Q. The signs of I and Q are already a Gray code
  of the quadrant (I Q = 11, 01, 00, 10 as the phase advances), so one bit changes per boundary.
- **Slip detector.** The logic (not built yet) records the quadrants at its own clock; `out` is
  that clock (issue 4, case 3). A full turn of q1 q0 (four changes, bits alternating) is a slip
  (R10); the bench's quadrant_turns applies the same rule.

## Figures

Round 3 runs: `cd /work/main && signoff sim signoff/foyl.toml tap --corner <c> --out build/work/tap3/so_<c>`
for c = tt, ss, ff, deck `benches/tap.sp` (round 3), schematic `xschem/tap.sch` (round 3, above), netlist from
`make build/netlist/tap.spice`. The bench: tap_ratio from six taps each driven by the transistor ring (cell
`ring` on an ideal vreg, 12 fF on op and on, no ilfd, so a little faster than in the product) at vreg = 0.8,
1.0, 1.2 V in bands 0 and 7, the worst of the six; the quadrant cases and the power from an ideal sine clock
0..vreg (400 MHz at 0.8 V, 800 MHz at 1.0 and 1.2 V) with ip/qp 75 mV peak to peak, common mode vreg − 0.3 V,
a locked (half the clock) and a slipping (+10 MHz) pair at each vreg. 260 ns; each run took 12–14 minutes
on the shared machine (round 2: 1.7 minutes; the six rings cost most of it).

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) |
|---|---|---|---|
| quadrant_steady (all three vreg) | 1 | 1 | 1 |
| quadrant_turns (all three vreg) | 1 | 1 | 1 |
| tap_ratio (worst of six ring points; 1.99–2.01) | 2 | 2 | 2 |
| ring at 0.8 V, band 0 / band 7 (MHz), ratio | 143.6 / 531.5, 2 / 2 | 105.2 / 411.2, 2 / 2 | 201.6 / 716.1, 2 / 2 |
| ring at 1.0 V, band 0 / band 7 (MHz), ratio | 299.9 / 1073.1, 2 / 2 | 216.7 / 810.8, 2 / 2 | 405.9 / 1413.7, 2 / 2 |
| ring at 1.2 V, band 0 / band 7 (MHz), ratio | 458.9 / 1605.2, 2 / 2 | 330.0 / 1202.6, 2 / 2 | 611.9 / 2103.0, 2 / 2 |
| slip_turn_ns (vreg 0.8 V; 100 expected) | 100.0 | 100.0 | 100.0 |
| tap_duty_pct_v08 / tap_duty_pct / tap_duty_pct_v12 | 51.2 / 52.4 / 52.4 | 52.0 / 54.0 / 54.0 | 50.8 / 51.6 / 51.6 |
| tap_power_mw (vreg 1.0 V, 800 MHz, locked; ≤ 0.3) | 0.179 | 0.164 | 0.198 |

The ring frequencies are the bench's tap_fin_mhz_<k>, op's mean period after 20 ns. Duty is out's high
share of 60–260 ns in the locked cases. The power is all from vdd now (the vreg pin draws nothing: the
bench's `ir` is 0). The locked quadrant at 0.8 V is q1 q0 = 01 at tt and ff and 11 at ss
(quadrant_locked_gray_v08); it is constant within each run, which is what R10 needs.

## Earlier rounds

Round 2 (`build/work/tap2/so_tap_<c>`, the TSPC on vreg and its cross-coupled shifter, an ideal 800 MHz
clock with 100 ps edges): tap_ratio 3 (tt), 4 (ss), 2 (ff) at vreg = 0.8 V; quadrant_steady and
quadrant_turns 0 at tt; tap_power_mw 0.298 / 0.283 / 0.317. Driven by the ring (scratch
`build/work/tap3/run.py <c> build/work/tap3/tap_r1.spice r1`, 100 ns), that TSPC divides by 3 at tt in
band 7 at 0.8 V (530 MHz) and 1.0 V (1069 MHz) and gives no output at 1.2 V (1600 MHz); at ss it divided
by two at all six points. See `docs/failures.md`.

## Status

At tt, ss and ff every row of the tap is met on the schematic: quadrant_steady 1, quadrant_turns 1,
tap_ratio 2 at all six ring points, tap_power_mw 0.164–0.198. Not run: ss or ff at the opposite
temperature, mismatch, the ring with its ilfd load (slower, so easier for the divider), and the layout.
