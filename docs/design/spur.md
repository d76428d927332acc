# spur: reference spur and static phase error at lock

Bench `benches/spur.py` (command bench `spur` of `signoff/foyl.toml`), rows `ref_spur`
(≤ −35 dBc, every corner, rates 320/360/400) and `static_phase_error` (stretch, ≤ 30 ps, tt).
Known-answer tests: `tests/test_spur_arithmetic.py`.

## What runs

1. **Regulator-and-ring gain, on transistors, in the same run.** `model/measure.py`'s
   `band_search` (the sequencer's band at vctrl = vmid, 3 counts + 1) and `lock_vctrl` (the
   vctrl where the ring makes exactly twice the rate, within 0.2 %), then `ring_freq` 20 mV
   above the lock vctrl. Each is a 40 ns transient of bias, reg, ring and its loads (the divider
   at code 8, both converters, the tap), wired as the top wires them. The I clock's gain is half
   the ring's 20 mV secant: Kvco_I = (f(v_lock + 20 mV) − f(v_lock)) / (2 · 20 mV).
2. **pfd, cp and lpf on transistors, with the bias**, at lock: the pump code is
   `model/foyl.py`'s `cp_code(rate, band)` (the `cp_i` table comes later), the wire loads of
   `netlist/foyl_analog.spice` on ref, fb, up/dn, vmid, ib_cp and vctrl.
3. **The loop closed behaviourally.** The I clock and psdiv are one phase integrator:

       f_I(t)  = f_I0 + Kvco_I · (vctrl − v_lock)        (the measured line through the lock point)
       pe(t)   = ∫ (f_I − N·fref) / N dt                  (fb's phase error, reference cycles)
       θ(t)    = fref · t + pe(t) + θ0,   fb = vdd/2 · (1 + tanh(160 · sin 2πθ))

   N = 8 + S; θ0 puts fb's first edge on ref's. `pe` is a 1 nF node fed by a B-source, so the
   solver integrates only the small error, not 40 cycles a microsecond. fb reaches the pfd through
   1 kΩ into its 21 fF wire load, so the solver's step control sees its edges (failure below).
   Both filter nodes start at the vctrl where f_I = N·fref exactly; the run is 1.2 µs.
4. **Figures**, over the last ten whole reference cycles (from half a cycle before a ref edge):
   - the 40 MHz amplitude A of vctrl: least squares of vctrl on an offset, a ramp, and the
     cosine and sine of 40 MHz and its harmonics to the 5th, on a uniform grid of whole periods
     (so a loop still settling, a ramp, does not leak into the tone);
   - `ref_spur_dbc` = 20·log10(Kvco_I·A / (2·fref)): narrow-band FM, β = Kvco_I·A/fref, each
     sideband β/2 of the carrier; the bench refuses β > 0.2;
   - `static_phase_ps`: |mean of (fb edge − nearest ref edge)| at the pfd's inputs, 50 % crossings
     (`static_phase_signed_ps` keeps the sign, positive when fb lags);
   - `kvco_i_mhz_per_v`, `band`, `cp_code`, `vctrl_lock`, `vctrl_end`, `vctrl_ripple_40m_uv`,
     `sims` and `cpu_s` (the bench's CPU time with ngspice's).
   A figure that cannot be computed (no edges, fb over a quarter cycle from ref, a non-positive
   gain or amplitude, a NaN) raises; the bench then prints nothing for it and exits 1.

Left out, each on the side of a larger spur: the regulator's own response (vctrl's ripple reaches
the ring through a regulator of ≥ 20 MHz closed-loop bandwidth, which attenuates 40 MHz; the
bench takes its DC gain), and the ring's supply ripple from the pump is not filtered by anything
here. Not in the bench: mismatch (no seeded run), the ring's and psdiv's own jitter.

## Figures

Runs: `signoff sim signoff/foyl.toml spur --corner C --at rate=R`, 05:40–06:05, with the bench of
commits d272e1d and 1a5b01d (the same deck; 1a5b01d adds the plot option) on the working tree of
that time, the other blocks as their designers had them. The pump code is whatever `cp_code`
returned then (its table was being filled in: code 1 is 20 µA, code 0 is 15 µA).

