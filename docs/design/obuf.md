# obuf: glitch-free two-source switch and strobe-route driver

Ports, in order: `in ref byp en out vdd vss`. Schematic `xschem/obuf.sch`, symbol
`xschem/obuf.sym`, bench `benches/obuf.sp`, route `benches/strobe_route.spice`.

## Topology and sizes

- **Selects.** sel_in = en·¬byp, sel_ref = en·byp (two NAND2, one inverter); en = 0 selects
  neither, so out is brought low through the same retimed path, without a runt.
- **Retiming, break before make (R11).** Each side has two static flip-flops with asynchronous
  reset: the first on its own clock's rising edge takes (selected and the other side's enable
  off), the second on its own clock's falling edge gives that side's enable. Every enable
  therefore changes while its own clock is low; the new side waits until the old side's enable
  has fallen (the NOR with the other enable).
- **Switch.** out = (in·ena) + (ref·enb), NAND–NAND, then a predriver (2/3.3 µm) and the route
  driver (4 fingers of 1.5 µm NMOS and 4 of 3.7 µm PMOS, 2.5:1, which centres the far-end duty over
  the three corners; 4 × 4 µm gave 50.5, 52.0 and 49.8 %).
- **Dead source.** Each rising edge of a source makes a ~200 ps low pulse (three L = 0.5 µm
  inverters and a NAND) that tops up a 100 fF MIM node through a 2 µm PMOS; 1 MΩ of
  res_xhigh_po (0.35 × 175 µm) drains it (τ = 100 ns). With no edge for about 70 ns (about three
  reference periods) the node falls through an L = 1 µm inverter's threshold and resets both
  flip-flops of that side, so the other side takes over with its own clock. A live 40 MHz
  reference loses 22 % of the node between edges, well above the threshold. A source stopped
  high is let go as well: out then falls once, after a high time of at least the detector's
  delay, never a runt.

## Figures

Run (round 2, final PMOS 4 × 3.7 µm): `signoff sim signoff/foyl.toml obuf --corner <c>` from the
project root (ss and ff with `--out build/work/tap2/so_obuf_<c>`), deck `benches/obuf.sp`, netlist
from `make build/netlist/obuf.spice`. The bench: ref 40 MHz with 200 ps edges, the PLL clock
400 MHz with 60 ps edges; bypass entered and left twice at pseudo-random times (Python
`random.seed(1)`, written into the deck) with the PLL clock running, and once entered and left
after the PLL clock stopped high; en dropped at the end. Every input came from an ideal source (the
deck before R43; the deck that drives them is under Drive).

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) |
|---|---|---|---|
| obuf_min_pulse_pct (≥ 45) | 49.96 | 48.63 | 49.35 |
| obuf_switched_dead | 1 | 1 | 1 |
| obuf_en_low | 1 | 1 | 1 |
| duty_far_pct (50 ± 2, 400 MHz) | 49.95 | 51.36 | 49.33 |
| obuf_delay_ps (in to far end) | 391 | 472 | 327 |
| obuf_power_mw (≤ 1, route included) | 0.599 | 0.545 | 0.657 |

The three corners now spread over 49.3–51.4 % (centre 50.2 %), against 49.8–52.0 % with 4 × 4 µm.
Each run takes about 6 minutes (the least-pulse loop now interpolates only at the flagged crossings).

The least pulse is a normal half period of the PLL clock: no runt at any of the five switches
(two entries, two exits, en) nor with the PLL clock stopped. With the PLL clock stopped high at
211 ns, out carries ref from its 5th rising edge after 400 ns (the dead detector lets go of the
PLL side after about 70 ns), and is held low after bypass is left towards the dead clock.

Round 1 (PMOS 4 × 4 µm, scratch runner `build/work/digital/runb.py`): duty_far_pct 50.48 (tt),
51.96 (ss), 49.83 (ff). Under `signoff sim` the round-1 deck printed only duty_far_pct and
obuf_delay_ps: `{vdd}` inside `.control` is not the corner's value there (see
`docs/failures.md`); the deck now reads the supply from its node.

## Drive (R43)

The bench feeds each input through a copy of its driver in the part (`benches/obuf.sp`, the
reasons for each size beside the devices), the ideal edges and switch times ahead of them:

- **in**: the I converter's last two inverters on vdd (3 / 2.5 µm, then 4 / 2 µm, as
  `xschem/cml2cmos.sch`), into 20 fF of route (the 100 µm of `Cw_iclk`) and psdiv's iclk input
  (its mux NAND's devices), beside the obuf. At tt the PLL clock now reaches `in` with 123 / 75 ps
  edges (rising / falling, 10–90 %) against the ideal 60 ps. XD's clock, which stops high, stops
  ahead of its own converter stage.
- **ref**: a kit inverter pair on vdd (0.42 / 0.84, then 2 / 4 µm) for the pad's receiver, sized for
  about 200 ps edges (240 / 154 ps at tt), into 40 fF of route (`Cw_ref` less its gates), the pfd's
  ref input devices and both obufs, which share it as in the part.
- **byp, en**: each through the logic's port buffer, a sky130_fd_sc_hd__clkdlybuf4s25_1 (the flow's
  netlist of CI run Q), hand-written with the kit's junction areas: 0.22 ns from its input at tt.
- **out** stays on the strobe route with its far-end receivers (`benches/strobe_route.spice`).

