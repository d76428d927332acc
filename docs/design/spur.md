# spur: reference spur and static phase error at lock

Bench `benches/spur.py` (command bench `spur` of `signoff/foyl.toml`), rows `ref_spur`
(≤ −35 dBc, every corner, rates 320/360/400) and `static_phase_error` (stretch, ≤ 30 ps, tt).
Known-answer tests: `tests/test_spur_arithmetic.py`.

## What runs

1. **Regulator-and-ring gain, on transistors, in the same run.** `benches/measure.py`'s
   `band_search` (the sequencer's band at vctrl = vmid, 3 counts + 1) and `lock_vctrl` (the
   vctrl where the ring makes exactly twice the rate, within 0.2 %), then `ring_freq` 20 mV
   above the lock vctrl. Each is a 40 ns transient of bias, reg, ring and its loads (the divider
   at code 8, both converters, the tap), wired as the top wires them. The I clock's gain is half
   the ring's 20 mV secant: Kvco_I = (f(v_lock + 20 mV) − f(v_lock)) / (2 · 20 mV).
2. **pfd, cp and lpf on transistors, with the bias**, at lock: the pump code is
   `benches/foyl.py`'s `cp_code(rate, band)`, the wire loads of `netlist/foyl_analog.spice` on
   ref, fb, up/dn, vmid, ib_cp and vctrl. As the part drives them (R43; benches/drivers.spice):
   ref from its source through the clock tree's pair (`refdrv`), pd, en, preset and the code
   through the logic's output cell (`invh`), late and miss into the logic's synchronisers (`ffd`).