| corner, rate | band | cp code | Kvco_I (MHz/V) | vctrl lock (V) | A at 40 MHz (µV) | ref_spur_dbc | static phase (ps, fb − ref) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt 320 | 3 | 1 | 801.2 | 1.020 | 28.5 | −70.9 | +7.1 | 79.0 |
| tt 360 | 4 | 0 | 925.6 | 1.004 | 10.2 | −78.6 | +10.6 | 77.3 |
| tt 400 | 5 | 1 | 1041.8 | 0.994 | 12.8 | −75.6 | +10.4 | 64.9 |
| ss 320 | 7 | 1 | 912.4 | 0.937 | 29.2 | −69.6 | −2.0 | 73.1 |
| ss 360 | 7 | 0 | 908.8 | 0.980 | 37.1 | −67.5 | +2.7 | 76.6 |
| ss 400 | 7 | 0 | 914.1 | 1.024 | 17.2 | −74.1 | +18.8 | 82.6 |
| ff 320 | 1 | 1 | 680.2 | 1.081 | 9.2 | −82.1 | +16.9 | 71.2 |
| ff 360 | 2 | 1 | 875.6 | 1.026 | 9.2 | −80.0 | +11.8 | 85.6 |
| ff 400 | 2 | 1 | 870.8 | 1.071 | 9.5 | −79.7 | +15.6 | 77.0 |

Every run meets ref_spur with 32–47 dB to spare; static_phase_error (judged at tt) is 7–11 ps
against 30 ps. The spur comes from the pump's residual pulses: with up and dn both on for the
detector's reset pulse, their mismatch and the small net pulse that holds the static phase cross
R (8 kΩ) and C2 each cycle (the ±0.8 mV spikes and the steps after them in the plot).

![spur bench, tt 400 MHz](../plots/spur_tt_400.png)

The plot: `signoff sim signoff/foyl.toml spur --corner tt --at rate=400` at 06:08 (bench of
commit 8a742bb, cp code 0 by then: −74.2 dBc, static phase 12.5 ps, 69 CPU-s), drawn from that
run's `spur_loop.dat` with the bench's own `draw` (scratch script `build/work/psdiv/plot_from_run.py`).
fb starts 29 ps late at the pfd's input (θ0 aligns the source before fb's 1 kΩ and 21 fF) and
pulls in to 12.5 ps with the loop's slow tail.

**Outside signoff the same deck gives other numbers.** signoff runs ngspice with its own
`.spiceinit` (`ngbehavior=hsa`, `ng_nomodcheck`, `numdgt=10`); `model/spice.py`'s runs outside
signoff (`--plot`, scratch runs, `make loop`) have none. The 06:08 loop deck, rerun by hand in a
scratch folder with the same header and cells, gave 8.7 µV and 11.7 ps against the run's 15.1 µV
and 12.5 ps. Every figure in the table is from signoff; the scratch comparisons below ran outside
it and are read for their trend only.

**The ripple is still settling at 1.2 µs.** A scratch run of the same loop deck at tt 400
(band 4 in that run, 50 ps largest step, trtol = 1, 1.5 µs; `build/work/spur/tt_400/v_c.sp`,
not committed) gave a static phase that rises from 0 to 12 ps with the type-II loop's slow tail
(the zero at R·C1 = 364 ns) and a 40 MHz amplitude, over ten cycles ending at 0.5, 0.8, 1.1 and
1.5 µs, of 84, 34, 14 and 4.5 µV (−59.7, −67.6, −75.0, −85.2 dBc): the correction pulses of a loop
still pulling in its last picoseconds add to the steady ripple. The bench's figure is therefore an
upper bound on the settled spur, and the static phase is within the last 1–3 ps of its tail
(approached from below in that scratch run, from above in the plotted run).

**Cost.** 62–86 CPU-s a run (the nine runs above) against the 30 s the brief sets (5 CPU-minutes
for nine runs in CI): six or seven ring runs of about 6 s each (band search 3–4, lock 2–3, gain
1) and the loop's 1.2 µs, about 25 s. The ring runs are those of `model/measure.py`, imported and
not changed here; the loop's length is what the settling above needs.

## Not done

- The `cp_i` table (a team mate's): the runs used `cp_code()` as it stood (codes 0 and 1).
- The regulator's dynamic response and mismatch (see above).
