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
its state. All figures are on the schematic (no block is drawn yet). **Run G** is this stop's CI
run: `bash .ci/run` on a clean clone of commit 348ae3f (2026-12-22 23:13 to 2026-12-23 00:33, 79
minutes on 8 cores), its `signoff run signoff/foyl.toml` (figures from
`build/signoff/foyl/spec/values.csv`). Both configurations ended SIGNOFF OPEN, with 162
known-answer tests passed and the three planted faults caught. Where a row runs at several
points, the figure is the worst; "pending" rows stand on `signoff/pending` with their reasons.
The commits after 348ae3f change only the README and the design notes.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) | ≤ 640 MHz | 116.4 / 152.7 | 52.5 / 101.3 | 192.2 / 220.8 | met |
| band_high (−40 / 125 °C) | ≥ 800 MHz | 1618 / 1354 | 1279 / 1114 | 1970 / 1630 | met |
| band_overlap (−40 / 125 °C) | ≥ 10 % | 195 / 72.5 | 389 / 112 | 116 / 45.6 | met |
| ilfd_lock_below (320 / 400) | ≥ 12 % | 32.2 / ≥ 40 | 29.1 / ≥ 40 | 33.8 / 24.7 | met (40 % is the search limit) |
| ilfd_lock_above (320 / 400) | ≥ 12 % | ≥ 40 / ≥ 40 | 21.3 / 13.8 | ≥ 40 / ≥ 40 | met |
| quadrature (30 seeds, 400) | ≤ 3° | 0.99–6.13°, 11 seeds over 3° | — | — | pending |
| duty_low (30 seeds, 400) | ≥ 48 % | 48.29 % | — | — | met |
| duty_high (30 seeds, 400) | ≤ 52 % | 52.19 % (seed 15 alone over) | — | — | pending |
| trim_phase / trim_duty (400) | ≤ 3°, ≤ 2 % | 1.63° / 2.52 % | 4.92° / 3.11 % | 2.34° / 1.97 % | pending (tt duty, ss both) |
| bandwidth (320/360/400) | 1–3 MHz | 2.02 / 2.08 / 2.10 | 2.53 / 2.25 / 2.71 | 1.98 / 2.24 / 2.02 | met (model) |
| phase_margin | ≥ 50° | 63.0–63.1 | 60.6–62.9 | 60.5–60.7 | met (model) |
| jitter (ss 400) | ≤ 15 ps | — | 9.89 | — | met (model) |
| lock_time | ≤ 25 µs | 18.0–18.1 | 17.8–18.0 | 18.0–18.1 | met (model) |
| ref_spur (320/360/400) | ≤ −35 dBc | −76.6 / −77.3 / −84.4 | −76.8 / −75.0 / −72.4 | −92.8 / −88.8 / −90.3 | met |
| loop_lock (320 / 400) | 1 | 1 / 1 (whole run at 400) | 1 / 1 | 1 / 1 | met |
| loop_lock_swallow (360) | 1 | 1 | — | — | met |
| model_agreement (320 / 400) | ≤ 20 % | 11.5 / 14.3 | 8.2 / 16.9 | 23.0 / 20.9 | pending (ff) |
| power (400) | ≤ 14 mW | 5.21 | — | — | met (whole run) |
| power_stretch (stretch) | ≤ 10 mW | 5.21 | — | — | met |
| static_phase_error (stretch) | ≤ 30 ps | 13.0–18.1 | — | — | met |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | 0, 22.25 µs | — | — | met (RTL around the plant) |
| reset_unknowns | 0 | 0 | — | — | met |
| flow_* (8 rows) | periods, slack, 0 violations | — | — | — | pending: flow not built |
| ilfd_lock_*_extracted (foyl_ilfd) | ≥ 12 % at ss | — | met on the schematic | — | pending: not drawn |

What moved since run E (CI on 3446c8c), and why:
- **Quadrature and duty.** Quadrature went from 1.1–33.5° to 0.99–6.13°, and duty from 42.6–61.5 % to 48.29–52.19 %. The converters now slice the divider's differential signal with a complementary pair instead of single-ended inverters (docs/design/cml2cmos.md, round 4).
- **Trim rows.** They moved the other way: the new converter's sensitivity to the divider's common mode makes the duty walk with the code (docs/design/iq.md, round 4).
- **loop_lock at ff 400.** It is now met: the ten-cycle run judges the sign of correction on fb − ref edge times.
- **model_agreement at tt.** It fell from 41 % to 14 %, because the loop model now carries the detector's pulse limit.

