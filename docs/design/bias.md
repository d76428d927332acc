# bias: beta multiplier, mirrors and vmid

Ports: `pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss` (xschem/bias.sch, symbol xschem/bias.sym).

## Topology

A weak-inversion beta multiplier: MN1 (1×, diode) and MN2 (K = 8, source resistor RS of
res_high_po), PMOS MP2 (diode) and MP1 mirroring into MN1; I ≈ n·Vt·ln K / RS. PMOS mirrors from
the core's gate `pb` source 10 µA into each consumer's diode NMOS (`ib_cp`, `ib_reg`, `ib_ilfd`)
and 20 µA into `ib_conv`, shared by the two converters. Start-up: MSP (a weak L = 8 PMOS) holds
`st` high while the core is off, and MST pulls `pb` low to inject current; once `nb` rises, MSN
pulls `st` low and the start-up stops. `vmid` is a res_high_po divider of vdd (RTOP 38 µm,
RBOT 50 µm at 0.35 µm width), cut by MDV when pd = 1. pd = 1 also pulls `pb` to vdd, `nb` to vss
and disables the start-up path (MSE).

## Sizes and why

| device | size | reason |
|---|---|---|
| MN1, MN2 | nfet_01v8 2/1, ×1 and ×8 | ln 8 gives ~73 mV across RS; L = 1 for matching |
| RS | res_high_po 0.35 × 10.5 µm | sets 10.5 µA at tt |
| MP1, MP2, outputs | pfet_01v8 2/2 (×2 for ib_conv) | L = 2 for output resistance: the outputs sit ~0.3 V below the core's diode |
| MSP | pfet_01v8 0.42/8 | about 1 µA; L = 20 failed the model check at ss (failure 3) |
| RTOP, RBOT | res_high_po 0.35 × 38 / × 50 µm | vmid = 1.0 V at 1.8 V; ~20 µA |

## First-cut figures

From `build/work/ring/tbias.py` (scratch): bias alone, outputs into 2/1 diode NMOS, vdd ramped
0 → vdd in 20 µs (a slow ramp), read at 29 µs:

| corner, temp | ib_cp | ib_conv | vmid | power | start (ib_cp > 4 µA) |
|---|---|---|---|---|---|
| tt 27 °C | 10.5 µA | 21.1 µA | 0.998 V | 0.17 mW | 15.6 µs |
| ss −40 °C | 7.4 µA | 14.9 µA | 0.946 V | 0.12 mW | 17.4 µs |
| ss 125 °C | 9.9 µA | 19.8 µA | 0.948 V | 0.15 mW | 15.5 µs |
| ff −40 °C | 10.6 µA | 21.2 µA | 1.047 V | 0.19 mW | 15.3 µs |
| ff 125 °C | 14.9 µA | 29.9 µA | 1.049 V | 0.24 mW | 13.5 µs |

The core starts on the slow ramp at ss −40 °C (at vdd ≈ 1.49 V). Power ≤ 0.24 mW (limit 0.3 mW).
vmid follows vdd (0.95–1.05 V over the supply range), as a divider of vdd does. The current
spreads −26 %/+49 % (PTAT core and poly resistor spread); consumers that need an absolute current
should budget for it. Not run: pd, tt −40/125 °C, output impedance against the real consumers.

Into the pump (the pfd and cp benches, one bias a pump since R43, `signoff sim` on 9da1015): the
pump's code 01 reads 20.92 / 19.64 / 21.08 µA at tt / ss / ff, so `ib_cp` carries about 10.46 / 9.82 /
10.54 µA there, and 7.29 / 11.80 / 11.21 / 7.16 µA at the crossings ss −40 °C R/C high, ff 125 °C
R/C low, ss 125 °C R/C low and ff −40 °C R/C high, past the pump's ±10 % (docs/design/cp.md).
