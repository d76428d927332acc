# lpf: second-order loop filter

Ports: `vctrl vss` (xschem/lpf.sch, symbol xschem/lpf.sym).

`R1` (res_high_po, W = 1 µm, L = 23.5 µm) from `vctrl` to `nz`, `C1` (cap_mim_m3_1, 25 × 30 × 30 µm)
from `nz` to vss, `C2` (cap_mim_m3_1, 23 × 23 µm) from `vctrl` to vss.

| part | size | reason |
|---|---|---|
| R1 | res_high_po 1/23.5 µm | 8.0 kΩ at tt: zero at 1/(2π R C1) = 0.44 MHz; W = 1 µm rather than 0.35 for matching and less 1/f noise |
| C1 | 25 × MIM 30 × 30 µm | 45.5 pF (1.82 pF each, measured at tt) |
| C2 | MIM 23 × 23 µm | ≈ C1/40 = 1.1 pF: ripple pole at about 40 × the zero |

Values measured through `model/spice.py`'s `Sim` (scratch decks `build/work/pfd/lpfchk.sp`: ac
at 1 kHz for C1 + C2 and 1 GHz for C2; `lpfr.sp`: op through R1 alone):

| | tt | ss (high R, C) | ff (low R, C) |
|---|---|---|---|
| R1 (kΩ), L = 23.5 µm | 8.01 | 9.55 | 6.72 |
| C1 + C2 (pF) | 46.5 | 52.2 | 41.1 |
| C2 (pF) | 1.07 | 1.21 | 0.95 |
| zero 1/(2π R1 C1) (MHz) | 0.44 | 0.33 | 0.59 |

(C values from the L = 22 µm run; R1 does not change them.) The zero moves ±30 % over the
corners with the kit's R and C; the loop model should take R and C from these corners.
A 30 × 30 µm MIM measured 1.82 pF and a 1 × 10 µm res_high_po 3.63 kΩ at tt (scratch deck,
used for the first sizing).
