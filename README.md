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
its state. The divider is drawn (`layout/ilfd.tcl`, docs/plots/ilfd_layout.png): **every figure
marked (x) comes from a bench that holds the divider and simulated its extraction (read in
each run folder's `cells.spice`; the `values.csv` of foyl's run labels every row "schematic",
pending `values-netlist-label`); the rest are on schematics (blocks not yet drawn).
**Run J** is this stop's CI run: `bash .ci/run` on a clean clone of commit 191e96c with an empty
HOME, started at 22:00 UTC on 2026-12-23 on 8 cores. It ended foyl_ilfd in SIGNOFF PASS and foyl
in SIGNOFF FAIL (exit 2), on one item: the project's own row `quadrature_fall` read 3.21° on seed 21 (over its 3°), and is
now on the pending list. It took 134 min 34 s (over the 75-minute bound, R31; pending `R31-ci-wall`),
counting 858.4 CPU-minutes in the sign-off runs and 881.3 in all processes. The figures are read from its run folders
(`build/signoff/foyl/spec/BENCH/POINT/` and its `values.csv`). Where a row runs at several
points, the figure is the worst; "pending" rows stand on `signoff/pending` with their reasons.
The commits after 191e96c move the trim guesses to the drawn divider's codes (fewer trim runs,
the same answers by construction), put `quadrature_fall` and the extracted figures on the
pending list, and change the README, the review table, the notes and the plots; they have not
been through a CI run of their own.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) (x) | ≤ 640 MHz | 117.0 / 149.1 | 53.8 / 101.7 | 190.4 / 210.4 | met |
| band_high (−40 / 125 °C) (x) | ≥ 800 MHz | 1618 / 1341 | 1301 / 1120 | 1942 / 1591 | met |
| band_overlap (−40 / 125 °C) (x) | ≥ 10 % | 192 / 74.5 | 385 / 112 | 114 / 48.0 | met |
| ilfd_lock_below (320 / 400) (x) | ≥ 12 % | 36.56 / 23.75 | 15.62 / 19.06 | 39.69 / 36.25 | met |
| ilfd_lock_above (320 / 400) (x) | ≥ 12 % | 38.75 / 27.81 | 16.56 / 16.25 | 57.19 / 50.31 | met |
| ilfd_lock_*_extracted (foyl_ilfd, 320 / 400) (x) | ≥ 12 % at ss | — | 15.62 / 19.06 below, 16.56 / 16.25 above | — | met (SIGNOFF PASS; DRC, LVS, the layout fault) |
| quadrature (30 seeds, 400) (x) | ≤ 3° | 2.79° (seed 30); mean +0.49°, σ 1.26° | — | — | met |
| duty_low / duty_high (30 seeds, 400) (x) | ≥ 48 %, ≤ 52 % | 48.70 % (seed 24) / 49.85 % (seed 22) | — | — | met |
| quadrature_fall (own row, 30 seeds, 400) (x) | ≤ 3° | 3.21° (seed 21; the next 2.74°, seed 5) | — | — | pending (2.40° on the schematic, run I) |
| trim_phase / trim_duty (400) (x) | ≤ 3°, ≤ 2 % | 1.08° / 0.73 % | 0.75° / 0.96 % | 0.76° / 1.32 % | met |
| bandwidth (320/360/400) (x) | 1–3 MHz | 2.00 / 2.06 / 2.09 | 2.58 / 2.27 / 2.69 | 1.93 / 2.19 / 1.98 | met (model) |
| phase_margin (x) | ≥ 50° | 63.0–63.2 | 60.7–62.9 | 60.4–60.7 | met (model) |
| jitter (ss 400; tt, ff printed beside) (x) | ≤ 15 ps | 8.90 | 8.84 | 6.93 | met (model) |
| lock_time (x) | ≤ 25 µs | 18.0–18.1 | 17.8–18.0 | 18.0–18.1 | met (model) |
| ref_spur (320/360/400) (x) | ≤ −35 dBc | −78.8 / −82.7 / −75.8 | −76.9 / −75.5 / −72.2 | −94.2 / −88.9 / −92.0 | met |
| loop_lock (320 / 400; tt 360 swallow) (x) | 1 | 1 / 1; 1 | 1 / 1 | 1 / 1 | met |
| model_agreement (320 / 400) (x) | ≤ 20 % | 19.6 / 10.5 (360: 10.6) | 13.9 / 11.0 | 19.3 / 18.7 | met |
| power (400) (x) | ≤ 14 mW | 6.88 mW (the whole transistor run) | — | — | met |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | 0, 22.25 µs (the cal bench) | — | — | met (RTL around the plant) |
| flow_* (8 rows) | periods, slack, 0 violations | — | — | — | pending: flow not built |