obuf_delay_ps now runs from XP's `in` pin (after the converter stage), not from the ideal source.
Before: CI run Q (73a695f), the deck of 374be1a with ideal sources. After: `signoff sim
signoff/foyl.toml obuf --corner C -j 1` on commit 500d899 (18:22–18:44 UTC, one run at a time,
runs `obuf_C_500d899`), the same figures to the digit as the first runs of the deck (18:00–18:14).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| obuf_min_pulse (≥ 45 %) | 49.9667 | 49.8946 | 48.6385 | 48.2152 | 49.3559 | 49.458 |
| obuf_switched_dead (1) | 1 | 1 | 1 | 1 | 1 | 1 |
| the 5th ref edge on XD's out (ns, by 550) | 503.50 | 503.74 | 528.59 | 528.90 | 503.43 | 503.62 |
| obuf_en_low (1) | 1 | 1 | 1 | 1 | 1 | 1 |
| obuf_duty_far (48–52 %) | 49.9524 | 50.0708 | 51.3464 | 51.764 | 49.338 | 49.4396 |
| obuf_delay_ps | 391.07 | 407.42 | 472.16 | 495.87 | 327.59 | 336.86 |
| obuf_power (≤ 1 mW) | 0.598858 | 0.598338 | 0.54503 | 0.544353 | 0.657106 | 0.656834 |
| CPU (s), CI run Q | 108.19 | — | 105.01 | — | 105.33 | — |
| CPU (s), this machine | 96.83 | 124.42 | 89.36 | 128.23 | 85.64 | 124.81 |

Every row holds. The far-end duty moves up at every corner (+0.10 to +0.42 points): the
converter stage's unequal edges at `in` (123 / 75 ps rising / falling at tt) shift the duty the
buffer passes on, and at ss the row's margin is now 0.24 points (51.76 % against 52). The least pulse at ss falls 0.42 points with it, still a normal
half period. The delay grows 9–24 ps from the slower edge at `in`; the power does not move
(the drivers are on vdd, outside XP's supply). The CPU rows "before, this machine" are CI run Q's
own `run.sp` run by ngspice alone with signoff's start-up file, each just before the run after it;
the machine's load moves a run by up to 30 %, so only these pairs compare: 29–44 % more, from 54
transistors added to the two obufs' 328 (the equations 2134 against 1837 and the iterations 4 %
more in a 100 ns probe).

## Re-cut for the I/Q skew (after CI run R)

The two obufs' mismatch was the largest part of the quadrature's spread (the `iq` bench's split:
0.93° σ of I − Q over ten seeds against a budget of 0.3°; seed 18's +1.56°, docs/design/iq.md,
After run R). A scratch deck of eight obufs behind the converter's last stage (seed 1) put most
of it on the clock path's second NAND, which drives the predriver with a slow edge, and on the
predriver and driver that then carry the route; the input NAND alone upsized did little. So the
whole path is doubled: both switch NANDs on the PLL clock's side (ga, m) W 0.84 → 1.68, the
predriver 2 / 3.3 → 4 / 6.6 µm, the driver 4 → 8 fingers with its PMOS 3.7 → 3.4 µm a finger
(2.3× the NMOS, which keeps the far-end duty centred: 8 × 3.7 read 50.1 / 51.2 / 49.8 % at tt /
ss / ff in the scratch deck). The ref side's gates are as before. σ of the far end's rising edge
over the eight: 4.85 → 2.42 ps (0.99 → 0.49° of I − Q at 400 MHz).

`signoff sim signoff/foyl.toml obuf --corner C -j 1 --out DIR` on the re-cut (branch quad), one
run a corner beside two other runs; before: the table above (500d899):

| figure | tt before → after | ss before → after | ff before → after |
|---|---|---|---|
| obuf_min_pulse (≥ 45 %) | 49.8946 → 49.919 | 48.2152 → 48.842 | 49.458 → 49.748 |
| obuf_switched_dead (1) | 1 → 1 | 1 → 1 | 1 → 1 |
| the 5th ref edge on XD's out (ns, by 550) | 503.74 → 503.68 | 528.90 → 528.82 | 503.62 → 503.56 |
| obuf_en_low (1) | 1 → 1 | 1 → 1 | 1 → 1 |
| obuf_duty_far (48–52 %) | 50.0708 → 50.012 | 51.764 → 51.118 | 49.4396 → 49.706 |
| obuf_delay_ps | 407.42 → 316.21 | 495.87 → 384.27 | 336.86 → 258.31 |
| obuf_power (≤ 1 mW) | 0.598338 → 0.671288 | 0.544353 → 0.613376 | 0.656834 → 0.73441 |
| CPU (s) | 124.42 → 115.9 | 128.23 → 128.8 | 124.81 → 149.8 |

Every row holds; the ss duty's margin grows from 0.24 to 0.88 points, the delay falls by about
a quarter, and the power rises 0.07–0.08 mW a buffer (0.15 mW for both at tt, on the part's 6.89 mW of CI
run R).

## Not done

- No mismatch run; no run with ref dead while leaving bypass (the design is symmetric and
  releases ref's enable the same way, but the bench does not show it; not added in round 2).
- obuf's power at ss and ff is printed, the row is at tt (architecture budget 2.0 mW for both
  buffers and routes).
- Not rerun with the drivers: the crossings (pending crossings-obuf-rc-high, where the 5th ref edge
  came at 553.4–553.6 ns against 550; the drivers moved it 0.2–0.3 ns later at tt, ss and ff).
- obuf_min_pulse reads the least pulse at the two buffers' outputs (benches/obuf_pulse.py on
  outp and outd), where the row's note says the far end; unchanged here.