3. **The loop closed behaviourally.** The I clock and psdiv are one phase integrator:

       f_I(t)  = f_I0 + Kvco_I · (vctrl − v_lock)        (the measured line through the lock point)
       pe(t)   = ∫ (f_I − N·fref) / N dt                  (fb's phase error, reference cycles)
       θ(t)    = fref · t + pe(t) + θ0,   fb = vdd/2 · (1 + tanh(160 · sin 2πθ))

   N = 8 + S. `pe` is a 1 nF node fed by a B-source, so the solver integrates only the small
   error, not 40 cycles a microsecond. fb reaches the pfd through psdiv's output pair and its
   21 fF route (`fbdrv`), so the solver's step control sees its edges; θ0 takes fb's path less
   ref's (`T_FB_PATH`, 1.5 ps rising at tt 400) into account, so fb's first edge meets ref's at
   the pfd's inputs. Both filter nodes start at the vctrl where
   f_I = N·fref. The run is 0.6 µs with trapezoidal steps of at most 200 ps and trtol = 1.
4. **Figures**, over the last ten whole reference cycles (from half a cycle before a ref edge):
   - the 40 MHz amplitude A of vctrl: least squares of vctrl on an offset, a ramp, and the
     cosine and sine of 40 MHz and its harmonics to the 5th, each sample weighted by the time it
     stands for, so the pump's 20–50 ps spikes, where ngspice steps densely, keep their area and
     a loop still settling (a ramp) does not leak into the tone;
   - `ref_spur_dbc` = 20·log10(Kvco_I·A / (2·fref)): narrow-band FM, β = Kvco_I·A/fref, each
     sideband β/2 of the carrier; the bench refuses β > 0.2;
   - `static_phase_ps`: |mean of (fb edge − nearest ref edge)| at the pfd's inputs, 50 % crossings
     (`static_phase_signed_ps` keeps the sign, positive when fb lags); `static_phase_drift_ps`
     is the same mean minus that of the ten cycles before, to show how settled it is;
   - `kvco_i_mhz_per_v`, `band`, `cp_code`, `vctrl_lock`, `vctrl_end`, `vctrl_ripple_40m_uv`,
     `sims` and `cpu_s` (`benches/spice.py`'s accounting, ngspice included).
   A figure that cannot be computed (no edges, fb over a quarter cycle from ref, a non-positive
   gain or amplitude, a NaN) raises; the bench then prints nothing for it and exits 1.

Left out: the regulator's own response (vctrl's 40 MHz ripple reaches the ring through the
regulator, whose crossover is 16–20 MHz or more; the bench takes its DC gain, and its response
at 40 MHz, likely under 1 past the crossover, was not measured here), mismatch (no seeded run),
and the ring's and psdiv's own jitter.

## Figures

Runs: `signoff sim signoff/foyl.toml spur --corner C --at rate=R`, 06:29–06:39, bench of commit
5ab9552, on the working tree of that time (the other blocks as they stood then; the
pump code is what `cp_code` returned then: code 1 is 20 µA, code 0 is 15 µA).

| corner, rate | band | cp code | Kvco_I (MHz/V) | vctrl lock (V) | A at 40 MHz (µV) | ref_spur_dbc | static phase (ps, fb − ref) | drift (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt 320 | 3 | 0 | 801.2 | 1.020 | 9.5 | −80.4 | +17.7 | −0.7 | 56.4 |
| tt 360 | 4 | 0 | 925.6 | 1.004 | 13.5 | −76.1 | +13.8 | −2.0 | 63.3 |
| tt 400 | 5 | 0 | 1041.0 | 0.994 | 7.2 | −80.6 | +12.5 | −0.4 | 58.1 |
| ss 320 | 7 | 0 | 911.2 | 0.936 | 12.4 | −77.0 | +0.1 | −1.0 | 57.3 |
| ss 360 | 7 | 0 | 908.8 | 0.980 | 15.3 | −75.2 | +5.7 | −0.3 | 50.3 |
| ss 400 | 7 | 1 | 914.1 | 1.024 | 21.7 | −72.1 | +8.6 | −0.9 | 65.2 |
| ff 320 | 1 | 1 | 680.2 | 1.081 | 2.9 | −92.1 | +16.1 | −3.1 | 67.6 |
| ff 360 | 2 | 1 | 875.6 | 1.026 | 3.3 | −88.8 | +12.5 | −1.8 | 79.7 |
| ff 400 | 2 | 1 | 870.8 | 1.071 | 2.5 | −91.4 | +15.1 | −3.0 | 79.8 |

Every run meets ref_spur with 37–57 dB to spare; static_phase_error (judged at tt) is 12.5–17.7
ps against 30 ps. The spur comes from the pump's residual pulses: with up and dn both on for the
detector's reset pulse, their mismatch and the net pulse that holds the static phase cross R
(8 kΩ) and C2 each cycle (the ±0.8 mV spikes and the steps after them in the plot). The phase
settles in about 0.2 µs; its last tail (the drift column, 0.3–3 ps between the last two windows
of ten cycles, largest at ff where Kvco_I·Icp is least) still adds correction pulses to the ripple,
so the spur figure is an upper bound: at tt 400 a 1.2 µs run with the same loop (06:24, under
signoff, `T_SETTLE` 1.2 µs; its data refitted with the time-weighted fit) gave 2.5 µV, −89.7 dBc,
against the 0.6 µs run's 7.2 µV, −80.6 dBc, with the static phase 0.15 ps apart.

![spur bench, tt, 400 MHz](../plots/spur_tt_400.png)

The plot is `signoff sim signoff/foyl.toml spur --corner tt --at rate=400` on
955397f (the design of run G): −84.38 dBc and 12.96 ps, run G's figures. `make plots` draws it
from a finished run's `spur_loop.dat` and printed gain with the bench's own `judge` and `draw`,
and refuses a run whose spur, judged again, is not the one it printed; `--plot PNG` draws the
same from a run outside signoff.

**Outside signoff the same deck gives other numbers.** signoff runs ngspice with its own
`.spiceinit` (`ngbehavior=hsa`, `ng_nomodcheck`, `numdgt=10`); `benches/spice.py`'s runs outside
signoff (`--plot`, scratch runs, `make loop`) have none. A loop deck of 06:08, rerun by hand in a
scratch folder with the same header and cells, gave a 40 MHz amplitude 4.8 dB lower and a static
phase 0.7 ps lower than under signoff. Every figure in the table is from signoff.

**Cost.** 50–80 CPU-s a run against the 30 s the plan sets (5 CPU-minutes for nine runs in CI):
six to eight ring runs of 5–8 s each (band search 3–4, lock 2–3, gain 1) and the loop's 0.6 µs,
about 13 s. The ring runs are `benches/measure.py`'s, imported and not changed here.

## Cost (R37)

The plan's share: 8 CPU-minutes for the nine points; CI run K counted 21.6 at −j 16 on 8 cores.
Bottom up (b64aa4a), `signoff sim signoff/foyl.toml spur --corner C --at rate=R -j 1 --out
build/work/cost/base_spur_CR` at ss 400 and ff 320, one at a time on a shared machine, each
deck's time from its `.sp` to its `.log`, the run's `cpu_s` in all:

| kind | what | CPU a run (s) | runs a point |
|---|---|---|---|
| ring run | `ring_freq` (band search 3–4, lock 1–5, the gain 1): 40 ns at 20 ps of bias, reg, ring and its loads | 8.1–9.7 | 7 at both points |
| loop | pfd, cp, lpf on transistors, the loop closed behaviourally, 0.6 µs | 13.6–14.7 | 1 |
| Python | | about 1 | |

ss 400: 75.0 CPU-s, ff 320: 77.4; nine points about 9 × 76 ≈ 690 CPU-s, **11.5 CPU-minutes**
against 8 (run K's 21.6 is the load's doubling). Six or seven of the eight runs a point are the
band search's and `lock_vctrl`'s (benches/measure.py's, the iq bench's owner's), 52–61 CPU-s a
point alone, over the share's 53; the gain run and the loop, the bench's own, are 22–24. Nothing
here was cut: no deck repeats (the run counter, `runs_cpu.csv`, answered none); the loop's
0.6 µs holds the settling the figure is an upper bound of (above: 1.2 µs read 9 dB lower at tt
400), so a shorter run would move ref_spur_dbc; the gain's secant is its own 20 mV run.
The bench now counts its runs by kind (`benches/runcost.py`, `runs_cpu.csv` in its run folder).

After (`--out build/work/cost/after_spur_CR`, e2481d3): every printed figure the same to the
digit (ss 400: ref_spur_dbc −71.926, static_phase_ps 8.7983, kvco_i_mhz_per_v 908.27; ff 320:
−94.671, 16.599, 659.75); cpu_s 80.2 and 85.4 against 75.0 and 77.4, the machine's load (the
same eight decks but for their folders' paths).

## Failures met

- **The phase error jumped by ±20 ps from cycle to cycle** (first version, scratch run at tt 400,
  outside signoff, 1.5 µs, 50 ps steps, 113 CPU-s). Cause: fb was a B-source straight on its
  node, which has no truncation-error control, so ngspice stepped over fb's 50 ps edges and the
  pfd saw edge times set by the step grid. Fix: fb through 1 kΩ into its 21 fF, and trtol = 1.
- **A slow pull-in read as a settling loop** (the bench of d272e1d, the table of 05:40–06:05
  that this note first carried, with figures from −67.5 to −82.1 dBc). Cause: the I clock's line
  was written about the starting vctrl instead of the lock point, so at the start f_I was off by
  f_I0 − N·fref (up to 0.2 %, lock_vctrl's tolerance) and the loop spent a microsecond
  pulling vctrl 0.2 mV and the phase back (fb 37 ps late after 0.1 µs at tt 400). Fix: the line
  through the lock point; the phase now settles in about 0.2 µs, and the run is 0.6 µs.
- **The tone fit missed the pump's spikes** (the same first bench): it resampled vctrl onto 200
  points a period (125 ps), coarser than the 20–50 ps spikes, and read 1.71 µV where a 5 ps grid
  reads 2.51 µV (tt 400, 1.2 µs run). Fix: least squares on ngspice's own samples, each weighted
  by the time it stands for; a known-answer test of a 40 ps pulse train on uneven steps holds it.

## Not done

- The `cp_i` table (`foyl_pkg`'s, not this bench's): the runs used `cp_code()` as it stood (codes 0 and 1).
- The regulator's dynamic response and mismatch (see above).
