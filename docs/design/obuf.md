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
after the PLL clock stopped high; en dropped at the end.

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

## Not done

- No mismatch run; no run with ref dead while leaving bypass (the design is symmetric and
  releases ref's enable the same way, but the bench does not show it; not added in round 2).
- obuf's power at ss and ff is printed, the row is at tt (architecture budget 2.0 mW for both
  buffers and routes).
