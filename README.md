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
its state. **Run N** is this issue's CI run: `bash .ci/run` on a clean clone of c75d632 with an
empty HOME, 23:22 UTC on 2026-12-24 to 00:49 on the 25th, 8 cores: 86 min 48 s, 665.8
CPU-minutes in all processes; foyl **SIGNOFF OPEN**, 67 of its 68 spec items passed, the one
left `model_agreement` (on the pending list); foyl_ilfd **SIGNOFF PASS**. Its `make test` still
exited 1, on one known-answer test that this issue's change to the ilfd bench's session note had
broken (the test's stand-in session has no open log); mended after run N in 9b3b397, where the
whole test suite passes, and not yet through a whole CI run (docs/failures.md, CI items of
issue 19). Its three planted faults were caught. The
divider is drawn (`layout/ilfd.tcl`, docs/plots/ilfd_layout.png): **every figure marked (x)
comes from a bench that holds the divider and simulated its extraction** (the merged netlist:
each run folder's `cells.spice`, under signoff's title line "* The cells of bench NAME", reads
"* ilfd, extracted by the project"; the `values.csv` of foyl's run labels every row
"schematic", pending `values-netlist-label`); the rest are on schematics (blocks not drawn).
Where a row runs at several points, the figure is the worst; the generated datasheet
(`docs/datasheet.md`, from run N) gives every point.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) (x) | ≤ 640 MHz | 116.7 / 148.8 | 53.53 / 101.5 | 189.5 / 209.9 | met |
| band_high (−40 / 125 °C) (x) | ≥ 800 MHz | 1619 / 1340 | 1300 / 1119 | 1945 / 1592 | met |
| band_overlap (−40 / 125 °C) (x) | ≥ 10 % | 192.6 / 74.84 | 385.5 / 111.7 | 114.1 / 48.04 | met |
| ilfd_lock_below (320 / 400) (x) | ≥ 12 % | 43.12 / 30.31 | 14.06 / 17.81 | 39.06 / 41.25 | met |
| ilfd_lock_above (320 / 400) (x) | ≥ 12 % | 31.56 / 23.12 | 16.56 / 17.19 | 58.12 / 43.75 | met |
| ilfd_lock_*_extracted (foyl_ilfd, 320 / 400) (x) | ≥ 12 % at ss | — | 14.06 / 17.81 below, 16.56 / 17.19 above | — | met (SIGNOFF PASS) |
| quadrature (30 seeds, 400) (x) | ≤ 3° | 2.67° (worst of 30, seed 20) | — | — | met |
| duty_low / duty_high (30 seeds, 400) (x) | ≥ 48 %, ≤ 52 % | 48.83 % (seed 18) / 50.01 % (seed 30) | — | — | met |
| quadrature_fall (own row, 30 seeds, 400) (x) | ≤ 3° | 2.23° (seed 25) | — | — | met |
| trim_phase / trim_duty (400) (x) | ≤ 3°, ≤ 2 % | 0.96° / 0.72 % | 0.67° / 0.96 % | 0.88° / 1.32 % | met |
| bandwidth (320/360/400) (x) | 1–3 MHz | 2.00 / 2.06 / 2.08 | 2.56 / 2.27 / 2.69 | 1.92 / 2.19 / 1.97 | met (model) |
| phase_margin (x) | ≥ 50° | 63.0–63.2 | 60.7–62.9 | 60.4–60.7 | met (model) |
| jitter (ss 400) (x) | ≤ 15 ps | — | 9.08 | — | met (model) |
| lock_time (x) | ≤ 25 µs | 18.0–18.1 | 17.9–18.0 | 18.0–18.1 | met (model) |
| ref_spur (320/360/400) (x) | ≤ −35 dBc | −78.2 / −76.2 / −77.7 | −76.8 / −75.2 / −71.9 | −94.7 / −89.1 / −91.0 | met |
| loop_lock (320 / 400; tt 360 swallow) (x) | 1 | 1 / 1; 1 | 1 / 1 | 1 / 1 | met |
| model_agreement (320 / 400) (x) | ≤ 20 % | not at rest / 6.92 (whole run) | not at rest | not at rest | pending: no two-run point at rest before its step (fb − ref moved 25–77 ps a cycle against 2); read anyway 9.06 (tt 320), 11.96 / 8.31 (ss), 11.73 / 8.56 % (ff) |
| power (400) (x) | ≤ 14 mW | 6.89 mW (the whole transistor run) | — | — | met |
| static_phase_error (stretch; tt only, 320 / 360 / 400) (x) | ≤ 30 ps | 18.4 / 14.7 / 11.9 | — | — | met |
| power_stretch (stretch) (x) | ≤ 10 mW | 6.89 mW | — | — | met |
| standby_power (stretch, the project's row; no limit in the specification) (x) | — | 1036 µW | 922 µW | 1394 µW | printed; the converters and the tap stay on (pending `standby-analog-on`) |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | 0, 22.25 µs (the cal bench) | — | — | met (RTL around the plant) |
| reset_unknowns | 0 | 0 | — | — | met |
| flow_ref_period / flow_apb_period | ≤ 25 / ≤ 10 ns | 25 / 10 | — | — | met (the flow) |
| flow_setup / flow_hold (worst of slow and fast) | ≥ 0 | +0.015 ns (slow) / +0.042 ns (fast) | — | — | met |
| flow_drc / flow_lvs / flow_antenna / flow_electrical | 0 | 0 / 0 / 0 / 0 | — | — | met |

### CI's cost (run N)

Run N took 86 min 48 s on 8 cores against the 60 of design review R37, and 665.8 CPU-minutes in
all processes (.ci/run's last line) against 450 (run M, 63b995d: 105 min 50 s and 727.7; the
hand-in's CI of 63b995d 110 min 51 s; run L 108 min 0 s). Its bench table, each run's own CPU
time: iq 281.5 (the 30 seeds 5.3–6.8 each, the three sweeps 31.6 / 32.6 / 39.6), the loop 189.7
(the whole tt 400 run 52.1, the six two-run points 21.1–25.2 each), ilfd 45.4 (and 13.0 in
foyl_ilfd), model 22.0, ring 17.4, tap 13.5, spur 12.6, pfd 10.4, obuf 6.8, psdiv 3.5 (619.5).
Every ngspice run of the sign-off now takes one of 8 slots, one a core (benches/slots.py): a
command bench's for each command, a deck bench's for its life from its init, before it has read
its deck; the loop's whole run is served first, its points next, the rest in the order their
process first asked. With -j 56 the whole run began about 5 minutes in and ended at 67 minutes,
the block decks last, then the faults (382 s); at most 10.7 GB was in use. The cores were full to
the end, so the wall time is the CPU-minutes': to reach 60 the work itself must fall by about a
third. **Two cores**: at these CPU-minutes CI would take over five hours and cannot land in its
120 minutes while it costs more than about 220. Each share's miss is on `signoff/pending` with its
runs (R19-ci-budget, R31-ci-wall, iq-cost, loop-cost, ilfd-cost, model-cost, spur-cost,
block-bench-cost).

The release check was last run as run K (issue 15): foyl_ilfd SIGNOFF PASS, foyl SIGNOFF FAIL on
its open items, as the release bars require while `signoff/pending` holds anything.

![The divider as drawn (make layout-plot)](docs/plots/ilfd_layout.png)

![The whole loop on transistors at tt 400 MHz after the 1 ns reference step, against the model (run N)](docs/plots/lock_transient_tt_400.png)

The README shows these two plots; the datasheet's Plots shows every committed plot (the tuning
curves, the lock transient, the model's step against transistors, the spur, the phase noise by
source, the cal start-up and the divider as drawn), each caption naming its run.

What moved in this issue ("Sign-off within half of CI's time, the last binding row, and the
model's room"):
- **The model's room.** `model/` holds the loop model alone (`loop.py`, `noise.py`,
  `startup.py`, `trim.py`); the loop and model command bench and its helpers moved to `benches/`
  (`foyl.py`, `measure.py`, `spice.py`, `waves.py`, `accounting.py`), the datasheet and plot
  generators to `docs/`.
- **model_agreement (R38).** The ten transistor cycles start from the settling run's filter
  state with the lock vctrl within 80 ppm; the bench prints fb − ref's drift a cycle before the
  step and gives `step_err_pct` only under 2 ps; the model carries the pump's switching charge
  q_sw measured in the same run. In four recorded attempts no two-run point came to rest (25–77 ps
  a cycle in runs L and N): the row stays pending with its figures (docs/failures.md, loop bench items
  11–14).
- **CI's cost (R37).** The bench table's over-count found (decks counted in wall time) and
  mended; one ngspice session a search in the ilfd and iq benches (`benches/ngsession.py`), the
  ilfd lock tests stopped once lost (every figure the same), the model bench's repeated ring run
  dropped and its tuning curves measured in its own run at ss 400, the pfd's step cap at 25 ps,
  the ring's and tap's steps held to 50 a cycle at every band; every ngspice run in the slots,
  served by priority and first ask, above.
- **Repairs for a new user.** The set-up and quick targets below; `make ilfd` ends with its rows
  against their limits, `make layout` with the drawn checks that passed; the datasheet gives the
  logic's ports, the CTRL encodings, power at every point and in standby (a new stretch row,
  `benches/standby.sp`), each corner's supply and temperature and the crossings' state; every
  plot's caption legible and naming its run.

