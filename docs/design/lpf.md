# lpf: second-order loop filter

Ports: `vctrl vss` (xschem/lpf.sch, symbol xschem/lpf.sym).

`R1` (res_high_po, W = 1 µm, L = 23.5 µm) from `vctrl` to `nz`, `C1` (cap_mim_m3_1, 25 × 30 × 30 µm)
from `nz` to vss, `C2` (cap_mim_m3_1, 17 × 17 µm) from `vctrl` to vss.

| part | size | reason |
|---|---|---|
| R1 | res_high_po 1/23.5 µm | 8.0 kΩ at tt: zero at 1/(2π R C1) = 0.44 MHz; W = 1 µm rather than 0.35 for matching and less 1/f noise |
| C1 | 25 × MIM 30 × 30 µm | 45.5 pF (1.82 pF each, measured at tt) |
| C2 | MIM 17 × 17 µm | 0.59 pF at tt: with the ~0.1 pF that the pump, the regulator's input and the wire add on `vctrl`, the pole with R1 stays above 20 MHz at ss (R17); the first cut's 23 × 23 µm (1.21 pF at ss) put it at 14 MHz and cost 11° of margin |

Values measured through `benches/spice.py`'s `Sim` (scratch decks `build/work/pfd/lpfchk.sp`: ac
at 1 kHz for C1 + C2 and 1 GHz for C2; `lpfr.sp`: op through R1 alone):

| | tt | ss (high R, C) | ff (low R, C) |
|---|---|---|---|
| R1 (kΩ), L = 23.5 µm | 8.01 | 9.55 | 6.72 |
| C1 + C2 (pF), with the first cut's C2 | 46.5 | 52.2 | 41.1 |
| C2 (pF), 17 × 17 µm, at 1 GHz | 0.591 | 0.666 | 0.520 |
| `vctrl` node at 20 MHz (pF): lpf alone / with pump, regulator, wire | 0.613 / 0.721 | 0.680 / 0.800 | 0.555 / 0.643 |
| C2 pole 1/(2π R1 C) (MHz), whole node less the R1–C1 branch's ~14 fF | 28.1 | 21.2 | 37.6 |
| zero 1/(2π R1 C1) (MHz) | 0.44 | 0.33 | 0.59 |

(C1 + C2 from the L = 22 µm run with the first cut's C2. C2 and the node from scratch decks `build/work/loopfix/lpfc.sp` (`.ac` at 1 GHz, lpf alone) and `vcc.sp` (`.ac` at 20 MHz on `vctrl` with the pump off, the real bias, the regulator at 1 mA and 10 fF of wire), through `benches/spice.py`'s corner header. With 18 × 18 µm the whole node gave 19.3 MHz at ss, hence 17 × 17.) The zero moves ±30 % over the
corners with the kit's R and C; the loop model should take R and C from these corners.
A 30 × 30 µm MIM measured 1.82 pF and a 1 × 10 µm res_high_po 3.63 kΩ at tt (scratch deck,
used for the first sizing).
