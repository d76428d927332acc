# reg: the ring's regulator

Ports: `vctrl vreg pd ib vdd vss` (xschem/reg.sch, symbol xschem/reg.sym).

## Topology

A five-transistor OTA drives a PMOS pass device from vdd; vreg returns to the OTA, so the loop is
a unity-gain follower of vctrl. The OTA's NMOS pair (M1 on the diode side takes vreg, M2 on the
output side takes vctrl) and lvt PMOS mirror (M3, M4) drive the pass gate `gp`. A Miller MIM
capacitor CC from `gp` to vreg makes the gate the dominant pole and splits the output pole
(gm_pass/COUT) away from the crossover. COUT (cap_mim_m3_1) holds vreg through the ring's edges;
RBL (res_high_po) is the bleeder, the least load when the ring is slow or stopped. `ib` is the
drain and gate of MB, the 10 µA input diode; MT mirrors it ×8 into the tail. pd = 1 pulls the pass
gate to vdd (MOFF) and shorts the tail mirror (MOFFT).

## Sizes and why

| device | size | reason |
|---|---|---|
| M1, M2 | nfet_01v8_lvt 2 × 4/1 | lvt keeps the tail node at 0.35 V for vctrl = 0.8 V; weak inversion, gm near I/(n·Vt) |
| M3, M4 | pfet_01v8_lvt 2 × 4/1 | lvt: the diode node stays near 1.2 V so M1 keeps its Vds at vctrl = 1.2 V (failure 4) |
| MB, MT | nfet_01v8 2/1, ×1 and ×8 | 10 µA in, 80 µA tail: the OTA's gm sets the 16–45 MHz crossover with CC |
| MPASS | pfet_01v8_lvt 64 × 5/0.35 | 3 mA at Vsd = 0.5 V (ss, 1.71 V, vreg 1.2 V) with the gate no lower than the OTA can pull it |
| CC | cap_mim_m3_1 28 × 28 µm (~1.6 pF) | larger than the pass gate's ~1.5 pF, so the Miller pole splitting works (failure 5) |
| COUT | cap_mim_m3_1 6 × 30 × 30 µm (~10.8 pF) | the lower end of the 10–20 pF range keeps the output pole high at 0.3 mA |
| RBL | res_high_po 0.35 × 12 µm | bleeder |

## First-cut figures

Open-loop gain broken at M1's gate (1 GΩ/1 F), from `build/work/ring/treg.py` (scratch; bias and
reg exported netlists, corners from `model/spice.py`'s header, a DC load current source on vreg):

| corner, temp | load | vctrl 0.8 / 1.0 / 1.2 V: vreg | crossover | phase margin |
|---|---|---|---|---|
| tt 27 °C | 0.3 mA | 0.815 / 1.016 / 1.216 | 25–28 MHz | 58–59° |
| tt 27 °C | 3 mA | 0.804 / 1.005 / 1.205 | 29–32 MHz | 75–76° |
| ss 125 °C | 0.3 mA | 0.825 / 1.029 / 1.229 | 15.8–17.6 MHz | 65–66° |
| ss 125 °C | 3 mA | 0.804 / 1.005 / 1.205 | 20–22 MHz | 77–78° |
| ss −40 °C | 0.3 mA | 0.807 / 1.007 / 1.207 | 24–27 MHz | 60–62° |
| ss −40 °C | 3 mA | 0.802 / 1.002 / 1.203 | 26–29 MHz | 78° |
| ff −40 °C | 0.3 mA | 0.812 / 1.013 / 1.212 | 36–40 MHz | 55–57° |
| ff −40 °C | 3 mA | 0.805 / 1.005 / 1.205 | 41–45 MHz | 73–74° |

Kreg (the DC slope of vreg on vctrl) is 1.00–1.01 from these operating points; the offset is
+2 to +29 mV (largest at ss 125 °C, light load: the mirror's Vds mismatch at 35–56 dB of gain).
The dynamic Kreg(s) for the loop model is the closed-loop response, which `model/foyl.py` measures.

**Misses:** at ss 125 °C and the least load the crossover is 15.8–17.6 MHz, under the 20 MHz
target of R5 (the closed-loop −3 dB bandwidth was not measured separately in this cut). The tail
at ×10 only reached 16.4 MHz and raised the offset to +38 mV, so ×8 was kept; the next step is a
larger OTA gm at the same CC (wider pair, ×12 tail) with the margin rechecked at ff −40 °C.
Not run: ff 125 °C, tt −40/125 °C, the transient response to the ring's load steps, pd.
