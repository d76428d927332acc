# reg: the ring's regulator

Ports: `vctrl vreg pd ib vdd vss` (xschem/reg.sch, symbol xschem/reg.sym).

## Topology

A five-transistor OTA drives a PMOS pass device from vdd; vreg returns to the OTA, so the loop is
a unity-gain follower of vctrl. The OTA's NMOS pair (M1 on the diode side takes vreg, M2 on the
output side takes vctrl) and lvt PMOS mirror (M3, M4) drive the pass gate `gp`. A Miller MIM
capacitor CC from `gp` to vreg makes the gate the dominant pole and splits the output pole
(gm_pass/COUT) away from the crossover. COUT (cap_mim_m3_1) holds vreg through the ring's edges;
RBL (res_high_po) is the bleeder, the least load when the ring is slow or stopped. `ib` is the
drain and gate of MB, the 10 µA input diode; MT mirrors it ×12 into the tail. pd = 1 pulls the pass
gate to vdd (MOFF) and shorts the tail mirror (MOFFT).

## Sizes and why

| device | size | reason |
|---|---|---|
| M1, M2 | nfet_01v8_lvt 4 × 4/1 | 15 µA a finger, near weak inversion: gm close to I/(n·Vt); lvt keeps the tail node at 0.35 V for vctrl = 0.8 V |
| M3, M4 | pfet_01v8_lvt 4 × 4/1 | lvt: the diode node stays near 1.2 V so M1 keeps its Vds at vctrl = 1.2 V (failure 4); ×4 lowers M4's Vsg, so gp can rise close enough to vdd to shut the pass at light load (failure 7) |
| MB, MT | nfet_01v8 2/1, ×1 and ×12 | 10 µA in, 120 µA tail: with the ×4 pair, the crossover is 29.7 MHz at ss 125 °C, 0.3 mA |
| MPASS | pfet_01v8_lvt 64 × 5/0.35 | 3 mA at Vsd = 0.5 V (ss, 1.71 V, vreg 1.2 V) with the gate no lower than the OTA can pull it |
| CC | cap_mim_m3_1 28 × 28 µm (~1.6 pF) | larger than the pass gate's ~1.5 pF, so the Miller pole splitting works (failure 5) |
| COUT | cap_mim_m3_1 6 × 30 × 30 µm (~10.9 pF) | the lower end of the 10–20 pF range keeps the output pole high at 0.3 mA |
| RBL | res_high_po 1.41 × 7 µm (~1.9 kΩ) | bleeder, 0.53 mA at 1 V (tt): the pass carries at least 0.8 mA, so its gm and the output pole stay high at the least load (failures 7, 8) |

Current from vdd with no external load, vctrl = 1.0 V (scratch `.op`, real bias): 0.65 mA at tt
(120 µA tail, the rest the bleeder), 1.2 mW; the bleeder's share grows and shrinks with vreg.

## Figures

Bench `benches/reg.sp`: the real bias, a DC load of 0.3 and 3 mA on vreg, vctrl at 0.8, 1.0 and
1.2 V. M1's gate is vreg inside the cell, so the loop cannot be broken from the bench; the deck
takes the loop gain from the closed loop, T = H/(1 − H) with H = vreg/vctrl, which holds when the
pair sees vctrl and vreg alike. On a scratch copy of the cell with a 1 GH / 1 F break at M1's gate
(`build/work/loopfix/runx.py`, tt/ss/ff at −40 and 125 °C and tt 27 °C, both loads, three vctrl
points), the identity reads the crossover 0.1–11 % high and the margin up to 7° low and 0.7° high;
the largest differences are at 125 °C, 0.3 mA and vctrl = 0.8 V, where the pair sits apart. With
the break, the least crossover is 28.6 MHz and the least margin 53.8° over those points.
Run: `signoff sim signoff/foyl.toml reg --corner C --at temp=T`; least over both loads and the
three vctrl points:

| corner | temp | crossover (MHz) | margin (°) | closed-loop −3 dB (MHz) | Kreg (DC slope) |
|---|---|---|---|---|---|
| tt | −40 | 49.8 | 56.5 | 86.0 | 0.999 |
| tt | 27 | 43.8 | 54.9 | 77.1 | 0.999–1.000 |
| tt | 125 | 32.1 | 60.1 | 55.4 | 0.989–1.001 |
| ss | −40 | 40.3 | 59.4 | 64.8 | 0.999–1.000 |
| ss | 27 | 36.0 | 57.4 | 60.8 | 1.000 |
| ss | 125 | 29.7 | 58.0 | 51.7 | 0.999–1.000 |
| ff | −40 | 61.3 | 53.8 | 108.1 | 0.998–0.999 |
| ff | 27 | 51.0 | 54.8 | 89.6 | 0.994–1.000 |
| ff | 125 | 31.9 | 64.7 | 52.2 | 0.964–1.001 |

Rows `reg_bw_min` (≥ 20 MHz), `reg_pm_min` (≥ 50°), `reg_kreg_min` (≥ 0.95), `reg_kreg_max`
(≤ 1.05), at −40, 27 and 125 °C at each corner: met in every run above. The least margin is at ff
−40 °C and the least load; the least crossover at ss 125 °C and the least load.

Offset (scratch runs `build/work/loopfix/runx.py`, same sizes, tt/ss/ff at −40 and 125 °C and tt
27 °C): vreg − vctrl is +1 to +30 mV, except at ff 125 °C with 0.3 mA, where the lvt pass leaks
enough that vreg sits +57 to +72 mV above vctrl; the ring bench sees this offset through the real
regulator.

The dynamic Kreg(s) for the loop model is the closed-loop response H, which `benches/foyl.py`
measures; the behavioural view takes one pole at 77 MHz (the least −3 dB at tt 27 °C).

## Not yet shown

- The transient response to the ring's load steps; pd; the regulator's noise (for the jitter
  estimate).
- The ring bench with this regulator ran only at ff and ss, 125 °C (`signoff sim
  signoff/foyl.toml ring --corner C --at temp=125`): f_low 220.8 / 101.3 MHz, f_high 1630 / 1114
  MHz, overlap 45.6 / 112 %, every band row met; the other points stand from run A.
