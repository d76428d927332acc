# Behavioural views and the behavioural loop

`behav/<cell>.spice` holds one behavioural subcircuit for each of the eleven leaves, with the
leaf's name and ports in the architecture's order; `behav/README.md` lists each model, its
parameters and its limits. `benches/loop_behav.sp` wires them through the hand-written
`netlist/foyl_analog.spice` and locks the loop from the sequencer's codes. No row is judged on
these views; they are the IP's model for SoC simulation and a quick check of the loop's wiring,
codes and conventions.

## What each model abstracts, and what it leaves out

- **ring**: a phase integrator (1 pF charged by 1 mA per GHz: 1 V a cycle) at
  f = f_band·(1 + kv·(vreg − 1)), outputs tanh(3·sin 2πφ) scaled to 0..vreg, complementary.
  Leaves out phase noise, the non-linear gain, supply pushing other than through `vreg`, the
  loading by the divider's tails. Band centres 600·1.05^k MHz and kv = 0.6 /V are placeholders
  (bands 528–937 MHz over vreg 0.8–1.2 V, overlap 0.12·2/1.05 ≈ 21 %) until the transistor ring
  bench gives the real table; they are `.param`s at the top of the file.
- **ilfd**: an Adler-type phase equation, dθ/dt = f0·(1 − (2·0.18/a1)·u·sin 4πθ): averaged over a
  cycle it locks θ to half the injection's phase while |f_inj − 2f0| ≤ 0.18·2f0 and beats outside,
  which is the lock-range behaviour of the divider in "A 11-15 GHz CMOS ÷2 frequency divider for
  broad-band I/Q generation", sections 2.1 and 2.2, without its amplitude dynamics. The sum-frequency
  ripple of the product falls at 4θ, the same at every quadrant, so it adds no quadrature error:
  quadrature is exact by construction. f0 follows the trim (16 codes, 1.04 a step, 1.8× in all)
  and `vreg` (kv 0.5 /V). Leaves out the swing's and common mode's change with code, mismatch, noise.
- **reg**: one pole at 25 MHz, gain 1, ideal output; the load current is drawn from `vdd`.
  Leaves out load regulation, the second pole, PSRR and noise.
- **pfd, tap, psdiv**: XSPICE flip-flops and gates with explicit delays (10–20 ps, reset 200 ps,
  late 1 ns). The counter has the ratio 8 + S of the drawn prescaler, not its structure.
  `adc_bridge` puts each input edge on the first time point after the crossing: with a 50 ps
  maximum step this is the detector's resolution, and the main source of the residual phase error.
- **cp, lpf, bias, cml2cmos, obuf**: ideal currents, R and C, a tanh comparator, a smooth mux; the
  buffer's glitch-free retimed switch is not modelled.

Hand estimate (not a run) of the behavioural loop's bandwidth with these placeholder gains:
ωc ≈ Icp·R·Kvco/N with Icp = 30 µA, R = 8 kΩ, Kvco = f_band·kv (378, 438, 482 MHz/V) and N = 2(8+S)
(16, 18, 20): 0.90, 0.93 and 0.92 MHz, under the plan's 1.2–2.5 MHz because kv is a placeholder;
it scales with the measured ring gain.

## The behavioural loop

`benches/loop_behav.sp`: the eleven views, `netlist/foyl_analog.spice` (instance `Xtop`), an ideal
40 MHz reference, DC codes, the strobe routes of `benches/strobe_route.spice` at `clk_i` and
`clk_q`. From `.param rate` it computes S, the band (the ring's band whose frequency at `vmid` is
nearest 2·rate, from the ring view's own `.param`s), the `vreg` where that band makes exactly
2·rate, and the trim code whose free-running frequency there is nearest the rate (the centre of the
matching codes, R1); `cp_i` = 3. `preset` holds `vctrl` at `vmid` for the first 50 ns, then the loop
acquires from whatever phase the divider and counter start in. It runs 3 µs with a 50 ps maximum
step, trap, one thread, no kit models. Figures: per reference cycle the phase error is the up
width less the dn width (an integrator on `up − dn`); lock time is the cycle after the last one
over 50 ps; `locked = 1` needs the last 10 cycles under 50 ps and `f_i_mhz` within 0.1 % of the
rate, measured at the far end of the I route over the last 250 ns; `quad_err_deg` is the mean
over 10 I edges of Q's delay less 90°, at the far ends. A failed measure gives `locked = 0`, an
error line and exit status 1.

`make loop VIEW=behav RATE=R` (`benches/foyl.py loop --view behav`) runs the deck and prints its
eight figures alone, each once (`behav_figures`; a missing or repeated one fails), not the
measure lines of the per-cycle loop; ngspice's whole output is in `build/loop_behav/run_R.log`.
It says first that the views have no corners, so `CORNER` is ignored; an unknown `RATE` stops it
at once, as it stops the transistor loop.

Results, `make loop VIEW=behav RATE=R` (the same deck, `ngspice -b -D rate=R
benches/loop_behav.sp` from the repository root), vdd = 1.8 V (the views have no process corner),
(views of bb72d23; 400 MHz at 06:16, 320 and 360 at 07:26 on 71f939e), one thread;
band, trim and S from the log's first echo line:

| rate (MHz) | band | trim | S | locked | f_i_mhz | quad_err_deg | duty_i_pct | lock_us | last-10 phase error (ps) | vctrl (V) | power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 320 | 1 | 7 | 0 | 1 | 320.022 | 0.00 | 49.86 | 2.00 | 31.6 | 1.0266 | 5.98 | 37.7 |
| 360 | 4 | 9 | 1 | 1 | 359.987 | 0.04 | 50.00 | 2.05 | 21.6 | 0.9788 | 6.31 | 38.5 |
| 400 | 6 | 10 | 2 | 1 | 400.010 | 0.25 | 49.84 | 2.08 | 25.3 | 0.9915 | 6.75 | 39.5 |

The same deck at the low supply, `ngspice -b -D rate=400 -D vdd=1.71 benches/loop_behav.sp`
(an earlier run, before the views' last changes):
locked = 1, f_i_mhz 400.002, quad_err_deg +0.32, duty_i_pct 50.12, lock_us 2.05, last-10 phase
error 32.6 ps, vctrl 0.9915 V, power_mw 6.79, 35.3 s of CPU.

The final `vctrl` matches the deck's own estimate of the lock point (1.0265, 0.9787, 0.9915 V) to
0.1 mV. The quadrature and duty errors and the 22–32 ps of residual phase error are numerical:
edge placement on a 50 ps grid (`adc_bridge`) and interpolation of the far-end crossings; the
views have no noise or mismatch. Power is the sum of the views' planning currents, a check of the
accounting, not a figure of the design.
