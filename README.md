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

Every binding row of the specification, its limit, its figure where it was run, and its state.
All figures are on the schematic (no block is drawn yet). Runs:
**A** = `bash .ci/run` on a clean clone of commit 27db66e (2026-12-22, its `signoff run`,
`build/signoff/foyl/spec/values.csv`); it ended SIGNOFF OPEN. The tap was redesigned after run A
(commit 6529dae); the loop, ring and divider figures below are run A's, with the first-cut tap
in the loop. **B** = `signoff sim signoff/foyl.toml tap --corner C` on the tap of 6529dae.
**C** = `make loop` (tt, 400 MHz) on commit 7d47e26 with the round-3 tap: locked, power 4.18 mW,
quadrature error 0.46°, duty 51.3 / 51.1 %, last-ten-cycle phase error 25.3 ps, 38 min on a
shared machine; it drew `docs/plots/lock_transient_tt_400.png`.
"pending" rows are on `signoff/pending` with their reason.

| row | limit | tt | ss | ff | state (run) |
|---|---|---|---|---|---|
| band_low (−40 / 125 °C) | ≤ 640 MHz | 130.7 / 185.7 | 61.9 / 121.0 | 212.4 / 273.5 | met (A) |
| band_high (−40 / 125 °C) | ≥ 800 MHz | 1741 / 1450 | 1405 / 1205 | 2086 / 1742 | met (A) |
| band_overlap (−40 / 125 °C) | ≥ 10 % | 187 / 58.3 | 367 / 96.9 | 110 / 30.4 | met (A) |
| ilfd_lock_below (320 / 400) | ≥ 12 % | ≥ 40 / ≥ 40 | ≥ 40 / ≥ 40 | ≥ 40 / ≥ 40 | met (A; 40 % is the bench's search limit) |
| ilfd_lock_above (320 / 400) | ≥ 12 % | ≥ 40 / ≥ 40 | 27.8 / 27.2 | ≥ 40 / ≥ 40 | met (A) |
| loop_lock (320 / 400) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | met (A) |
| loop_lock_swallow (360) | 1 | 1 | — | — | met (A) |
| power (400) | ≤ 14 mW | 4.23 | — | — | met (A) |
| quadrature, duty_low, duty_high | ≤ 3°, 48–52 % | — | — | — | pending: iq bench not built |
| trim_phase, trim_duty | ≤ 3°, ≤ 2 % | — | — | — | pending: iq bench not built |
| bandwidth, phase_margin | 1–3 MHz, ≥ 50° | — | — | — | pending: model not built |
| jitter (ss) | ≤ 15 ps | — | — | — | pending: model not built |
| lock_time | ≤ 25 µs | — | — | — | pending: model not built |
| ref_spur | ≤ −35 dBc | — | — | — | pending: spur bench not built |
| model_agreement (320 / 400) | ≤ 20 % | — | — | — | pending: the loop bench writes the per-cycle phase error; the model comes next |
| cal_failures, cal_lock_time | 0, ≤ 25 µs | — | — | — | pending: RTL and cocotb bench not built |
| flow_* (8 rows) | periods, slack, 0 violations | — | — | — | pending: logic flow not built |

**D** = `bash .ci/run` on a clean clone of 7d47e26 (the final design), read while it ran: every
loop run locked again with the round-3 tap (power 4.17 mW at tt 400; quadrature error without
mismatch 0.15–3.48°, the largest at ss 400), and the tap rows were met at tt, ss and ff
(tap_ratio 2, 0.16–0.20 mW).

![lock transient, tt, 400 MHz, run C](docs/plots/lock_transient_tt_400.png)

The loop bench's other figures (run A, first-cut tap; quadrature and duty at the far ends of the strobe routes,
no mismatch, not a row of their own here): quadrature error 0.94 / 3.04° at tt 320 / 400, 1.21° at
tt 360, 1.66 / 0.96° at ss, 2.19 / 2.78° at ff; phase error in the last ten reference cycles
12.8–33.3 ps (lock criterion 50 ps); first-cycle error −1.00 to −1.02 ns (the 1 ns step); power
3.26–4.73 mW over corners and rates. The project's own block rows (pfd, cp, psdiv, obuf, tap) are
met at tt, ss and ff (A; tap: B), with their figures in `docs/design.md`.

## Two commands

```
make loop            # the main job: the whole loop on transistors at tt, 400 MHz
make test            # what CI runs (.ci/run): netlists, behavioural loop, sign-off run
```

`make loop CORNER=ss RATE=320` picks another corner (tt, ss, ff) and rate (320, 360, 400);
an unknown one stops at once with the valid list. `make loop VIEW=behav RATE=360` runs the
behavioural view (`behav/`, `benches/loop_behav.sp`) in under a minute with no kit loaded.
`make loop` prints a line for each stage (band search, lock on the tap, each trim test, the
2.5 µs transient), then lock, power and quadrature, and draws the lock transient in
`build/loop/<corner>_<rate>/`.

The project needs the machine's sign-off command, `signoff` (`signoff help`): `make test` ends
with `signoff run signoff/foyl.toml`, which checks the binding rows of the specification
against the locked limits `signoff/foyl.limits.toml`. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means every failing item is on the pending list `signoff/pending`,
which CI prints, each with its reason.

It also needs ngspice, xschem and the SKY130 kit under `$PDK_ROOT` (the machine's own), and the
Python packages of `requirements.txt`, which `.ci/run` installs.

## Layout of the tree

| folder | what |
|---|---|
| `xschem/` | leaf schematics and symbols, one block a file (`make netlists` exports them to `build/netlist/`) |
| `netlist/` | `foyl_analog.spice`, the hand-written level that wires the leaves with their wire loads |
| `behav/` | the behavioural view of every leaf, for SoC simulation |
| `benches/` | ngspice decks and command benches of the sign-off configuration |
| `model/` | `foyl.py` (the loop bench and `make loop`), `measure.py` (ring calibration on transistors), `trim.py` (the trim rule), `spice.py`, `waves.py` |
| `signoff/` | `foyl.toml` (cells, benches), the locked `foyl.limits.toml`, `pending` |
| `docs/` | `design.md` (design notes per block), `failures.md`, `review.md` (design-review table), plots |
| `rtl/`, `tb/`, `layout/`, `flow/` | the logic, its bench, the divider's layout and the logic's flow: not built yet (see `signoff/pending`) |
