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
its state. All figures are on the schematic (no block is drawn yet). **Run I** is this stop's CI
run: `bash .ci/run` on a clean clone of commit 59be753 with an empty HOME, started at 16:22 UTC
on 2026-12-23 on 8 cores; it ended SIGNOFF OPEN for foyl and foyl_ilfd (exit 0) in 85 min 15 s
(over the 60-minute bound, R31; pending `R31-ci-wall`), counting 504.3 CPU-minutes in the sign-off
runs and 524.9 in all processes. The figures are read from its run folders
(`build/signoff/foyl/spec/BENCH/POINT/` and its `values.csv`). Where a row runs at several
points, the figure is the worst; "pending" rows stand on `signoff/pending` with their reasons.
The commits after 59be753 make `benches/iq.py`'s trim class the model's (`trim.Guessed`; the
known-answer tests and seed 2 at tt 400 read the same figures to the last digit), give the ring
trim test's circuit, edges and verdict one place in `model/foyl.py` for the loop and the iq
sweeps (the loop's trim deck compared with 59be753's: the same text), share one test helper, and
change the README, the review table, the notes and the plots.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) | ≤ 640 MHz | 123.6 / 154.7 | 57.1 / 106.1 | 199.5 / 217.5 | met |
| band_high (−40 / 125 °C) | ≥ 800 MHz | 1690 / 1389 | 1363 / 1162 | 2022 / 1645 | met |
| band_overlap (−40 / 125 °C) | ≥ 10 % | 191 / 74.0 | 383 / 111 | 113 / 48.1 | met |
| ilfd_lock_below (320 / 400) | ≥ 12 % | 36.6 / 31.6 | 25.6 / 19.7 | 31.3 / 31.9 | met (unclipped search) |
| ilfd_lock_above (320 / 400) | ≥ 12 % | 42.2 / 29.4 | 21.3 / 18.4 | 69.4 / 56.6 | met |
| quadrature (30 seeds, 400) | ≤ 3° | 2.45° (seed 6); σ 0.98°, mean +0.59° (split by block: docs/design/iq.md) | — | — | met |
| duty_low / duty_high (30 seeds, 400) | ≥ 48 %, ≤ 52 % | 48.81 % (seed 18) / 49.99 % (seed 30) | — | — | met |
| quadrature_fall (own row, 30 seeds, 400) | ≤ 3° | 2.40° (seed 25) | — | — | met |
| trim_phase / trim_duty (400) | ≤ 3°, ≤ 2 % | 0.88° / 0.73 % (codes 2–8) | 0.95° / 0.95 % (codes 5–12) | 0.74° / 1.30 % (codes 1–9) | met |
| bandwidth (320/360/400) | 1–3 MHz | 2.10 / 2.17 / 2.16 | 2.40 / 2.36 / 2.82 | 2.02 / 2.28 / 2.06 | met (model) |
| phase_margin | ≥ 50° | 62.9–63.0 | 59.9–62.4 | 60.6–60.6 | met (model) |
| jitter (ss 400; tt, ff printed beside) | ≤ 15 ps | 8.89 | 9.38 | 7.04 | met (model) |
| lock_time | ≤ 25 µs | 18.0 | 17.8–17.9 | 18.0–18.1 | met (model) |
| ref_spur (320/360/400) | ≤ −35 dBc | −81.1 / −79.3 / −81.9 | −76.9 / −74.6 / −72.0 | −89.4 / −88.6 / −89.3 | met |
| loop_lock (320 / 400; tt 360 swallow) | 1 | 1 / 1; 1 | 1 / 1 | 1 / 1 | met |
| model_agreement (320 / 400) | ≤ 20 % | 18.5 / 6.2 | 10.8 / 10.3 | 6.9 / 9.4 | met |
| power (400) | ≤ 14 mW | 6.55 mW (the whole transistor run) | — | — | met |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | 0, 22.25 µs (make cal, run M1 of docs/design/logic.md) | — | — | met (RTL around the plant) |
| flow_* (8 rows) | periods, slack, 0 violations | — | — | — | pending: flow not built |
| ilfd_lock_*_extracted (foyl_ilfd) | ≥ 12 % at ss | — | met on the schematic (19.7 / 18.4 % at 400) | — | pending: not drawn |