Other figures of run G:
- The project's own rows (psdiv, tap, obuf, pfd, cp, reg) are met at tt, ss and ff. Among them:
  - pfd_reset 236–376 ps
  - lost_ref_peak 33–44 mV
  - cp_preset_settle 0.44–0.72 mV
  - the regulator's crossover 29.7–61.3 MHz, with 53.8–64.7° of margin
  - tap power 0.16–0.20 mW
  - obuf least pulse 48.6 %
- The whole-loop run at tt 400 locked with 5.21 mW.

**CPU-minutes by bench (run G, from each run's own accounting, R19):**

| bench | CPU-min |
|---|---|
| iq | 210.9 (33 runs) |
| loop | 153.6 (7) |
| tap | 30.7 |
| pfd | 17.3 |
| ring | 16.9 |
| ilfd | 12.7, and 5.0 in foyl_ilfd |
| model | 11.6 |
| spur | 7.6 |
| obuf | 6.3 |
| psdiv | 4.5 |
| cp | 1.1 |
| cal | 0.7 |
| reg | 0.2 |
| reset | 0.0 |
| **total** | **479.1** |

The total is over the budget of 240 (R19, on `signoff/pending`). Run F had counted 729.5, with iq at 399.6, and run E 537.8, with iq at 289.4. Since then the iq bench's trim tests take fewer runs for the same answers (7 to 4 a seed). The CPU time of unchanged benches also differed by up to 40 % between runs E and F (tap 29.0 and 41.0), which was not traced, so not all of the fall is the cut.

![lock transient at tt 400 MHz: transistors and the model's phase error per cycle (make loop on 8239672)](docs/plots/lock_transient_tt_400.png)

## Two commands

```
make loop            # the main job: the whole loop on transistors at tt, 400 MHz
make test            # what CI runs (.ci/run): tests, netlists, behavioural loop, sign-off runs
```

`make loop CORNER=ss RATE=320` picks another corner (tt, ss, ff) and rate (320, 360, 400);
an unknown one stops at once with the valid list (`make point` checks a pair alone). `make loop`
always runs the whole transistor loop: about 36 CPU-minutes on one core (tt 400, `signoff sim`
of the loop bench on branch h-ci at 955397f); `python3 model/foyl.py loop --two-runs` runs CI's
settling run and ten transistor cycles instead (22–26 CPU-minutes a point on the re-cut).
`make loop VIEW=behav RATE=360` runs the behavioural view (`behav/`, `benches/loop_behav.sp`)
in under a minute with no kit loaded and no netlists; it prints its figures and says that it
ignores CORNER. `make test` took WALLTIME on 8 cores in run H (below).

Other targets: `make netlists` (the leaves from xschem; it says why xschem failed, for example
a missing kit, xschemrc or `$HOME/.xschem`), `make ilfd` (the divider bench at CORNER and RATE,
checked as `make loop` checks them; `MC=1` runs the iq bench's 30 fixed seeds outside signoff,
one core a seed), `make model` (the loop model at CORNER and RATE, its jitter table by source and
its plots, into `build/model/`), `make plots` (redraws `docs/plots/` from a finished run, named
in each caption: by default the CI run that `build/ci_run.txt` names), `make cal` (the logic's
cocotb bench around the plant model). `make layout` and `make datasheet` say that they are not
built yet (the next issues) and fail.

The project needs the machine's sign-off command, `signoff` (`signoff help`): `make test` starts
`signoff run signoff/foyl.toml` on every core, and beside it runs the known-answer tests
(`tests/`, pytest), the behavioural loop at each rate and `signoff run signoff/foyl_ilfd.toml`
(the divider as it will be drawn); each configuration checks its rows against the locked limits
(`signoff/*.limits.toml`). It then prints the pending list, the CPU-minutes by bench and each
configuration's last line, and `.ci/run` its wall time. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means every failing item is on the pending list `signoff/pending`,
which CI prints, each with its reason.

It also needs ngspice, xschem, Icarus (iverilog, vvp) and the SKY130 kit under `$PDK_ROOT` (the
machine's own), and the Python packages of `requirements.txt`, which `.ci/run` installs.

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