## Set-up (a fresh machine)

```
python3 -m pip install -r requirements.txt   # numpy, scipy, matplotlib, cocotb, pytest (.ci/run installs them too)
mkdir -p $HOME/.xschem                       # xschem keeps its state there; make netlists stops without it
signoff help                                 # the machine's sign-off command (/usr/local/bin/signoff)
make netlists layout                         # the leaves from xschem, the divider drawn and checked: build/
python3 -m pytest -q tests                   # the known-answer tests
```

The machine's tools, which the project expects on PATH: ngspice (ngspice-45 here), xschem,
Icarus (iverilog, vvp), Magic, Netgen, OpenROAD, Yosys and tclsh; and these folders: the SKY130
kit under `$PDK_ROOT` (`/opt/pdk` here: `sky130A/` with its xschemrc and magicrc),
OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow`) for `make flow`, and KLayout's
Python module in `$PYTHON_EXE` (`/opt/eda/bin/python3`) for `make layout-plot`. `make netlists`
names what is missing (the kit, its xschemrc, xschem or `$HOME/.xschem`).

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

```
make loop            # the main job: the whole loop on transistors at tt, 400 MHz
make test            # what CI runs (.ci/run): netlists, layout, tests, behavioural loop, sign-off runs
```

`make loop CORNER=ss RATE=320` picks another corner (tt, ss, ff) and rate (320, 360, 400);
an unknown one stops at once with the valid list (`make point` checks a pair alone). `make loop`
always runs the whole transistor loop: 44.8 CPU-minutes on one core with the drawn divider (tt 400,
issue 19's run on 77180f1); `python3 benches/foyl.py loop --two-runs` runs CI's settling run and ten transistor
cycles instead (19.6–26.6 CPU-minutes a point in issue 19's runs and runs L and N). `make test` took 87
minutes on 8 cores in run N (above).

Other targets: `make netlists` (the leaves from xschem; it says why xschem failed, for example
a missing kit, xschemrc or `$HOME/.xschem`), `make model` (the loop model at CORNER and RATE, its
jitter table by source and its plots, into `build/model/`), `make datasheet` (`docs/datasheet.md`
from the last sign-off run in `build/`, after `make test`; `RUN='...'` names the run in its
header; with no run it fails, naming what is missing), `make flow` (the logic through OpenROAD on
sky130hd with Magic's DRC and Netgen's LVS, about 14 minutes on one thread), `make crossings` and
`make drift` (outside CI: each block's bench at the crossings of the specification's ranges, and
the drift bench of R10; docs/design/crossings.md), `make plots` (redraws `docs/plots/` from a
finished run, the model bench's tuning curves at ss 400 among them, and the cal start-up, which it
runs; each caption names its run, read before anything is written) and `make layout-plot`
(`docs/plots/ilfd_layout.png` from the GDS, KLayout's Python module).

The sign-off: `make test` runs `make layout`, then `signoff run signoff/foyl.toml` and `signoff
run signoff/foyl_ilfd.toml` (the divider alone as drawn) at once
each (56 runs in flight, every ngspice run taking one of the cores' slots), and beside them the known-answer tests (`tests/`, pytest) and the behavioural loop at each
rate; each configuration checks its rows against the locked limits (`signoff/*.limits.toml`). It
then prints the pending list, the CPU-minutes by bench and each configuration's last line, and
`.ci/run` its wall time. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
every failing item is on the pending list `signoff/pending`, which CI prints, each with its
reason. `make test SIGNOFF_FLAGS=--release` is the release check: the same runs with the release
bars, where an open item fails. One bench while designing: `signoff sim signoff/foyl.toml BENCH
--corner tt [--at rate=400] -j 1 --out DIR` (the standby bench: 14.0 / 17.1 / 29.2 CPU-seconds at
tt / ss / ff on 6701dd7).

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