CI run J: 134 min 34 s on 8 cores (run I, on 59be753 with the schematic divider: 85 min 15 s).
CPU-minutes by bench in run J: iq 428.8, loop 191.8, ilfd 84.3 (and 25.9 in foyl_ilfd), ring 40.4, model 25.4, pfd 21.2, spur 13.9, tap 13.8, obuf 6.6, psdiv 4.1, cp 1.1, cal 1.0, reg 0.2. The drawn divider's extraction has 133 devices where the
schematic has 45 instances, and the iq seeds' trim guess was the schematic's, so the iq bench's
seeds took 320 CPU-minutes (docs/failures.md, CI items); the loop's whole tt 400 run started about
75 minutes in.

![The divider as drawn (make layout-plot)](docs/plots/ilfd_layout.png)

![The whole loop on transistors at tt 400 MHz after the 1 ns reference step, against the model (run I)](docs/plots/lock_transient_tt_400.png)

What moved since run I, and why (issue "The divider drawn in Magic Tcl"):
- **The divider is drawn** in one Magic Tcl script, `layout/ilfd.tcl`, with the kit's device
  generators wired by hand: each stage's 30 tail units in a 3 × 10 common-centroid array of its
  own under its pairs, the pairs ABBA with end dummies, I and Q mirror images; 15 458 µm². DRC,
  LVS and parasitics pass (`make layout`), and LVS catches the planted layout fault. Its
  schematic lost its wire-load capacitors; both configurations simulate the extraction.
- **Lock range on the extraction.** The first layout's tail nodes carried 110–120 fF and left
  ss 320 at 10.31 % below the target; a second floorplan put each stage's tail array right under
  its pairs (tail nodes 62–74 fF): 15.62 / 16.56 % at ss 320 and 19.06 / 16.25 % at ss 400
  (docs/failures.md, ilfd items 34–39). The extraction slows the divider 14–18 % at a fixed code;
  the rule picks higher codes, inside the span (docs/design/ilfd.md, Drawn: schematic against
  extracted at six points).
- **Quadrature on the extraction**: 2.79° worst of 30 seeds (met); the falling edges 3.21° on
  seed 21 (pending); the divider's own quadrature 90.06–90.73° (the outputs' wiring differs by
  4.4 and 6.4 fF; pending ilfd-quad, ilfd-layout-match).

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
always runs the whole transistor loop: 51.8 CPU-minutes on one core with the drawn divider (tt 400 in run J; 41 on the schematic in run I);
`python3 model/foyl.py loop --two-runs` runs CI's settling run and ten transistor cycles instead
(15–19 CPU-minutes a point in run I).
`make loop VIEW=behav RATE=360` runs the behavioural view (`behav/`, `benches/loop_behav.sp`)
in under a minute with no kit loaded and no netlists; it prints its figures and says that it
ignores CORNER. `make test` took 134 minutes on 8 cores in run J (above; 85 in run I on the schematic divider).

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
`make datasheet` writes `docs/datasheet.md` from the last sign-off run in `build/` (after
`make test`; `RUN='...'` names the run in its header) and fails, naming what is missing, when
there is none.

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
