# cp: current-steering charge pump with a unity-gain dummy buffer

Ports: `up upb dn dnb en preset vmid ib i0 i1 vctrl vdd vss` (xschem/cp.sch, symbol
xschem/cp.sym). Transistors of `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` and one
`cap_mim_m3_1`.

## Topology

- **Bias**: `ib` is a diode NMOS (2 units of 1/2 µm) into which `bias` sources 10 µA, so one
  unit (1/2 µm) carries 5 µA. The pump's mirror gate `vbn` follows `ib` through an NMOS gate
  switch while the pump is on and is pulled to vss when off.
- **Down sink**: 3 units always (15 µA) + 1 unit switched by `i0` (5 µA) + 2 units switched by
  `i1` (10 µA): Icp = 15/20/25/30 µA = (0.75, 1, 1.25, 1.5) × 20 µA for {i1,i0} = 00..11. Each
  group has an equal series switch (the base one gated by vdd), so all see the same drop.
- **Up source**: a replica of the sink (same units, same code switches) loads a PMOS diode
  (6 × 4/2 µm); the PMOS source copies it (6 × 4.1/2 µm). The 2.5 % extra width offsets the
  source's lower Vsd (vdd − vctrl against the diode's Vsg), which the first cut showed as a
  steady 3 % shortfall of up against dn at every corner.
- **Steering**: the source's drain `ps` goes to `vctrl` through a PMOS gated by `upb` or to the
  dummy `dum` through a PMOS gated by `up`; the sink's drain `ns` to `vctrl` through an NMOS
  gated by `dn` or to `dum` gated by `dnb`. The current never stops, so the sources never
  leave saturation and there is no charge-sharing step.
- **Dummy buffer**: a five-transistor OTA in unity gain, lvt NMOS pair (8/1 µm) so its input
  works down to vctrl = 0.8 V at ff −40 °C, PMOS mirror (4/1 µm), tail 40 µA (8 units from `ib`,
  so it can source the whole 30 µA sink when only up is on). `dum` carries 0.8 pF of MIM
  (20 × 20 µm), the dominant pole, which also holds `dum` through short pulses.
