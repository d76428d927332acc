# ilfd — injection-locked two-stage ring divider (round 2)

Ports: `injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss` (schematic `xschem/ilfd.sch`, symbol
`xschem/ilfd.sym`). After "A 11-15 GHz CMOS ÷2 frequency divider for broad-band I/Q generation"
(Tedesco, Bonfanti, Panseri, Lacaita), sections 2.1 and 2.2.

## Topology
Two equal stages on `vreg`. Each stage: res_high_po loads (R1, R2), an NMOS lvt input pair
(M1, M2) on tail `ti`, a cross-coupled lvt pair (M3, M4) on its own tail `tc`, a differential MIM
(CD) between the outputs. Stage I takes Q crossed (the loop's one inversion), stage Q takes I
straight, so Q lags I by 90°. The ring drives the input-pair tails: M5I gate = `injp`, M5Q gate
= `injn`. The 4-bit binary DAC sits on the latch tail `tc` of each stage: 18 base units + t0..t3 ×
1, 2, 4, 8 units, a unit being ib/3 (3.3 µA; diode MD is 3 units of W 0.5/L 1). More latch
current slows the stage, so code 0 is the fastest.

How it works at the ring's real drive. The ring's outputs swing 0..vreg with slow edges (nearly
sinusoidal), so M5 is a switch: while a stage's tail is on, its input pair drives it; while off,
its latch holds it. Below its free-running frequency the divider therefore divides like a static
CML divider (lock below reaches the bench's 40 % search limit at every run so far), and it loses
lock a few per cent above its free-running frequency (scratch edge search, tt 400, code 15:
free-running 539 MHz, lock up to +41 %, i.e. 564 MHz). The free-running frequency is set by the
load's R·C and the latch current (the trim).

## What changed from the first cut, and why (see `docs/failures.md`, items 9–13)
The first cut missed at ss for two reasons, not for headroom: its tt figures had come from 60 ps
edges (with the ring's 372 ps edges it free-ran at 150–298 MHz at tt too), and the load's R·C
moves 1.36× at ss and 0.73× at ff against tt (res_high_po 3.35/3.95/2.84 kΩ, MIM 75.6/87.0/65.3
fF at tt/ss/ff for the first cut's sizes, `.ac` at 100 MHz). The `.op` at ss 125 °C with the
tails at 1.0 V showed the input pair at 78 µA against 96 µA at tt and the tail nodes at 0.08–0.13
V: no starved device.

| device | first cut | now | reason |
|---|---|---|---|
| CD | MIM 6 × 6 µm | MIM 3 × 3 µm (~19 fF) | every code's free-running frequency above 400 MHz at ss (R·C +36 %), so the ss target lies in the static-division range |
| MB | 18 units | 18 units (a cut with 16 was run) | with 16, codes 0–1 did not free-run at ss |
| MS0..3 | W 1 each | W 1, 1, 2, 4 | same drop across each switch per unit: the 7→8 step was a third short |

Unchanged: R1, R2 res_high_po W 0.69 L 6; M1–M4 nfet_01v8_lvt W 4 L 0.15; M5 nfet_01v8 W 3 L
0.15; DAC units nfet_01v8 W 0.5 L 1. Reasons are beside each device in the schematic.

Free-running convention: the bench holds both tail gates at the DC level `tail_veq_v` that draws
the same mean `vreg` current as the driven divider at the picked code, at the target.

## Figures (bench `benches/ilfd.py`)
Runs: `python3 benches/ilfd.py --corner C --rate R --work build/work/ilfd2/bench_C_R`
(standalone, model/spice.py's Sim with the combined models; the ring's point from
model/measure.py: `vreg_from_ring = 1`). The tails are driven by an ideal complementary pair with
the ring's swing and 10–90 % edge at that vreg; ib is an ideal 10 µA.

| figure | tt 320 | tt 400 | ss 320 | ss 400 | ff 320 | ff 400 | target |
|---|---|---|---|---|---|---|---|
| ring band / vreg V / edge ps | 3 / 0.998 / 464 | 4 / 1.024 / 376 | 6 / 0.955 / 414 | 7 / 1.001 / 329 | 1 / 1.059 / 507 | 2 / 1.050 / 402 | |
| codes locking at the target | 16 | 16 | 16 | 16 | 16 | 16 | |
| picked code (codes tested) | 7 (7) | 7 (7) | 7 (7) | 7 (7) | 7 (7) | 7 (7) | not 0 or 15 |
| lock_below_pct | ≥ 40.0 | ≥ 40.0 | ≥ 40.0 | ≥ 40.0 | ≥ 40.0 | ≥ 40.0 | ≥ 12 |
| lock_above_pct | ≥ 40.0 | ≥ 40.0 | 26.9 | 25.9 | ≥ 40.0 | ≥ 40.0 | ≥ 12 |
| swing_min_mv (locking codes) | 399.8 | 406.3 | 248.1 | 279.7 | 468.3 | 462.2 | ≥ 150 |
| free-running, code 0 / 15, MHz | 856.5 / 501.2 | 926.5 / 540.1 | none / 366.1 (codes 0, 1 do not free-run) | 665.6 / 423.9 | 1414.0 / 767.1 | 1386.9 / 749.7 | |
| trim_span | 1.709 | 1.716 | undefined | 1.570 | 1.843 | 1.850 | ≥ 1.8 |
| trim_step_max_pct | 4.42 | 4.40 | undefined | 3.91 | 4.57 | 4.64 | ≤ 4 |
| m | 1.725 | 1.720 | 1.673 | 1.656 | 1.744 | 1.746 | ≥ 0.5 |
| ilfd power, mW (vreg current × vdd) | 0.409 | 0.438 | 0.295 | 0.340 | 0.556 | 0.547 | ≤ 2.5 |
| quadrature, deg | 90.00 | 90.00 | 90.00 | 90.00 | 89.98 | 90.00 | |

"≥ 40.0" is the bench's search limit (SPAN_PCT): the divider still locked there. Free-running
at the picked code 7: 642.6 (tt 320), 694.4 (tt 400), 450.7 (ss 320), 522.5 (ss 400), 1035.0
(ff 320), 1012.1 MHz (ff 400), at tail_veq_v 0.858, 0.868, 0.826, 0.850, 0.874, 0.872 V. Wall
time of a run: 191–400 s (3 ngspice processes). Signoff run: see the end of this note.

## Fit of ωp, ωz and m/SL against the simulated range
The bench fits T(jω) = T0(1 − jω/ωz)/(1 + jω/ωp) to the `.ac` response of stage I with the ring
opened before it (input pair driven at stage Q's output common mode, tails at `tail_veq_v`),
below 5× the target, twice: with the latch active and with the cross-coupled pair's gates held at
the output common mode (its DC current kept, no small-signal negative conductance).

| figure | tt 320 | tt 400 | ss 320 | ss 400 | ff 320 | ff 400 |
|---|---|---|---|---|---|---|
| latch active: fp, MHz (fit_ok = 0 at every run) | −314 | −336 | −95 | −126 | −534 | −525 |
| latch held: T0 | 1.25 | 1.35 | 0.95 | 1.13 | 1.49 | 1.46 |
| latch held: fp, MHz | 848 | 867 | 616 | 629 | 1185 | 1207 |
| latch held: fz, GHz | not resolved (< 0) | not resolved | 68.2 | 65.5 | not resolved | not resolved |
| m | 1.725 | 1.720 | 1.673 | 1.656 | 1.744 | 1.746 |
| m/SL from the held fit, % of the output frequency | — | — | 17 991 | 13 701 | — | — |
| simulated free-running at the picked code, MHz | 642.6 | 694.4 | 450.7 | 522.5 | 1035.0 | 1012.1 |
| simulated lock, mean of below and above, % | ≥ 40 | ≥ 40 | 33.4 | 33.0 | ≥ 40 | ≥ 40 |

Reading: with the latch active the balanced point has ωp < 0 (gmc·R > 1), so the stage is
regenerative, not the single-pole stage of section 2.1. Held, the stage is one pole near 1/RC
(629 MHz at ss); its right-half-plane zero from the input pair's Cgd lies far above the fit band
(about 65 GHz where the fit places it at ss; at tt and ff it comes out negative, i.e. it lies
beyond what the fit band can resolve), so ω0 = √(ωp·ωz) of section 2.1 (6.4 GHz at ss) is
not this divider's frequency, and m/SL is no prediction of its lock range. In this divider the
−90° per stage comes from the latch, and the lock range is the simulated one above. The paper's
quadrature relation dα = dφ(1 + m² + 2m·cos α)/(m(m + cos α)) still applies with m ≈ 1.7 (R12).

## Signoff run
`cd /work/main && signoff sim signoff/foyl.toml ilfd --corner ss` (schematic of bias, reg, ring,
ilfd, cml2cmos, tap; both rates; 394 s wall): ilfd_lock_below met, 40 % at 320 and 400 (the
search limit); ilfd_lock_above met, 27.19 % at ss 400 and 27.81 % at ss 320. (The standalone
bench gave 25.94 and 26.88 %: its corner header is model/spice.py's, not signoff's.) tt and ff
were not run under signoff in round 2.

## Tracking of the ring through vreg
Not measured in round 2 (no run of the divider's free-running frequency against vreg). To run:
free-running at one code at vreg ± 0.1 V about the ring's point, against the ring's own
d ln f/d vreg.

## Open
- R2 trim span: see the table (`trim_span`, `trim_step_max_pct`) and `docs/failures.md`,
  item 13.
- ss 320 (vreg 0.955 V): codes 0 and 1 do not free-run with the tails held at 0.826 V, so the
  trim span is undefined there (they still lock at the target). A larger base would cost span.
- At ff the free-running frequency is 2.2–4.4× the 320 MHz target: the trim does not centre the
  divider there, every code locks and the rule picks code 7.
