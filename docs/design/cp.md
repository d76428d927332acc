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
  to vss, the PMOS diode gate to vdd, so both sources are off (tristate). `preset` = 1 also ties
  `vctrl` to `vmid` through a pass gate (2 µm N, 4 µm P).

## Figures

Bench `benches/cp.sp`: eight pumps (four codes × up held on / dn held on), `vctrl` swept by
`dc Vc 0.8 1.2 0.01`; an ideal 10 µA into each `ib` stands in for `bias`. Run with the deck body
through `model/spice.py`'s `Sim` (scratch runner `build/work/pfd/run.py cp <corner>`), and again
with `signoff sim build/work/pfd/foyl_try.toml cp --corner <tt|ss|ff>` (a scratch copy of
signoff/foyl.toml with the proposed [[bench]] and [[spec]] entries appended), same figures:

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) | want |
|---|---|---|---|---|
| cp_i_ua_c0 (00) | 14.94 | 14.92 | 14.99 | 15 |
| cp_i_ua_c1 (01) | 19.90 | 19.86 | 19.97 | 20 |
| cp_i_ua_c2 (10) | 24.84 | 24.78 | 24.93 | 25 |
| cp_i_ua_c3 (11) | 29.77 | 29.68 | 29.89 | 30 |
| cp_mismatch_mid_pct (0.85–1.15 V, worst code) | 1.35 | 1.23 | 1.58 | ≤ 5 |
| cp_mismatch_end_pct (0.8 and 1.2 V) | 1.51 | 1.52 | 1.70 | ≤ 10 |

Before the 4.1 µm trim (source 4 µm, same bench): mismatch 3.3/3.5 % tt, 3.3/3.6 % ss,
3.5/3.6 % ff (mid/end).

Current from `vdd` at code 01, pump on: 20 µA (replica) + 20 µA (source) + 40 µA (buffer tail)
= 80 µA, 0.14 mW at tt, plus the 10 µA of `ib` counted in `bias`.

## Not yet shown

- Transistor mismatch (no seeded samples run); the current is set by ratios of equal units.
- Leakage into `vctrl` while tristated, and the buffer's settling on long pulses.
- `bias` itself in the bench (ideal 10 µA). `vmid` must charge C1 + C2 (46 pF) through the
  preset gate: with a divider of 100 kΩ source resistance that is τ = 4.6 µs, longer than the
  1 µs of start-up step 1, so `bias`'s `vmid` impedance matters (not checked here).
