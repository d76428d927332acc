# Foyl — quadrature clock PLL for a DDR PHY (SKY130)

Foyl is an analog integer-N charge-pump PLL on SKY130 at 1.8 V ± 5 %, −40 to 125 °C. From a
40 MHz reference it delivers an I clock and a 90° Q strobe at 320, 360 or 400 MHz (640–800 Mb/s
DRAM data). A regulated three-stage pseudo-differential ring oscillator runs at twice the
output rate and drives the tails of an injection-locked two-stage ring divider, whose two
stages fall in quadrature; converters, a pulse-swallow divider and glitch-free output buffers
complete the loop.

## Block diagram

```
 ref 40M ─► pfd ─up/dn─► cp ──vctrl──┬─► reg ──vreg──┬─► ring (3-stage pseudo-diff, band[2:0])
   ▲         │late,miss   │  ▲  lpf ─┘   (5T OTA,     │      │op/on (rail to rail at vreg)
   │         ▼            │  vmid        PMOS pass)   │      ├──► ilfd tails (÷2, trim[3:0]) ─ip/in,qp/qn─► cml2cmos ×2 ─► obuf ×2 ─► strobe routes ─► clk_i, clk_q
   │      logic ◄─ fb, quad[1:0] ──────────────────────────────┐ └──► tap (TSPC ÷2, vreg→vdd; samples I,Q)  │clk_i (CMOS)
   │   (sequencer, lock,  │                                    │            │                               │
   │    LOR, APB regs) ───┴► band, trim, cp_i, preset,  psdiv ◄── sel_tap mux ┴──────────────────────────────┘
   │                          sel_tap, S, en, bypass     (TSPC 2/3, P=4, S=0..2: ÷8+S)
   └──────────────────────────────────────────────────── fb ◄──┘       bias (beta multiplier) feeds every block
```

## Results

Every binding row of the specification, its limit, its figure at each corner where it ran, and
its state. All figures are on the schematic (no block is drawn yet). **Run E** is the final CI
run of this issue: `bash .ci/run` on a clean clone of commit 3446c8c (2026-12-22), its
`signoff run signoff/foyl.toml` (figures from `build/signoff/foyl/spec/values.csv`); it ended
with foyl_ilfd SIGNOFF OPEN and foyl SIGNOFF FAIL only because five missed rows (trim_phase, trim_duty, loop_lock at ff 400, model_agreement, and the R19 budget) were not yet on the pending list; the list was mended in the next commit, with no other change that a bench reads. Where a row runs at several points, the figure is the worst; "pending" rows stand on
`signoff/pending` with their reasons.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) | ≤ 640 MHz | 116.3 / 152.7 | 52.5 / 101.3 | 192.1 / 220.8 | met |
| band_high (−40 / 125 °C) | ≥ 800 MHz | 1618 / 1354 | 1279 / 1114 | 1970 / 1630 | met |
| band_overlap (−40 / 125 °C) | ≥ 10 % | 195 / 72.5 | 389 / 112 | 116 / 45.6 | met |
| ilfd_lock_below (320 / 400) | ≥ 12 % | 32.8 / ≥ 40 | 30.3 / ≥ 40 | 38.4 / 27.5 | met (40 % is the search limit) |
| ilfd_lock_above (320 / 400) | ≥ 12 % | ≥ 40 / ≥ 40 | 22.5 / 15.6 | ≥ 40 / ≥ 40 | met |
| quadrature (30 seeds, 400) | ≤ 3° | 1.1–33.5°, seed 11 failed | — | — | pending |
| duty_low / duty_high (30 seeds) | 48–52 % | 42.6 / 61.5 % | — | — | pending |
| trim_phase / trim_duty (400) | ≤ 3°, ≤ 2 % | 1.23° / 1.34 % | 1.29° / 1.55 % | sweep failed | pending (ff) |
| bandwidth (320/360/400) | 1–3 MHz | 2.02 / 2.08 / 2.10 | 2.53 / 2.25 / 2.69 | 1.97 / 2.24 / 2.02 | met (model) |
| phase_margin | ≥ 50° | 63.0–63.1 | 60.7–63.0 | 60.5–60.7 | met (model) |
| jitter (ss 400) | ≤ 15 ps | — | 9.04 | — | met (model) |
| lock_time | ≤ 25 µs | 18.0–18.1 | 17.9–18.0 | 18.0–18.1 | met (model) |
| ref_spur (320/360/400) | ≤ −35 dBc | −80.4 / −76.1 / −80.6 | −77.0 / −75.2 / −72.1 | −92.1 / −88.8 / −91.4 | met |
| loop_lock (320 / 400) | 1 | 1 / 1 (whole run at 400) | 1 / 1 | 1 / 0 | pending (ff 400) |
| loop_lock_swallow (360) | 1 | 1 | — | — | met |
| model_agreement (320 / 400) | ≤ 20 % | 41.2 / 41.0 | 14.9 / 15.5 | 87.7 / 88.4 | pending |
| power (400) | ≤ 14 mW | 5.64 | — | — | met (whole run) |
| power_stretch (stretch) | ≤ 10 mW | 5.64 | — | — | met |
| static_phase_error (stretch) | ≤ 30 ps | 12.5–17.7 | — | — | met |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | 0, 22.25 µs | — | — | met (RTL around the plant) |
| reset_unknowns | 0 | 0 | — | — | met |
| flow_* (8 rows) | periods, slack, 0 violations | — | — | — | pending: flow not built |
| ilfd_lock_*_extracted (foyl_ilfd) | ≥ 12 % at ss | — | met on the schematic | — | pending: not drawn |

