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
its state, from the run named here:

- **Run AD**, CI's run: `bash .ci/run` on a clean clone of 212cf73 with an empty HOME and
  nothing else running, 8 cores, 08:39-10:36 UTC on 2026-12-27: 116 min 24 s, 874.5 CPU-minutes in
  all processes, exit 0 (the detector's masters cleared before its reset ends, with its rows of
  one set an edge and the net charge's sign).
- foyl **SIGNOFF OPEN**, 71 of its 72 spec items passed: quadrature misses at one seed of 30
  (seed 18, 3.30° against 3°; the next 2.80°, seed 17), which `signoff/pending` holds with its
  cause and attempts; foyl_ilfd **SIGNOFF PASS**; the three planted faults were caught; 571
  known-answer tests passed. Every figure below is run AD's; the datasheet gives each point.
- Run AD held CI's 120 minutes by 3.6 on a machine that ran run S's benches at 1.4 times their
  CPU; on slower machines CI's runs of this tree's benches stopped at 120 minutes (runs V and AE,
  and CI's own runs of 402302b, 21bd082, b364752 and adbd8ef; docs/failures.md, CI items; pending
  R19-ci-budget, R31-ci-wall). Run AF (f1fb823, trim and edge tests that the runs already settle
  left out, every figure that ran run AD's) ran at 1.3-1.8 times run AD's CPU a run and ended
  SIGNOFF FAIL in 131 minutes on 25 runs stopped at their 110-minute time-out.
  Run AG (4b8fd2d, the same benches, 17:49-19:47 UTC 2026-12-27, clean clone, nothing else running) exited 0 in 117 min 41 s with 893.5 CPU-minutes at about 1.13 times run AD's CPU a run: foyl SIGNOFF OPEN 71 of 72 (quadrature at seed 18, pending), foyl_ilfd PASS, 3 of 3 faults, 625 tests, all 33 iq runs run AD's figures.
- Before: run S (81ead66, 84 min 49 s, 626.3 CPU-minutes), on the detector that set twice an edge
  below about 0 °C at ss 1.71 V (docs/failures.md, pfd, cp, lpf item 19), had run AD's verdicts on
  the 68 rows it had; run R (f611fd1, 113 min 41 s, 806.7 CPU-minutes) failed on the quadrature
  rows (seeds 17 and 18 at 3.25° and 4.13°, seed 28 no value); run Q (73a695f, before R43 and the
  power-down) passed 68 of 68.

The divider is drawn (`layout/ilfd.tcl`, docs/plots/ilfd_layout.png): **every figure marked (x)
comes from a bench that holds the divider and simulated its extraction** (the merged netlist:
each run folder's `cells.spice`, under signoff's title line "* The cells of bench NAME", reads
"* ilfd, extracted by the project"; the `values.csv` of foyl's run labels every row
"schematic", pending `values-netlist-label`); the rest are on schematics (blocks not drawn).
Where a row runs at several points, the figure is the worst; the generated datasheet
(`docs/datasheet.md`, from run AD) gives every point.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) (x) | ≤ 640 MHz | 116.7 / 148.8 | 53.53 / 101.5 | 189.5 / 209.9 | met |
| band_high (−40 / 125 °C) (x) | ≥ 800 MHz | 1619 / 1340 | 1300 / 1119 | 1945 / 1592 | met |
| band_overlap (−40 / 125 °C) (x) | ≥ 10 % | 192.6 / 74.84 | 385.5 / 111.7 | 114.1 / 48.04 | met |
| ilfd_lock_below (320 / 400) (x) | ≥ 12 % | 35.31 / 23.12 | 16.56 / 20.00 | 38.12 / 40.00 | met (driven by the ring's last stage) |
| ilfd_lock_above (320 / 400) (x) | ≥ 12 % | 37.50 / 25.31 | 16.56 / 15.94 | 53.12 / 39.38 | met |
| ilfd_lock_*_extracted (foyl_ilfd, 320 / 400) (x) | ≥ 12 % at ss | — | 16.56 / 20.00 below, 16.56 / 15.94 above | — | met (SIGNOFF PASS) |
| quadrature (30 seeds, 400) (x) | ≤ 3° | 3.30° (seed 18; 2.80° seed 17, the other 28 at most 2.01°) | — | — | **missed** at one seed (pending; run R 4.13°, run Q 2.67°) |
| duty_low / duty_high (30 seeds, 400) (x) | ≥ 48 %, ≤ 52 % | 49.09 % (seed 10) / 49.58 % (seed 17) | — | — | met |
| quadrature_fall (own row, 30 seeds, 400) (x) | ≤ 3° | 2.62° (seed 18) | — | — | met |
| trim_phase / trim_duty (400) (x) | ≤ 3°, ≤ 2 % | 1.09° / 0.74 % | 0.78° / 0.35 % | 1.00° / 1.01 % | met |
| bandwidth (320/360/400) (x) | 1–3 MHz | 2.00 / 2.06 / 2.08 | 2.56 / 2.27 / 2.69 | 1.92 / 2.19 / 1.97 | met (model) |
| phase_margin (x) | ≥ 50° | 63.0–63.2 | 60.7–62.9 | 60.4–60.7 | met (model) |
| jitter (ss 400) (x) | ≤ 15 ps | — | 9.12 | — | met (model) |
| lock_time (x) | ≤ 25 µs | 18.0–18.1 | 17.9–18.0 | 18.0–18.1 | met (model) |
| ref_spur (320/360/400) (x) | ≤ −35 dBc | −75.2 / −75.3 / −74.0 | −74.8 / −73.3 / −69.5 | −74.2 / −85.5 / −73.3 | met (ref and fb through their drivers) |
| loop_lock (320 / 400; tt 360 swallow) (x) | 1 | 1 / 1; 1 | 1 / 1 | 1 / 1 | met |
| model_agreement (320 / 400) (x) | ≤ 20 % | 6.05 / 5.94 (whole run) | 10.56 / 10.74 | 5.23 / 5.56 | met: each two-run point at rest before its step (tencyc_drift_ps 0.11–0.56 ps a cycle against 2; tt 360, not a point of the row, 6.35 %) |
| power (400) (x) | ≤ 14 mW | 7.04 mW (the whole transistor run) | — | — | met |
| static_phase_error (stretch; tt only, 320 / 360 / 400) (x) | ≤ 30 ps | 36.6 / 32.2 / 30.3 | — | — | missed (pending `static-phase-drive`; run Q 18.4 / 14.7 / 11.9 on ideal edges) |
| power_stretch (stretch) (x) | ≤ 10 mW | 7.04 mW | — | — | met |
| standby_power (stretch, the project's row; no limit in the specification) (x) | — | 26.26 µW | 36.25 µW | 27.24 µW | printed (run Q 1036 / 922 / 1394 µW before `pd` reached the converters and the tap); I and Q back 0.217 µs after a wake at tt, inside the 2 µs bias and preset wait (make wake, docs/design/standby.md) |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | 0, 22.25 µs (the cal bench) | — | — | met (RTL around the plant) |
| reset_unknowns | 0 | 0 | — | — | met |
| flow_ref_period / flow_apb_period | ≤ 25 / ≤ 10 ns | 25 / 10 | — | — | met (the flow) |
| flow_setup / flow_hold (worst of slow and fast) | ≥ 0 | +0.015 ns (slow) / +0.042 ns (fast) | — | — | met |
| flow_drc / flow_lvs / flow_antenna / flow_electrical | 0 | 0 / 0 / 0 / 0 | — | — | met |

![The divider as drawn (make layout-plot)](docs/plots/ilfd_layout.png)

![The whole loop on transistors at tt 400 MHz after the 1 ns reference step, against the model (run S)](docs/plots/lock_transient_tt_400.png)

The README shows these two plots; the datasheet's Plots shows every committed plot (the tuning
curves, the lock transient, the model's step against transistors, the spur, the phase noise by
source, the cal start-up and the divider as drawn), each caption naming its run.

## Two commands

On a fresh machine that has the tools below, two commands do all the set-up they need, then run:

```
make loop            # the main job: the whole loop on transistors at tt, 400 MHz by default
make test            # what CI runs (.ci/run): set-up, layout, tests, behavioural loop, sign-off runs
```

Each first installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, cocotb,
pytest; once, a stamp in `build/`) and makes xschem's state folder `$HOME/.xschem` (`make setup`
does these two alone), then exports the leaf schematics from xschem to `build/netlist/`
(`make netlists`, which names what is missing: the kit, its xschemrc, xschem or `$HOME/.xschem`).
Both then draw the divider (`make layout`: Magic, `signoff extract`, the merge of its parallel
devices and foyl_ilfd's drawn checks; 13.0 CPU-seconds in Quick targets), since `make loop`, like
both sign-off configurations, simulates its extraction (`VIEW=behav` needs neither).

**`make loop`** runs the whole transistor loop at CORNER and RATE: 44.8 CPU-minutes on one core at
tt 400 (the loop bench's run on 77180f1). `make loop CORNER=ss RATE=320` picks another corner
(tt, ss, ff) and rate (320, 360, 400); an unknown one stops at once with the valid list (`make
point` checks a pair alone). `python3 benches/foyl.py loop --two-runs` runs CI's settling run and
ten transistor cycles instead (27.5–32.4 CPU-minutes a point in run AD, the cores full). `make
loop VIEW=behav` runs the behavioural loop (no kit, no netlists; 42.5 CPU-seconds, Quick targets).

**`make test`** took 116 min 24 s on 8 cores and 874.5 CPU-minutes in run AD, 84 min 49 s and 626.3 in run S, and 75 min 6 s and 579.4 in run T (2086a25: run S's benches, with notes since; the same verdicts) (113 min 41 s and 806.7 in run R, 82 min 57 s and 615.8 in run Q) (CI's cost by bench:
docs/design/cost.md, section "CI's cost"). It runs `make layout`, then `signoff run
signoff/foyl.toml` and `signoff run signoff/foyl_ilfd.toml` (the divider alone as drawn) at once
(56 runs in flight, every ngspice run taking one of the cores' slots), and beside them the
known-answer tests (`tests/`, pytest) and the behavioural loop at each rate; each configuration
checks its rows against the locked limits (`signoff/*.limits.toml`). It then prints the pending
list, the CPU-minutes by bench and each configuration's last line, and `.ci/run` its wall time.
Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item is on
the pending list `signoff/pending`, which CI prints, each with its reason. `make test
SIGNOFF_FLAGS=--release` is the release check: the same runs with the release bars, where an open
item fails. It was last run as run K: foyl_ilfd SIGNOFF PASS, foyl SIGNOFF FAIL on its open items,
as the release bars require while `signoff/pending` holds anything.

The machine's tools, which the project expects on PATH: the machine's sign-off command `signoff`
(`/usr/local/bin/signoff` here; `signoff help`), which every sign-off run and `make layout` call;
ngspice (ngspice-45 here), xschem, Icarus (iverilog, vvp), Magic, Netgen, OpenROAD, Yosys and
tclsh; and these folders: the SKY130 kit under `$PDK_ROOT` (`/opt/pdk` here: `sky130A/` with its
xschemrc and magicrc), OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow`) for `make
flow`, and KLayout's Python module in `$PYTHON_EXE` (`/opt/eda/bin/python3`) for `make
layout-plot`.

## Quick targets

Each timed by `/usr/bin/time`, one after another on this machine, on b64aa4a with the standby
bench of 6701dd7 beside it (not used by these targets), 2026-12-24 15:27–15:36 UTC (CPU = user +
system; one ngspice at a time but in `make ilfd`):

| target | what | CPU | wall |
|---|---|---|---|
| `make loop VIEW=behav` | the behavioural loop (`behav/`, `benches/loop_behav.sp`) at 400 MHz, no kit and no netlists; it prints its figures and says that it ignores CORNER | 42.5 s | 43.8 s |
| `make cal` | the logic's cocotb bench around the plant model (Icarus): its known-answer tests, then every case, failures and lock_us | 66.7 s | 68.2 s |
| `make layout` | the divider drawn by `layout/ilfd.tcl` in Magic, `signoff extract`, the merge of its parallel devices and foyl_ilfd's drawn checks (DRC, LVS, parasitics); a failed step is named | 13.0 s | 10.6 s |
| `make ilfd` | the divider bench at CORNER and RATE (tt 400 here) on the schematic divider; `LAYOUT=1` on the drawn one, `MC=1` the iq bench's 30 fixed seeds outside signoff, one core a seed | 8.4 min (502 s) | 6.4 min (two ngspice at once, the bench's own `PARALLEL`) |

## Long targets

Besides `make loop` and `make test`: `make netlists` (the leaves from xschem; it says why xschem failed, for example
a missing kit, xschemrc or `$HOME/.xschem`), `make model` (the loop model at CORNER and RATE, its
jitter table by source and its plots, into `build/model/`), `make datasheet` (`docs/datasheet.md`
from the last sign-off run in `build/`, after `make test`; `RUN='...'` names the run in its
header; with no run it fails, naming what is missing), `make flow` (the logic through OpenROAD on
sky130hd with Magic's DRC and Netgen's LVS, about 14 minutes on one thread), `make crossings` and
`make drift` (outside CI: each block's bench at the crossings of the specification's ranges, and
the drift bench of R10; docs/design/crossings.md), `make plots` (redraws `docs/plots/` from a
finished run, and the ring's tuning curves at ss 400 (`make model`) and the cal start-up, which it
runs; each caption names its run, read before anything is written) and `make layout-plot`
(`docs/plots/ilfd_layout.png` from the GDS, KLayout's Python module).

One bench while designing: `signoff sim signoff/foyl.toml BENCH --corner tt [--at rate=400] -j 1
--out DIR` (the standby bench: 14.0 / 17.1 / 29.2 CPU-seconds at tt / ss / ff on 6701dd7).

## Layout of the tree

| folder | what |
|---|---|
| `xschem/` | leaf schematics and symbols, one block a file (`make netlists` exports them to `build/netlist/`) |
| `netlist/` | `foyl_analog.spice`, the hand-written level that wires the leaves with their wire loads |
| `behav/` | the behavioural view of every leaf, for SoC simulation |
| `benches/` | ngspice decks and command benches of the sign-off configuration (`standby.sp`, the analog top in standby, among the decks); `foyl.py` (the loop and model command bench, `make loop`, `make model`), `measure.py` (block measurements on transistors), `spice.py`, `waves.py`, `accounting.py`; `cml2cmos_mm.py` (the converter-alone mismatch bench), `crossings.toml` and `drift.py` (outside CI) |
| `model/` | the loop model alone: `loop.py`, `noise.py`, `startup.py`, and `trim.py` (the trim rule and the divider's lock test) |
| `signoff/` | `foyl.toml` (cells, benches, faults), `foyl_ilfd.toml` (the divider alone as drawn), the locked `*.limits.toml`, `pending` |
| `rtl/`, `tb/` | the logic in SystemVerilog; its cocotb cal bench, plant model and reset test |
| `layout/` | `ilfd.tcl` (the divider in Magic Tcl), `merge_parallel.py` (its extraction's parallel devices as one instance each), `plot_layout.py` |
| `flow/` | `flow.tcl` and the flow's config, constraints, report, extraction and LVS scripts; `rows.py` (the flow bench's figures) |
| `tests/` | known-answer tests of every measurement (`pytest`), their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `docs/` | `datasheet.py` (`make datasheet`) and its output `datasheet.md`, `plots.py` (`make plots`) and `plots/`, `design.md` and `design/` (design notes per block), `failures.md`, `review.md` (design-review table) |
