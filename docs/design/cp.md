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
`dc Vc 0.8 1.2 0.01`, an ideal 10 µA into each `ib` and an ideal 1.0 V `vmid`; a ninth pump
tristated (en = 0, preset = 0) on the same sweep for the leakage; and two pumps on the real bias
and the real filter for the preset, one from a discharged filter (`vctrl` and C1 at 0 V), one
from a filter at 1.2 V (a rate change), preset rising at 100 ns, `vctrl − vmid` read 0.5 µs later.
Run `signoff sim signoff/foyl.toml cp --corner C`, with the final 17 × 17 µm C2 (the first runs with 18 × 18 µm gave the same figures to the digits shown):

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) | want |
|---|---|---|---|---|
| cp_i_ua_c0 (00) | 14.94 | 14.92 | 14.99 | 15 |
| cp_i_ua_c1 (01) | 19.90 | 19.86 | 19.97 | 20 |
| cp_i_ua_c2 (10) | 24.84 | 24.78 | 24.93 | 25 |
| cp_i_ua_c3 (11) | 29.77 | 29.68 | 29.89 | 30 |
| cp_mismatch_mid_pct (0.85–1.15 V, worst code) | 1.35 | 1.22 | 1.59 | ≤ 5 |
| cp_mismatch_end_pct (0.8 and 1.2 V) | 1.51 | 1.51 | 1.71 | ≤ 10 |
| cp_preset_settle_mv (from 0 V) | 0.47 | 0.72 | 0.44 | ≤ 5 |
| cp_off_leak_na (tristated, 0.8–1.2 V) | 0.011 | 0.062 | 0.010 | ≤ 1 |

The pump's rows are the same as before the follower (to the last digit shown), so the follower
adds no current while off. From a filter at 1.2 V, `cp_preset_from_hi_mv` (a figure, not a row)
is 0.49 / 0.39 / 0.40 mV at tt / ss / ff; scratch runs of the same pumps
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
- `bias` in the pump-current benches (ideal 10 µA there; the preset pumps use the real bias).