Other figures of run E: the project's own rows (psdiv, tap, obuf, pfd, cp, reg) are met at tt, ss and ff, among them
pfd_reset 236–376 ps, lost_ref_peak 33–44 mV, cp_preset_settle 0.44–0.72 mV, the regulator's
crossover 29.7–61.3 MHz with 53.8–64.7° of margin, tap power 0.16–0.20 mW, obuf least pulse
48.6 %. The three planted faults (psdiv swallow decode, the filter resistor at half length, a
trim taking a code on its count alone) were each caught. 142 known-answer tests passed. The
whole-loop run at tt 400 locked with 5.64 mW; the iq bench's seeds read 1.1–33.5° of quadrature
error, dominated by the converters' offset under mismatch (docs/design/iq.md).

**CPU-minutes by bench (run E, from each run's own accounting, R19):** iq 289.4 (33 runs), loop 133.7 (7), tap 29.0, pfd 17.1, ilfd 17.3 + 7.3 (foyl_ilfd), ring 12.9,
model 12.2, spur 7.5, obuf 5.5, psdiv 3.9, cp 1.1, cal 0.6, reg 0.2, reset 0.0: 537.8 in all,
over the budget of 240 (R19, on `signoff/pending`); the run took 95 minutes on 8 cores.

Run F (`bash .ci/run` on a clean clone of 7ce9d61) ended SIGNOFF OPEN for both configurations,
with 142 tests passed. Its loop_lock and model_agreement figures equal run E's; its other rows
were not compared with run E, so the table above still names run E. It counted 729.5
CPU-minutes: iq 399.6, loop 176.3, tap 41.0, pfd 24.2, ring 21.4. The difference from run E's
537.8 was not traced. The run took 110 minutes on 8 cores, close to the 120-minute limit.

![lock transient at tt 400 MHz: transistors and the model's phase error per cycle (make loop on 8239672)](docs/plots/lock_transient_tt_400.png)

## Two commands

```
make loop            # the main job: the whole loop on transistors at tt, 400 MHz
make test            # what CI runs (.ci/run): tests, netlists, behavioural loop, sign-off runs
```

`make loop CORNER=ss RATE=320` picks another corner (tt, ss, ff) and rate (320, 360, 400);
an unknown one stops at once with the valid list. `make loop` always runs the whole transistor
loop (about 35 CPU-minutes); `python3 model/foyl.py loop --two-runs` runs CI's settling run and
ten transistor cycles instead. `make loop VIEW=behav RATE=360` runs the behavioural view
(`behav/`, `benches/loop_behav.sp`) in under a minute with no kit loaded.

Other targets: `make netlists` (the leaves from xschem), `make ilfd` (the divider bench at
CORNER and RATE; `MC=1` runs the iq bench's 30 fixed seeds outside signoff), `make model` (the
loop model at CORNER and RATE, its jitter table by source and the plots), `make cal` (the
logic's cocotb bench around the plant model). `make layout` and `make datasheet` say that they
are not built yet (the next issues) and fail.

The project needs the machine's sign-off command, `signoff` (`signoff help`): `make test` runs
the known-answer tests (`tests/`, pytest), the behavioural loop at each rate, then
`signoff run` on each configuration in `signoff/` (`foyl.toml`, and `foyl_ilfd.toml`, the
divider as it will be drawn), each checking its rows against the locked limits
(`signoff/*.limits.toml`), and prints the CPU-minutes by bench. Only a last line of **SIGNOFF
PASS** is signed off; SIGNOFF OPEN means every failing item is on the pending list
`signoff/pending`, which CI prints, each with its reason.

It also needs ngspice, xschem, Icarus (iverilog, vvp) and the SKY130 kit under `$PDK_ROOT` (the
machine's own), and the Python packages of `requirements.txt`, which `.ci/run` installs.

## Layout of the tree

| folder | what |
|---|---|
| `xschem/` | leaf schematics and symbols, one block a file (`make netlists` exports them to `build/netlist/`) |
| `netlist/` | `foyl_analog.spice`, the hand-written level that wires the leaves with their wire loads |
| `behav/` | the behavioural view of every leaf, for SoC simulation |
| `benches/` | ngspice decks and command benches of the sign-off configuration |
| `model/` | `foyl.py` (the loop and model benches, `make loop`, `make model`), `loop.py`, `noise.py`, `startup.py` (the loop model), `measure.py` (block measurements on transistors), `trim.py` (the trim rule and the divider's lock test), `spice.py`, `waves.py`, `accounting.py` |
| `signoff/` | `foyl.toml` (cells, benches, faults), `foyl_ilfd.toml` (the divider alone, to be drawn), the locked `*.limits.toml`, `pending` |
| `rtl/`, `tb/` | the logic in SystemVerilog; its cocotb cal bench, plant model and reset test |
| `tests/` | known-answer tests of every measurement (`pytest`), their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `docs/` | `design.md` (design notes per block), `failures.md`, `review.md` (design-review table), plots |
| `layout/`, `flow/` | the divider's layout and the logic's flow: not built yet (see `signoff/pending`) |