- **en and preset**: `on = en AND NOT preset` (NOR of en's complement and preset). Off: `vbn`
  to vss, the PMOS diode gate to vdd, so both sources are off (tristate).
- **Preset follower** (R16): while `preset` = 1 a two-stage follower drives `vctrl` to `vmid`,
  which it only senses (a gate), so the bias's ~100 kΩ divider no longer charges the filter.
  First stage: lvt NMOS pair 4/1 (`vmid` on the output side, `vctrl` on the diode side), PMOS
  mirror 12/1, tail 20 µA (4 units from `ib` through the gate switch MNbg). Second stage: a PMOS
  source 24/0.5 from vdd into `vctrl` (0.15–1 mA into R1 and C1 from a discharged filter) and a
  class-A NMOS sink of 40 µA (8 units). The mirror's 12/1 at 10 µA and the source's 48 squares at
  40 µA run at the same current density, so the systematic offset is under 1 mV. Compensation: a
  ~1 pF Miller capacitor (22 × 22 µm MIM) from the first stage's output to `vctrl` through a
  transmission gate (2 µm N, 4 µm P) that opens with `preset`, whose resistance acts as the
  nulling resistor. The filter's own C2 pole (R1·C2, 20–40 MHz) is this amplifier's output pole
  and R1 gives the output stage a mid-band gain gm·R1 ≈ 5, so a capacitor to a rail at the first
  stage would need ~6 pF (failure 11). Off (`preset` = 0): the bias gate is pulled to vss, the
  source's gate to vdd, the Miller switch is open; nothing but junctions and one gate touch
  `vctrl`. The old pass gate from `vmid` is gone.

## Figures

Bench `benches/cp.sp`: eight pumps (four codes × up held on / dn held on), `vctrl` swept by
`dc Vc 0.8 1.2 0.01`; a ninth pump tristated (en = 0, preset = 0) on the same sweep for the
leakage; and two pumps with the real filter for the preset, one from a discharged filter
(`vctrl` and C1 at 0 V), one from a filter at 1.2 V (a rate change), preset rising at 100 ns,
`vctrl − vmid` read 0.5 µs later. Each pump is driven and biased as in the part (R43):

- **bias**: each of the eleven pumps on its own `bias` cell, into its `ib_cp`, and its `vmid`
  from the same cell, as the part has one pump on one bias; pd held low by the logic's inverter;
  the bias's other outputs into the devices they feed (the regulator's 2/1 diode, the divider's
  8/1, the two converters' 4/1) with the top's route estimates (netlist/foyl_analog.spice). The
  bias starts in the operating point of the sweep and of the transient (its start-up leg holds
  `st` high until the core conducts).
- **up, upb, dn, dnb**: each through the detector's output inverter (1.0/2.0 µm, xschem/pfd.sch)
  from its level, with 20 µm of route (5 fF).
- **en, preset, i0, i1**: each through the logic's output stage, a sky130_fd_sc_hd__inv_1's
  devices (0.65 N, 1.0 hvt P) on the kit's devices with the junction areas its symbols compute
  (the library's own netlists carry none), with 100 µm of route (20 fF); the preset's edge goes
  through it too (its driver's input falls at 100 ns).
- **vctrl** of the preset pumps: the filter, the regulator's input device (lvt 4/1, its whole
  gate) and 10 fF; the swept pumps' `vctrl` is the sweep's source, through an ammeter each.

Before (an ideal 10 µA into each swept pump's `ib`, an ideal 1.0 V `vmid`, ideal levels on every
input; the preset pumps on one bias's `ib_cp` and `ib_reg`): CI run Q (73a695f). After: `signoff
sim signoff/foyl.toml cp --corner C -j 1` on the tree of 9da1015, one corner at a time on this
machine:

| figure | tt before | tt after | ss before | ss after | ff before | ff after | want |
|---|---|---|---|---|---|---|---|
| cp_i_ua_c0 (00) | 14.94 | 15.71 | 14.92 | 14.75 | 14.99 | 15.82 | 13.5–16.5 |
| cp_i_ua_c1 (01) | 19.90 | 20.92 | 19.86 | 19.64 | 19.97 | 21.08 | 18–22 |
| cp_i_ua_c2 (10) | 24.84 | 26.11 | 24.78 | 24.50 | 24.93 | 26.31 | 22.5–27.5 |
| cp_i_ua_c3 (11) | 29.77 | 31.29 | 29.68 | 29.34 | 29.89 | 31.54 | 27–33 |
| cp_mismatch_mid_pct (0.85–1.15 V, worst code) | 1.350 | 1.411 | 1.218 | 1.189 | 1.591 | 1.609 | ≤ 5 |
| cp_mismatch_end_pct (0.8 and 1.2 V) | 1.509 | 1.573 | 1.511 | 1.478 | 1.714 | 1.732 | ≤ 10 |
| cp_preset_settle_mv (from 0 V) | 0.4732 | 0.4739 | 0.7177 | 0.7173 | 0.4380 | 0.4381 | ≤ 5 |
| cp_off_leak_na (tristated, 0.8–1.2 V) | 0.01051 | 0.01051 | 0.06161 | 0.06161 | 0.00993 | 0.00993 | ≤ 1 |
| cp_preset_from_hi_mv (a figure) | 0.485 | 0.485 | 0.389 | 0.388 | 0.402 | 0.401 | |
| CPU seconds (cpu_seconds.txt) | 21.57 | 48.93 | 17.50 | 41.53 | 42.44 | 94.31 | |

Every row is met at tt, ss and ff after as before. The currents now carry the bias's own
current, 10.46 / 9.82 / 10.54 µA at tt / ss / ff (half of code 01's Icp): +5.1 / −1.1 / +5.5 %
on code 01, the ratios between codes as before. At ff code 01 sits 0.92 µA (4.2 %) below its
22 µA limit and code 11 1.46 µA (4.4 %) below 33; the bias alone spreads −26 / +49 % at
ss −40 °C / ff 125 °C (docs/design/bias.md), so outside these three corners the pump's current
leaves the ±10 % rows: see "Not yet shown". The preset and leakage figures do not move (the
preset pumps were on the real bias already; a driver's resistance on a static gate carries no
current). The CPU rows: CI run Q shared the cores with CI's other runs; run Q's decks rerun here
with `ngspice -b` beside the after runs took 17.97 / 12.49 / 23.98 s, so the after runs cost 3.4
times as much over the three corners (the new deck under `ngspice -b` at tt took 40.83 s against
its 48.93 under signoff: the load moves a run by a fifth). The DC sweep sets the cost: each of
its 41 points falls back to ngspice's gmin stepping, before the change as after (253 iterations
a point at tt before, 185 after), and an iteration now costs about 3.5 times as much, with the
eleven biases and 99 drivers to load. The fall-back is the dn-held pumps': each alone in a deck
(tt, three sweep points) falls back at one to three of the three, the up-held and the tristated
pumps at none; its cause in the pump is not traced.

Before the drivers (CI run Q), the pump's rows were the same as before the follower (to the last
digit shown), so the follower adds no current while off. From a filter at 1.2 V,
`cp_preset_from_hi_mv` (a figure, not a row) is 0.49 / 0.39 / 0.40 mV at tt / ss / ff; scratch runs of the same pumps
(`build/work/loopfix/pre.sp`, 3.1 µs) show the 40 µA sink slewing `vctrl` below `vmid` while C1
discharges through R1, back within 2 mV by 250 ns at ss. From 0 V at ss the source overshoots
`vmid` by 14 mV at about 200 ns, is within 0.4 mV from 300 ns on and settles at +0.7 mV (the
offset); at ff it is within 2.5 mV from 200 ns on. The node behind R1 is slower: at ss it is at
0.53 V 0.5 µs after preset and 0.93 V after 1.9 µs (τ = R1·C1 ≈ 0.5 µs), so `vctrl` holds `vmid`
only while the follower is on; preset must stay on about 2 µs before the pump takes over, or
`vctrl` steps down when it falls. Start-up holds it through band search (3.6 µs).

These settling figures are from scratch decks `build/work/loopfix/prew_<c>.sp` (the bench's
preset pump from 0 V, real bias and lpf, `tran 0.5n 2.1u`) through `benches/spice.py`'s corner
header at tt, ss and ff. Their plot is withdrawn: no make target draws it.

Loop gain of the follower at rest (scratch copy of the cell with a 1 GH / 1 F break at MNbf's
gate, `build/work/loopfix/cpac.sp`, real filter, `vmid` 1.0 V): crossover 15.8 / 11.0 / 20.7 MHz,
margin 96 / 85 / 88° at tt / ss / ff; 72 / 70 / 74 dB at 1 kHz.

Current from `vdd`: pump on at code 01: 20 µA (replica) + 20 µA (source) + 40 µA (dummy buffer
tail) = 80 µA, 0.14 mW at tt, plus the 10 µA of `ib` counted in `bias`. The follower draws 60 µA
plus what it sources, only while `preset` = 1.

## Not yet shown

- Transistor mismatch (no seeded samples run); the current is set by ratios of equal units, and
  the follower's offset would move with the pair's mismatch.
- The pump's current at the crossings, now the bias's: `signoff sim benches/crossings.toml cp
  --corner X` on the tree of 9da1015 (make crossings' four corners, one at a time; the table of
  docs/design/crossings.md is not regenerated here):

  | figure | ss −40 °C 1.71 V R/C high | ff 125 °C 1.71 V R/C low | ss 125 °C 1.71 V R/C low | ff −40 °C 1.89 V R/C high | want |
  |---|---|---|---|---|---|
  | cp_i_ua_c0 | 10.94 | 17.74 | 16.85 | 10.74 | 13.5–16.5 |
  | cp_i_ua_c1 | 14.57 | 23.61 | 22.42 | 14.31 | 18–22 |
  | cp_i_ua_c2 | 18.19 | 29.45 | 27.95 | 17.88 | 22.5–27.5 |
  | cp_i_ua_c3 | 21.79 | 35.26 | 33.46 | 21.43 | 27–33 |
  | cp_mismatch_mid_pct | 2.60 | 1.66 | 1.60 | 1.57 | ≤ 5 |
  | cp_mismatch_end_pct | 2.75 | 1.99 | 1.93 | 1.70 | ≤ 10 |
  | cp_preset_settle_mv | 73.3 | 1.14 | 1.12 | 0.25 | ≤ 5 |
  | cp_off_leak_na | 0.0105 | 0.0056 | 0.0616 | 0.0099 | ≤ 1 |

  The four currents leave their ±10 % at all four (−28 % to +18 % on code 01): the beta
  multiplier's current is n·Vt·ln 8 over a poly resistor, and the resistor's corner moves it as
  much as the temperature (docs/design/bias.md); the ideal 10 µA hid it (pending
  `crossings-cp-current`; docs/failures.md, pfd, cp, lpf item 17). The preset at ss −40 °C was
  already missed (pending `crossings-cp-ss-cold`); the deck of 73a695f on today's cells reads
  57.7 mV there, and the new deck 16.9 mV with the regulator's gate taken off `vctrl`: the
  follower has not settled at 0.5 µs at that corner, and its reading swings with small loads.