CI run I: 85 min 15 s wall on 8 cores (run H, on 92579e6: 96 min 29 s). CPU-minutes by bench in run I:
iq 207.7, loop 146.8, ilfd 42.0 (and 12.1 in foyl_ilfd), ring 24.5, pfd 19.0, model 16.9, tap
12.1, spur 10.5, obuf 6.0, psdiv 4.4, cp 1.3, cal 0.9, reg 0.2 (run H: 619.4 in all); the loop's
whole tt 400 run started 32 minutes in and ended at 73, and the faults took about 12 minutes after
the rows.

![The whole loop on transistors at tt 400 MHz after the 1 ns reference step, against the model (run I)](docs/plots/lock_transient_tt_400.png)

What moved since run G (CI on 348ae3f), and why (issue "Quadrature by design"):
- **Quadrature, duty and the trim rows.** The third design review (R26–R36) found that random
  mismatch alone gave σ ≈ 2.3° between I and Q, that the converter loaded the divider's two
  outputs unequally, and that the tap sampled the divider single-ended. The quadrature chain was
  re-cut once, by the budget:
  - the divider (round 5, docs/design/ilfd.md): input pairs lvt W 72 L 0.45 and cross-coupled
    pairs W 48 L 0.45 (13.8× the first cut's pair area), tail units W 12 L 1 at 15 µA, loads
    1.34 kΩ with no load MIM, and two lvt inverters a side on vreg driving its 7 µm coupling
    MIMs so the ring sees 8–18 fF;
  - the converter (round 5, docs/design/cml2cmos.md): a resistively loaded lvt pair (inputs
    16.62 / 16.75 fF) ahead of the complementary slicer and a swapped copy of it, with a
    duty-correction loop;
  - the tap (round 4, docs/design/tap.md): samples ip against in and qp against qn through
    always-on preamps; the ring's dummy on `on` is a copy of its input.
- **The iq bench** runs one tap start a seed (the starts agree within 0.09°), prints the
  falling-edge quadrature as the project's own row `quadrature_fall`, tests the seeds' trim codes
  on the divider alone with the seed's own draws, runs every code in the no-mismatch sweep, and
  splits the mismatch by block (`--split`).
- **The ilfd bench** prints the paper's m and φmax on the opened stage, searches until lock is
  lost with no clip, and prints the least tail current over the cycle.
- **model_agreement at ff** is now met (it was 23.0 / 20.9 %): on the re-cut the ten transistor
  cycles agree with the model within the row; the cause of the old miss was not traced further.
- **CI** starts every sign-off configuration at once on every core, with the tests and the
  behavioural loop beside them at low priority, and prints its wall time and the CPU-minutes by
  bench and in all. The ring, psdiv, ilfd, iq and loop benches were cut for CI with their
  figures unchanged (each bench's design notes give before and after); the 60-minute bound is
  still missed (pending `R31-ci-wall`: signoff starts the loop's whole run after the rows ahead
  of it).
- **The iq split** on 10 seeds of the re-cut (tt 400): σ of quadrature by contributor, divider
  0.35° (budget 0.58°), converters 0.67° (0.35°), buffers and routes 0.93° (0.30°), rest 0.59°
  (0.20°); pending `iq-split-budget` (docs/design/iq.md).
- **The logic**: an S = 3 override is refused, a recalibrate is held in the APB domain until
  the reference domain takes it, a refused write changes nothing (six new cal cases).

## Two commands

```
make loop            # the main job: the whole loop on transistors at tt, 400 MHz
make test            # what CI runs (.ci/run): netlists, layout, tests, behavioural loop, sign-off runs
```

`make loop CORNER=ss RATE=320` picks another corner (tt, ss, ff) and rate (320, 360, 400);
an unknown one stops at once with the valid list (`make point` checks a pair alone). `make loop`
always runs the whole transistor loop: 41 CPU-minutes on one core (tt 400 in run I, 2456 CPU-s);
`python3 model/foyl.py loop --two-runs` runs CI's settling run and ten transistor cycles instead
(15–19 CPU-minutes a point in run I).
`make loop VIEW=behav RATE=360` runs the behavioural view (`behav/`, `benches/loop_behav.sp`)
in under a minute with no kit loaded and no netlists; it prints its figures and says that it
ignores CORNER. `make test` took 85 minutes on 8 cores in run I (above).

Other targets: `make netlists` (the leaves from xschem; it says why xschem failed, for example
a missing kit, xschemrc or `$HOME/.xschem`), `make ilfd` (the divider bench at CORNER and RATE,
checked as `make loop` checks them; `MC=1` runs the iq bench's 30 fixed seeds outside signoff,
one core a seed), `make model` (the loop model at CORNER and RATE, its jitter table by source and
its plots, into `build/model/`), `make plots` (redraws `docs/plots/` from a finished run, named
in each caption: by default the CI run that `build/ci_run.txt` names), `make cal` (the logic's
cocotb bench around the plant model), `make layout` (the divider drawn by `layout/ilfd.tcl` in
Magic, then `signoff extract` and foyl_ilfd's drawn checks, DRC, LVS and parasitics, in about 15
seconds; a failed step is named), `make layout-plot` (`docs/plots/ilfd_layout.png` from the GDS,
KLayout's Python module) and `make ilfd LAYOUT=1` (the divider bench on the extracted layout).
`make datasheet` says that it is not built yet (the next issue) and fails.

The project needs the machine's sign-off command, `signoff` (`signoff help`): `make test` starts
`make layout`, then `signoff run signoff/foyl.toml` and `signoff run signoff/foyl_ilfd.toml` (the
divider alone as drawn) at once on every core, and beside them runs the known-answer tests (`tests/`, pytest)
and the behavioural loop at each rate; each configuration checks its rows against the locked limits
(`signoff/*.limits.toml`). It then prints the pending list, the CPU-minutes by bench and each
configuration's last line, and `.ci/run` its wall time. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means every failing item is on the pending list `signoff/pending`,
which CI prints, each with its reason.

It also needs ngspice, xschem, Icarus (iverilog, vvp), Magic, Netgen, KLayout's Python module
(in `$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT` (the machine's own), and the Python packages of `requirements.txt`, which `.ci/run` installs.

## Layout of the tree

| folder | what |
|---|---|
| `xschem/` | leaf schematics and symbols, one block a file (`make netlists` exports them to `build/netlist/`) |
| `netlist/` | `foyl_analog.spice`, the hand-written level that wires the leaves with their wire loads |
| `behav/` | the behavioural view of every leaf, for SoC simulation |
| `benches/` | ngspice decks and command benches of the sign-off configuration; `cml2cmos_mm.py`, the converter-alone mismatch bench (outside signoff) |
| `model/` | `foyl.py` (the loop and model benches, `make loop`, `make model`), `loop.py`, `noise.py`, `startup.py` (the loop model), `measure.py` (block measurements on transistors), `trim.py` (the trim rule and the divider's lock test), `plots.py` (`make plots`), `spice.py`, `waves.py`, `accounting.py` |
| `signoff/` | `foyl.toml` (cells, benches, faults), `foyl_ilfd.toml` (the divider alone, to be drawn), the locked `*.limits.toml`, `pending` |
| `rtl/`, `tb/` | the logic in SystemVerilog; its cocotb cal bench, plant model and reset test |
| `tests/` | known-answer tests of every measurement (`pytest`), their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `docs/` | `design.md` (design notes per block), `failures.md`, `review.md` (design-review table), plots |
| `layout/`, `flow/` | the divider's layout and the logic's flow: not built yet (see `signoff/pending`) |
