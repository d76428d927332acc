# iq — quadrature and duty at the far ends of the strobe routes

Bench `benches/iq.py` (command bench `iq` of `signoff/foyl.toml`), known-answer tests
`tests/test_iq_measure.py`. Rows: quadrature, duty_low, duty_high and the project's own
quadrature_fall (30 fixed seeds at 400 MHz), trim_phase, trim_duty (tt, ss, ff at 400 MHz, no
mismatch). Architecture, Benches, `iq`; design review R15, R26, R28, R30, R31, R36 and
S5.

## What one run holds

`benches/measure.py`'s `circuit` (bias, reg, ring, ilfd at the code under test, both converters,
the tap, the pump's bias load), with psdiv, both obufs and both strobe routes appended after it,
wired and wire-loaded as `netlist/foyl_analog.spice` wires them: the Q converter's dummy is
2 fF (psdiv's iclk input) in place of measure.py's 3 fF stand-ins, psdiv counts the I clock
(sel_tap = 0, S of the rate) after a reset released at 30 ns, both obufs are enabled and not
bypassed, and a free-running 40 MHz reference drives their bypass inputs. `vctrl` is held by a
source at the value `measure.lock_vctrl` finds (the ring at twice the rate, as with the filter
held after lock on the tap). Quadrature and duty are read on `clk_i` and `clk_q`, the far ends of
the routes, at vdd/2.

Per seed the bench does what the sequencer does, on transistors, with that seed's mismatch:
`measure.band_search` at vmid, `measure.lock_vctrl` in that band, the trim rule
`trim.trim_pick` with the lock test on the divider alone (below), then the whole circuit at the
picked code with the tap in one start. With no seed it runs the sequencer's own lock test
(`foyl.divider_locked`'s deck and judge, the ring driving the divider, as `ring_locked`) on
every one of the 16 codes, infers nothing, and runs every locking code on the whole circuit in
the one start. Either trim test stops where its lock test has already failed (below).

**One mismatch sample through every run.** The kit draws its mismatch when ngspice expands the
netlist, instance by instance in netlist order, from the run's seed, so separate ngspice runs of
one seed share a sample only if the instances come in the same order. Every deck of the bench
(ring, trim and iq runs) goes through `in_draw_order`, which puts its top-level instances in one
order, `ORDER`: bias, the pump's bias load, the divider, both converters, the tap, then the
regulator, the ring, psdiv, the obufs and routes; no other line moves. The divider and its loads
come before the regulator and the ring so that the divider-alone trim test, which keeps the
first six and drops the regulator and the ring, draws the same mismatch for them. Since the R37
cost cut a seed's runs share one ngspice process: each circuit is sourced once (the draws taken again
from the seed, as in a fresh process) and the runs on it differ only in sources set by `alter`,
which draws nothing (Cost (R37); `trims_kept` checks it on every seed).

**The trim test on the divider alone (R31, R36).** The divider at the code with both converters
and the tap, on the real bias, op and on driven as the `ilfd` bench drives them: the ring's last
stage at the ring's band, cut to the nodes' load (`ring_lean`), its inputs from an ideal
complementary pair at exactly twice the target with the ring's swing (vreg) and p2's edge, vreg a
source at the ring's point (until 63a586a an ideal pair on op and on themselves; The trim test
through the ring's last stage, below); I is judged against the drive by `trim.lock_test` over the same 100 + 200 ns as
`foyl.divider_locked`. `alone_check` runs on every seed before the trim: both decks are expanded
by ngspice, each device's drawn parameter printed (MOSFET `delvto`, resistor `r`, capacitor `c`),
and every device of the six kept blocks must carry the value it has in the seed's whole iq deck
(247 devices, 0.07 CPU-minutes a seed). A deck that only adds an AGAUSS draw in its place does
not work: a subcircuit's `.param` with four AGAUSS calls took one draw, not four (scratch decks,
docs/failures.md), so the order is what keeps the draws. Where the divider alone and the ring's
test differ: at tt 400 with no mismatch the divider alone does not lock code 3 (I free at
300.1 MHz), which the ring's test locks (runs below); codes 2 and 15 agree. The ring is pulled by
the divider in the whole circuit and the ideal drive was not, so the divider alone saw a narrower
range at its edges (through the ring's stage the two agree on every code tested, below); the rule's centre moves by at most one code when one end moves by one. The
no-mismatch sweep, which has no draw to keep and whose rows cover every locking code, keeps the
ring's test. On the re-cut divider (after CI run H) the two agree at tt (codes 2–8) and differ
the other way at ss: the divider alone locks codes 5–13, the ring's test 5–12 (below).

**A trim test stops where it has already failed.** The lock test fails a code whose I drifts by
a quarter turn or more against the injection over the window, and the drift over a part of the
window (its first I edges) can only grow when the rest is added. So each trim run, the ring's
and the divider alone's (`trim_run`), stops at looks at 110, 120, 130, 145, 165 and 200 ns
(`T_LOOKS`, ngspice's `stop when` and `resume`) and leaves off where the continuous phase of
I + jQ (`cph`) has drifted by more than half a turn against the locked I frequency since
100 ns, in either sense of turning. The bench then runs `trim.lock_test` on the part that ran
(`failed_early`) and takes the failure only where the edges' drift is past the quarter turn
there; where it is not (the orbit's ripple, a divider with under three edges), the run is made
again whole. A lock is only ever read on the whole window. A divider far off the target (most
failing codes) stops at 110 ns, at 15–20 s of CPU against 37–46 s for the whole run.

**One start of the tap (R28, R31).** After R28 the tap samples I and Q differentially, so its
start moves neither the divider's load nor its kickback, and each seed runs one start
(`TAP_START` = 0: `.ic v(xtap.t)` = 0), with the divider's I kicked by 0.1 V (`v(ip) − v(in)`)
so that its balanced start does not rest on the tap. `start_kept` refuses a run whose tap did
not keep that start: the state node must begin at the asked level, the tap's first rising edge
must come within the ring's first two rising edges, and every tap cycle after it must hold two
ring rising edges up to the end of the run, so the tap's state in the window is the start
carried through by counting. The tap's clock input (`xtap.xi`, a MIM from `op` onto a
self-biased inverter) starts at the trip less half the ring's swing (0.48 vdd − vreg/2), where
the coupling holds it once settled; left at its operating point it sat at the trip while the
ring's kick held `op` low, the tap's clock started at mid-supply, its state toggled at 0.06 ns
and it missed the ring's first three edges (seed 2, tt 400, divider mismatch alone,
docs/failures.md). With that start, start 0 and start 1 both kept theirs on the same seed and
code 9, and the tap's edge sat at 0.712 and 0.215 of the I cycle (half a cycle apart, as the
two starts must). On today's tap, which still samples `ip` and `qp` single-ended, the two starts
differ: signed quadrature +0.10° and −1.82° on that run (scratch runs of `iq_run`,
build/work/iq/dev/split_div_s2); so the one start is right only once R28's tap is in.
The old check (two runs half an I cycle apart) and the third run went with the second start.

**Windows.** The run starts from the ring's `.ic` kick; the slowest settling is the tap's
AC-coupled input (7 × 7 µm MIM into a 0.35 × 70 µm xhigh_po feedback resistor, about 40 ns).
Settling run (tt, no mismatch, first-cut divider at code 7, 300 ns, both phases): the worst
quadrature error over a 25 ns window starting at 100 / 120 / 150 / 250 ns was 1.972 / 1.949 /
1.945 / 1.947° in one phase and 0.724 / 0.684 / 0.662 / 0.664° in the other; duty moved by
under 0.01 %. The bench judges the window 120–145 ns: one reference period, which holds the whole
repeating pattern of the run (psdiv's divide by 8 + S and the free reference), so each I cycle's
place in it is seen once; without noise, more cycles repeat the same edges.

**Measurements.** Quadrature error: for each whole I cycle (rising edges), the one Q rising edge
inside it, (t_Q − t_I)/T_cycle · 360° − 90°; the figure is the worst |error| of the window. A Q
that leads I reads 180°. The falling-edge quadrature (`quad_fall_err_deg`, R30; DDR uses both
edges) is the same on the falling edges of both clocks: Q's fall in each I cycle from fall to
fall. A duty difference ΔD between I and Q moves it by 3.6° per % of ΔD against the rising-edge
figure. Each run also prints the signed means over the window (`quad_mean_deg`,
`quad_fall_mean_deg`) and each clock's duty, for σ over seeds. Duty: `waves.duty` over whole periods. The run is refused (the bench
exits non-zero) when an I cycle does not hold exactly two ring cycles (divider not locked),
when an I cycle holds no Q edge or two, when I is not within 0.5 % of the rate, or when a clock
has fewer than two rising edges.

**Trap integration.** On the re-cut divider and psdiv, trap stopped the whole deck with
"timestep too small" at a breakpoint (tt, no mismatch: at the reference edge at 117.5 ns, and
at the stop time with the reference held; gear ran through, 0.02° and 0.05 % from trap and a
0.15 % slower ring). The cause is not traced. Since the reference runs free against the ring
here, such a run is repeated with the reference moved by 137 ps, at most twice; the bench prints
`ref_retries`.

## Cost (R19)

The bench as it stood before run H: two tap starts a seed, and a sweep whose lock answers
were inferred as a seed's are. The sections from "One start" on have the bench as it is now.

**Where the time went.** Runs: the bench of commit dcc02f7 (the one CI run F counted), each
ngspice run's CPU time read around the run from the children's rusage (scratch harness
`build/work/iq/prof.py`, which only wraps `spice.Sim.run`), one job, tt 400:
`python3 benches/iq.py --corner tt --rate 400 --seed N --jobs 1` for seeds 1, 2, 5 and
`--seed 0` for the sweep. Other runs shared the machine, so like runs differed by up
to about 25 % in CPU time (an iq run took 71–101 s).

| run | band search | lock vctrl | trim tests | iq runs | all |
|---|---|---|---|---|---|
| seed 1 | 3 runs, 0.40 min | 2, 0.21 | 7 × 38.8 s, 4.52 | 2 × 94.4 s, 3.15 | 14 runs, 8.28 CPU-min |
| seed 2 | 3, 0.40 | 2, 0.26 | 7 × 45.3 s, 5.29 | 2 × 93.2 s, 3.11 | 14, 9.05 |
| seed 5 | 3, 0.35 | 2, 0.21 | 7 × 40.7 s, 4.75 | 2 × 70.9 s, 2.36 | 14, 7.68 |
| sweep, no mismatch | 3, 0.39 | 2, 0.22 | 16 × 42.4 s, 11.31 | 13 × 86.7 s, 18.78 | 34, 30.71 |

The trim tests were 55–62 % of a seed and 37 % of the sweep; the iq runs 28–38 % and 61 %. (The
sweep's 64.0 CPU-minutes below are from when it ran both tap phases.)

**The cut: fewer trim runs, the same answers.** The rule (model/trim.py) asks its questions in
its own order; `TrimTests` answers each from the runs made so far wherever the rule's own
premise, one contiguous run of matching codes, settles it (a code between two matches matches;
a code beyond a failure, seen from a match, fails), and otherwise chooses the run from a guess
of the lock range's ends, `EDGE_GUESS` = (3, 15), the sweep's ends at tt 400 with no mismatch.
A run that does not settle the question moves the guess a code; after three such runs on a side
the code asked is run itself. The rule's first question (code 8, before any code has matched)
is settled the same way where it lies between the guessed ends: both ends are run, and it
matches once both do (since CI run AD; before, code 8 was run itself, a whole lock test a seed).
The rule's picked code, its questions and their number (`trim_tests`) are what they were;
`trim_runs` prints the runs made. With the lock range at 3–15 the runs are 3, 15, 2 where the
rule tested 8, 3, 1, 2, 12, 14, 15; at 4–12 with `EDGE_GUESS` (4, 12), 4, 12, 3, 13 (seeds 17
and 18 at tt 400 outside signoff, `python3 benches/iq.py --seed N --extracted` on the tree
after 38ba2bd: 4 runs against run AD's 5, codes 8 and 7 and every printed figure as in run AD). The sweep takes its
locking codes from the same answers: every code is settled once the rule has found both ends,
and each locking code is then run on the whole circuit, whose judge refuses a divider that is
not locked. Known answers (`tests/test_iq_measure.py`): for every contiguous run of matching
codes and five guesses, right and wrong, the rule gets the same answers and picks the same code
as with every question run, the sweep gets exactly that run, no code is run twice; a guess one
code off costs at most as many runs as the rule's questions; with no locking code all 16 are
run. Where the matching codes were not contiguous, the rule and this would both take them as
contiguous, but could then pick differently; the rule's premise is the bench's.

**KLU, taken out, then taken again.** With `klu` added to `.options` of the trim and iq runs, ngspice
factors the same matrix with KLU instead of its default sparse solver. Outside signoff it gave
the same figures and cost less (scratch decks `build/work/iq/klu/`, seed 1's decks of the old
bench with and without `klu`, back to back: the trim run at code 8 41.1 s against 32.0 s, the
same 15008 time points, I's edges within 0.004 ps in the judged window; the iq run at code 9,
tap start 0, 82.4 s against 52.9 s, every figure of `judge` the same to six digits; seeds 1, 2,
5 through the whole bench below). Under signoff (`signoff sim signoff/foyl.toml iq --corner tt
--samples 0 -j 1 --out build/work/iq/so_sweep_tt`, header with `.option method=trap`, no
mismatch) the first trim run, code 8, printed `Error: 1.36486e+155, 2 out of range for ^` in
the xhigh_po resistor's body expression during gmin stepping of its operating point, and the
bench refused it, as it must. So the solver went back to ngspice's default (docs/failures.md).
Since a failed gmin stepping is repeated by source stepping (benches/spice.py, `OP_SOURCE`),
every deck the bench writes runs on KLU again: seed 5 at tt 400 on df724a7 read every figure the same as on the default solver,
in 5.79 CPU-minutes against 7.10 (trim tests 2.50 / 2.91, the iq run 2.26 / 2.97, the ring point
0.98 / 1.16; the two beside each other at a load of 8-11; docs/failures.md, CI items).

**Not cut: the trim test's settling.** The I-against-ring phase in the old bench's saved trim
runs shows how late the lowest locking code pulls in: seed 1 code 3 slipped about 1.3 I turns
every 10 ns and held its phase only from about 75 ns; seed 2 code 3 from about 38 ns; tt with no
mismatch, code 3 from about 45 ns. A settling shorter than the 100 ns `T_TRIM_SET` would make
such codes fail and move the picked code; the 200 ns window is what gives the lock test its
resolution (trim-resolution). Both stay.

**Not cut: the iq run's settling.** Settling runs (scratch `build/work/iq/settle.py`; tt, no
mismatch, band 5, vctrl 0.9936 V, code 9, tap start 0, 250 ns, all four waves and the tap's
input saved): from the bench's start, and from the tap's AC-coupled input started at its settled
voltage (`.ic v(xtap.xi)` = 0.368 V, the mean of v(xtap.xi) − v(op) over the last 40 ring cycles
of the trim run at code 9). The capacitor then sat within 1.7 mV of its end value from 50 ns on
(3.5 mV at 120 ns from the bench's start), but the quadrature error did not settle sooner: its
mean over one reference period was 0.81, 0.76, 0.73, 0.70, 0.67, 0.65° at 66, 91, 116, 141, 166,
191 ns from the settled tap, and 0.76, 0.67, 0.64, 0.63, 0.62, 0.63° from the bench's start,
both near 0.63° at the end. Something slower than the tap's input sets the quadrature error
after the start (not traced), so that start was taken out again (docs/failures.md). From the
bench's start, the worst error over a reference period at windows from 95, 120, 145, 170, 195,
220 ns was 0.714, 0.675, 0.642, 0.637, 0.660, 0.693°, and duty moved by under 0.02 %; the mean
still falls by 0.03° from 91 to 116 ns, so the window stays at 120–145 ns.

**The figure's repeatability.** In those runs the worst error over one reference period wanders
by ±0.04° after settling (0.637–0.718° over windows from 120 to 225 ns) with I at 400.022 MHz,
and the two starts read 0.675° and 0.767° in the same window at 120 ns with both capacitors
within 3.5 mV of settled. So the figure is repeatable to about 0.1° at tt with no mismatch, not
to the 0.05° of the settling note above; the cause is not traced. The cut here leaves every deck
the bench runs as it was, so the old and the new bench give the same figures, as below.

**Old bench against new, tt 400.** Old: the bench of commit dcc02f7 (copied into
`build/work/iq/old/`); new: this bench. Each run through the harness above, one job:
`python3 benches/iq.py --corner tt --rate 400 --seed N --jobs 1 --work DIR`, `--seed 0` for the
sweep. Seeds 1, 2 and 5 also ran with KLU (then taken out); seeds 1 and 2 and the sweep ran
as the bench now stands, and their decks (trim runs 8, 3, 2, 15 and both iq runs of seed 1)
are the old bench's byte for byte but for the folder.

| run | figures | ngspice runs | CPU-min |
|---|---|---|---|
| seed 1 | identical in every printed digit: quadrature 5.73164°, duty 48.5752–54.3308 %, code 9, 7 tests of the rule | 14 → 11 | 8.28 → 5.76 |
| seed 2 | identical (19.7414°, 50.1664–59.7321 %, code 9) | 14 → 11 | 9.05 → 6.38 |
| seed 1, KLU | identical | 14 → 11 | 8.28 → 5.32 |
| seed 2, KLU | identical: 19.7414°, 50.1664–59.7321 %, code 9 | 14 → 11 | 9.05 → 5.08 |
| seed 5, KLU | 7.68859°, 47.2491–52.6604 %, code 9, identical but the tap-0 quadrature 6.41128 → 6.41123° | 14 → 11 | 7.68 → 5.25 |
| sweep, no mismatch | identical, every code: codes 3–15 lock, code 9 picked, trim_quad_err_deg 1.2308° (code 3), trim_duty_err_pct 1.34197 % (code 3) | 34 → 22 | 30.71 → 20.88 |
| sweep under signoff | the same: `signoff sim signoff/foyl.toml iq --corner tt --samples 0 -j 1 --out build/work/iq/so_sweep_tt`, trim_phase 1.2308° and trim_duty 1.34197 % met, quad_err_deg_picked 0.66625° | 22 | 18.90 (cpu_seconds 1134.07) |

The trim runs per seed fell from 7 to 4 and in the sweep from 16 to 4 (the lock range 3–15 each
time); the CPU-minutes of like runs varied by up to a quarter with the machine's load, so the
run counts are the firmer measure. At ff 400 with no mismatch (`python3 benches/iq.py --corner ff --rate 400 --seed 0 --jobs 1`,
this bench) the rule's answers took 6 trim runs (8, 3, 2, 1, 0, 15; codes 1–15 lock, code 8
picked) where the old sweep made 16; codes 1–14 ran (quadrature 0.32–1.25°, duty 48.58–49.98 %),
and code 15's run was refused, as in run E: the divider not locked to the ring in the window
(ring edges per I cycle 4 and 7). 27.2 CPU-minutes of ngspice to the refusal (3 + 3 ring runs, 6 trim
runs, 15 iq runs).

## Figures

**Trim sweep, tt, 400 MHz, no mismatch.** Run: `signoff sim signoff/foyl.toml iq --corner tt
--samples 0 -j 1` (netlists of 06:45, re-cut divider): band 5, vctrl 0.9936 V, ring at
799.6 MHz; codes 0–2 do not lock (I free at 180, 214, 254 MHz), codes 3–15 lock, the rule picks
code 9. Worst of the runs of each code, at the far ends of the routes:

| code | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| quadrature error, ° | 1.290 | 1.192 | 1.103 | 0.976 | 0.947 | 0.861 | 0.796 | 0.729 | 0.697 | 0.662 | 0.632 | 0.766 | 0.668 |
| lower duty, % | 48.66 | 48.97 | 49.34 | 49.66 | 49.94 | 50.20 | 50.42 | 50.57 | 50.70 | 50.80 | 50.88 | 50.97 | 51.09 |
| higher duty, % | 49.60 | 49.27 | 49.55 | 49.88 | 50.14 | 50.40 | 50.58 | 50.74 | 50.88 | 51.00 | 51.09 | 51.21 | 51.31 |

trim_quad_err_deg = 1.29° (code 3; row ≤ 3°, met), trim_duty_err_pct = 1.34 % (code 3; row
≤ 2 %, met). Codes 3–6 met one relative phase of tap and I only (a third run each); codes 7–15
both. The duty walks by 0.2 % a code, from 1.3 % low at code 3 to 1.3 % high at code 15: the
trim still moves duty (R4), and the lowest locking code carries the largest quadrature error,
at the lock edge. No run needed a reference move (ref_retries = 0). Cost: 64.0 CPU-minutes,
35.9 minutes on two cores (50 ngspice runs).

**Mismatch run, tt, 400 MHz.** Run: `python3 benches/iq.py --mc 4 --parallel 2` (the driver
of `make ilfd MC=1`, seeds 1–4; 30 were not run for lack of time). Every seed picked code 9.

| seed | quadrature error, ° | duty I / Q (tap start 0), % | CPU-min |
|---|---|---|---|
| 1 | 5.73 | 48.64 / 54.33 | 9.4 |
| 2 | 19.74 | 50.33 / 59.73 | 9.7 |
| 3 | 21.00 | 44.23–54.68 (both clocks, both starts) | 9.1 |
| 4 | 7.96 | 52.78–55.73 (both clocks, both starts) | 9.2 |

Worst 21.0° against 3° and duty 44.2–59.7 % against 48–52 %: the quadrature, duty_low and
duty_high rows are missed. σ over the four seeds: 17.2° (signed error) and 6.4 % (duty of one
clock), against the budget's 0.9° and 0.37 %. The duty errors account for the quadrature error:
a threshold offset in a converter moves the rising edge by half the duty change (seed 2: Q duty
+9.7 % moves Q's rising edge by about −17.5°, measured −19.3°), so the converters' offset on the
divider's slow edges dominates. This is read from the figures, not yet checked by a run that
saves the divider's own outputs. Cost: 9.35 CPU-minutes a seed (about 280 for 30) against the
budget's one.

## Round 4: after the converter's re-cut (commit 806b663)

The mismatch failure was traced to the converters (`docs/design/cml2cmos.md`, round 4: on seeds 2,
3 and 11 the divider's own quadrature stayed within 3° while the converters' outputs moved by up to
22°). The converter now slices the differential signal with a complementary lvt pair, and the
divider's differential MIMs are 7.8 µm.

Runs: `python3 benches/iq.py --corner tt --rate 400 --seed N --jobs 1 --work
build/work/iq/fin/seedN`, three seeds at a time, seeds 1–21, 23, 25, 27 and 29 (25 seeds; 22, 24,
26, 28 and 30 were not run for lack of time). Seeds 2, 3 and 11 ran from a scratch copy of the
bench that also saves the divider's and the converters' nodes (`build/work/iq/iq_diag2.py`, the
same deck with more `.save`s; seed 3 in `build/work/iq/f_s3`). Every seed picked code 9 and met
both relative phases of tap and I.

| seed | code | quadrature error, ° | duty, % (both clocks, both starts) | phases_seen | CPU-min |
|---|---|---|---|---|---|
| 1 | 9 | 1.61 | 50.00–50.20 | 2 | 7.8 |
| 2 | 9 | 2.95 | 49.22–50.04 | 2 | 7.3 |
| 3 | 9 | 3.07 | 49.65–50.25 | 2 | 7.3 |
| 4 | 9 | 2.59 | 50.96–51.42 | 2 | 7.8 |
| 5 | 9 | 1.68 | 50.42–50.74 | 2 | 7.7 |
| 6 | 9 | 2.06 | 49.43–49.77 | 2 | 7.0 |
| 7 | 9 | 3.83 | 49.42–50.74 | 2 | 7.4 |
| 8 | 9 | 4.81 | 49.23–51.77 | 2 | 7.0 |
| 9 | 9 | 4.90 | 48.45–51.33 | 2 | 6.9 |
| 10 | 9 | 4.37 | 49.91–50.14 | 2 | 7.0 |
| 11 | 9 | 2.02 | 49.63–50.46 | 2 | 7.5 |
| 12 | 9 | 2.75 | 49.15–50.90 | 2 | 6.8 |
| 13 | 9 | 4.10 | 48.29–49.24 | 2 | 6.9 |
| 14 | 9 | 1.15 | 50.25–51.17 | 2 | 6.5 |
| 15 | 9 | 2.63 | 50.71–52.19 | 2 | 6.7 |
| 16 | 9 | 1.05 | 49.19–50.49 | 2 | 7.1 |
| 17 | 9 | 2.67 | 49.54–50.51 | 2 | 6.8 |
| 18 | 9 | 4.07 | 49.31–51.52 | 2 | 7.5 |
| 19 | 9 | 6.13 | 50.46–51.61 | 2 | 6.9 |
| 20 | 9 | 2.99 | 50.50–51.39 | 2 | 7.0 |
| 21 | 9 | 1.20 | 50.45–50.71 | 2 | 7.1 |
| 23 | 9 | 2.23 | 49.65–49.93 | 2 | 7.8 |
| 25 | 9 | 2.01 | 49.97–51.26 | 2 | 8.0 |
| 27 | 9 | 2.09 | 49.24–49.72 | 2 | 7.3 |
| 29 | 9 | 3.40 | 49.54–50.58 | 2 | 7.2 |

Worst over the 25 seeds: quadrature 6.13° (seed 19; 9 seeds over 3°: 3, 7, 8, 9, 10, 13, 18, 19,
29), duty 48.29 % (seed 13) to 52.19 % (seed 15). Against the rows: quadrature (≤ 3°) missed,
duty_low (≥ 48 %) met on these 25, duty_high (≤ 52 %) missed at seed 15 alone. Before the re-cut
the same bench gave 1.1–33.5° and 42.6–61.5 % (run E). σ over the seeds (each tap start, the
larger): 2.53° of the signed quadrature error (mean 0.12°) and 0.86 % of one clock's duty, against
the budget's 0.9° and 0.37 %. Cost 7.2 CPU-minutes a seed.

Split on three seeds (mean signed quadrature error of the window / duty I / Q), tap start 0 and 1:

| seed | divider ip − in, qp − qn | converters' outputs | far ends of the routes |
|---|---|---|---|
| 2 | 0.10° / 48.13 / 48.37 %; −1.63° / 48.13 / 48.58 % | 1.91° / 49.92 / 49.31 %; 0.16° / 49.97 / 49.52 % | 2.90° / 49.97 / 49.22 %; 1.17° / 50.04 / 49.45 % |
| 3 | 0.98° / 49.19 / 48.93 %; −0.77° / 49.17 / 49.15 % | 2.28° / 50.47 / 49.94 %; 0.43° / 50.50 / 50.18 % | 3.05° / 50.23 / 49.65 %; 1.18° / 50.25 / 49.89 % |
| 11 | 1.47° / 49.10 / 48.58 %; −0.30° / 49.08 / 48.80 % | 2.71° / 50.19 / 49.84 %; 1.06° / 50.25 / 50.08 % | 2.01° / 50.38 / 49.63 %; 0.41° / 50.46 / 49.88 % |

The converters now add 1.2–1.8° to the divider's quadrature on these seeds, and the tap's start
moves it by 1.7–1.8° in the divider itself, which carries through to the outputs. The remaining
spread is not split: σ 2.5° over the seeds against 1.36° between I and Q from the converters alone
(`docs/design/cml2cmos.md`), so the divider (under its own mismatch and the converters' unequal
input load) and the tap's start carry the larger part. Not run: the no-mismatch trim sweep
(`signoff sim signoff/foyl.toml iq --corner tt --samples 0 -j 1`) with the new converter, for lack
of time, so the trim rows' figures above are of round 3.

**The other five seeds and the trim sweeps, after merging the converter's re-cut with the
bench's cut trim runs.** Runs on commit 1ad744a's sources (the converter and MIMs of 806b663, the
iq bench of this section's Cost): seeds 22, 24, 26, 28 and 30 by `python3 benches/iq.py --corner
tt --rate 400 --seed N --jobs 1` (the script's seed N draws the same mismatch as signoff's sample N:
their ring runs' edge times agree to seven digits on seed 2), and the sweeps by `signoff sim
signoff/foyl.toml iq --corner C --at rate=400 --samples 0 -j 1`.

| seed | code | quadrature error, ° | duty, % (both clocks, both starts) | phases_seen | CPU-min |
|---|---|---|---|---|---|
| 22 | 9 | 3.95 | 48.76–50.91 | 2 | 5.1 |
| 24 | 9 | 1.78 | 49.63–50.21 | 2 | 5.2 |
| 26 | 9 | 0.99 | 49.79–50.67 | 2 | 4.9 |
| 28 | 9 | 3.28 | 48.59–49.82 | 2 | 5.1 |
| 30 | 9 | 1.03 | 50.65–50.91 | 2 | 5.1 |

Over all 30 seeds: quadrature 0.99–6.13° (over 3° on seeds 3, 7, 8, 9, 10, 13, 18, 19, 22, 28,
29), duty 48.29–52.19 %: quadrature and duty_high missed, duty_low met.

| sweep, no mismatch, 400 MHz | tt | ss | ff |
|---|---|---|---|
| codes that lock / picked | 3–15 / 9 | 8–15 / 11 | 1–14 / 7 |
| trim_quad_err_deg (worst code) | 1.63 (4) | 4.92 (15) | 2.34 (1) |
| trim_duty_err_pct (worst code) | 2.52 (15) | 3.11 (15) | 1.97 (5) |
| CPU-min | 17.5 | 12.6 | 22.5 |

The ff sweep now runs through: code 15 no longer passes the lock test (in run E it passed it, and its whole-circuit run was refused as unlocked). The trim rows are missed at tt
(duty) and ss (both), at the top codes: the duty and the phase walk with the code, and the top
codes carry the most tail current and the largest 2f common mode on the divider's outputs, to
which the round-4 converter is sensitive (about ±1.4 % for 55 mV, `docs/design/cml2cmos.md`). With
the single-ended converters the same sweeps gave 1.23 / 1.29° and 1.34 / 1.55 % at tt / ss.

## One start, the falling edge, the split, the cost (before run H)

Runs from bb72d23's blocks (the round-4 converter and the first-cut divider and
tap: the round-5 re-cut blocks were not in this tree), tt, 400 MHz, one job each. "Before"
is the bench of bb72d23, copied aside and run as it was; "one start" is the bench at 8e05955
(one start, the old draw order, the trim tests on the ring); "after" is the bench from
1e26427 on (the draw order, the divider-alone trim tests).

**Seeds 2, 3 and 11.** `python3 benches/iq.py --corner tt --rate 400 --seeds 2,3,11 --parallel 1`
(the driver that `make ilfd MC=1` calls, seeds named).

| run | seed | code | quadrature, ° | falling edges, ° | duty, % | CPU-min (ring / trim / iq / checks) |
|---|---|---|---|---|---|---|
| before (two starts) | 2 | 9 | 2.95 (start 0), 1.19 (start 1) | — | 49.22–50.04 | 6.39 (11 runs) |
| one start | 2 | 9 | 2.98 | 0.21 | 49.22–49.99 | 4.51 (0.60 / 2.62 / 1.28 / —) |
| one start | 3 | 9 | 3.06 | 1.03 | 49.66–50.23 | 4.39 (0.49 / 2.42 / 1.48 / —) |
| after | 11 | 9 | 3.49 | 3.06 | 49.83–51.64 | 3.69 (0.68 / 1.65 / 1.26 / 0.10) |

With the old draw order the one start reads what the old bench's start 0 read (seed 2 2.98
against 2.95°, seed 3 3.06 against 3.07°, round 4's table), the small step from the tap's
clock input now starting settled. The new order gives each seed another sample (seed 11 read
2.02° in round 4 and 3.49° now): the seeds stay fixed, the sample of each is new. Seed 11 shows
why the falling edge needs its row: its I is high 51.64 % and its Q 49.83 %, which moves the
falling-edge error to −3.04° while the rising edge reads +3.48°.

**The no-mismatch sweep, every code.** `python3 benches/iq.py --corner tt --rate 400 --seed 0
--jobs 1` (after, fde255d; `build/work/iq/runs/sweep_tt`): band 5, vctrl
0.9937 V; the ring's test on all 16 codes, none inferred: codes 0–2 fail, 3–15 lock, no gap;
the rule picks 9. Each locking code on the whole circuit, tap start 0:

| code | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| quadrature, rising, ° | 0.59 | 0.40 | 0.09 | 1.17 | 0.79 | 0.56 | 0.27 | 0.10 | 0.55 | 1.01 | 1.15 | 0.70 | 0.29 |
| quadrature, falling, ° | 0.62 | 0.66 | 0.22 | 1.46 | 2.01 | 2.43 | 2.64 | 2.75 | 2.85 | 3.12 | 3.45 | 3.80 | 4.13 |
| duty, lower–higher, % | 48.59–48.92 | 49.03–49.32 | 49.40–49.47 | 49.38–49.46 | 49.50–49.85 | 49.64–50.16 | 49.79–50.45 | 49.98–50.76 | 50.20–51.13 | 50.46–51.60 | 50.80–52.06 | 51.14–52.37 | 51.44–52.52 |

trim_quad_err_deg 1.17° (code 6; row ≤ 3°, met), trim_duty_err_pct 2.52 % (code 15; row ≤ 2 %,
missed, as at 1ad744a), and the falling edge walks with the code to 4.13° at code 15 (printed as
`trim_quad_fall_err_deg`; no row holds it): the duty of I and Q walk apart with the code (0.3 % at
code 9, 1.1 % at code 15), the converter's common-mode sensitivity (R30), 3.6° a % on the
falling edge. The rising-edge figures do not follow the code smoothly (0.09° at code 5, 1.17° at
code 6): each code's run meets the tap in its one start, and today's tap moves the divider's
quadrature by up to 1.9° with its start (above), so these wait for R28's tap. Cost 28.19
CPU-minutes (34 runs: ring 0.50, 16 trim tests 10.38, 13 iq runs 17.30) against 17.5 before
(1ad744a, `signoff sim signoff/foyl.toml iq --corner tt --at rate=400 --samples 0 -j 1`, the same
blocks and bench as bb72d23: 4 trim runs inferred the rest); the 12 more trim runs are the price
of testing every code.

**Seeds 2 and 3 again, after.** `python3 benches/iq.py --corner tt --rate 400 --seeds 2,3
--parallel 1` (e43a0e8, the bench of this section): seed 2 3.35° (falling
0.89°), duty 49.52–50.21 %, code 9, 3.8 CPU-minutes; seed 3 3.21° (falling 2.68°), 49.03–49.17 %,
code 9, 3.6 CPU-minutes. With seed 11's 3.49° all three seeds read over 3° in the new order,
signed +3.19 to +3.48°.

**The split (R26).** `python3 benches/iq.py --corner tt --rate 400 --split
divider,converters --seeds 2,3,11 --parallel 1` and `--split buffers,rest` (at
fde255d–e43a0e8), and `--split none --seeds 2`. Each run is the seed's whole procedure (ring
point, trim rule, one iq run) with mismatch on one contributor alone, the seed's draws still
taken for all. Its draws check passed on every run: of the 935 devices of the whole iq deck,
66 of the divider, 34 of the converters, 418 of the obufs (the routes are ideal) and 417 of the
rest (bias, the pump's bias load, reg, ring, tap, psdiv) carried the whole mismatch run's
values, the others the nominal ones. With no contributor under test (`none`) seed 2 read
exactly the no-mismatch sweep's code 9: 0.270612° rising, 2.64456° falling, duty 49.788–
50.4526 %. Signed mean error of the window (rising edges), falling-edge worst, duty:

| contributor | seed 2 | seed 3 | seed 11 | σ rising over 3 seeds / budget, ° |
|---|---|---|---|---|
| none (nominal) | +0.24°, 2.64°, 49.79–50.45 % | | | |
| divider | +2.36°, 0.42°, 49.85–50.40 % | +1.97°, 1.52°, 49.63–49.76 % | +2.26°, 0.07°, 50.14–50.76 % | 0.21 / 0.58 |
| converters | +0.24°, 3.07°, 49.38–50.16 % | +0.69°, 3.19°, 49.34–50.03 % | +1.49°, 1.94°, 50.27–50.40 % | 0.63 / 0.35 |
| buffers and routes | +1.26°, 3.25°, 49.93–50.48 % | +1.04°, 3.26°, 49.65–50.27 % | −0.45°, 0.53°, 50.10–50.36 % | 0.93 / 0.30 |
| rest | +0.14°, 2.16°, 49.79–50.35 % | +0.31°, 2.62°, 49.81–50.45 % | +0.62°, 2.57°, 49.75–50.29 % | 0.24 / 0.20 |
| all (the seed) | +3.32°, 0.89°, 49.52–50.21 % | +3.19°, 2.68°, 49.03–49.17 % | +3.48°, 3.06°, 49.83–51.64 % | 0.15 |

Three seeds are too few for σ (its own spread is about ±50 % at n = 3); the split is shown to
work, not to measure the budget, which the run on 10 seeds below does (`--split
divider,converters,buffers,rest --mc 10 --parallel 8`). What the three say: the divider moves
every seed by about +2.2° over the nominal +0.24°, which is not a spread but an offset of the
same sign on all three, and the whole run adds up from the parts: over the nominal +0.24°, seed
2's divider +2.13°, converters 0.00°, buffers +1.03°, rest −0.10° sum to +3.30° against +3.32°
for the seed, seed 3's to +3.29° against +3.19°, seed 11's to +3.21° against +3.48°. The four
σ added as independent give 1.17° (the runs print `split_rss_quad_sigma_deg` over the
contributors of one invocation: 0.96° for buffers and rest, 0.66° for divider and converters). The cause is in the draws: the Q stage's input pair (M1Q − M2Q)
came out +6.2 to +10.4 mV in delvto on seeds 2, 3, 5 and 11 in this order, and +1.0 to +12.6 mV
in the old order (scratch `build/work/iq/dev/corr_*`, the draws check's printout), positive on
all eight where σ ΔVT is about 4.6 mV. Either the kit's draws at that place in the netlist are
not independent of the seed, or eight of eight is chance (1 in 256); not traced, and listed.
The converters and the buffers carry the falling edge: their mismatch splits I's and Q's duty
and leaves the falling-edge error near 3.2° on seeds 2 and 3 where the rising edge stays within
1.3°.

**Cost after (R31, R36).** A seed: 3.6–3.8 CPU-minutes (seeds 2, 3, 11: ring 0.68, four trim
tests on the divider alone 1.65, one iq run 1.26, the draw checks 0.10 on seed 11), against
6.39 before (two starts, the trim tests on the ring) and 4.4–4.5 with one start and the ring's
trim tests; a divider-alone trim test takes 0.30–0.41 CPU-minutes against 0.61–0.66 on the ring.
The tt sweep: 28.19 against 17.5 before, every code now tested. For CI's iq bench that is about
30 × 3.7 = 111 for the seeds and, taking ss (8 locking codes at 1ad744a) and ff (14) in
proportion, about 80 for the three sweeps: about 190 CPU-minutes against the budget's 125, over
by the sweeps' every-code tests (about 8 CPU-minutes a sweep) and the iq runs themselves
(13 × 1.3 at tt). With the seeds eight at a time (one ngspice a seed, `signoff run -j 8`) the
seeds take four rounds of about 4 minutes; the longest single job is the tt sweep (28 minutes
on one core). The split costs a seed-run per contributor (3.2–4.7 CPU-minutes here). Not run on
these commits: the 30 seeds, the ss and ff sweeps, and any run under signoff.

## The 30 seeds on the merged re-cut (round-5 divider and converter, round-4 tap)

Runs on the merged tree from 6ec9854 on (the divider, converter and tap re-cuts with this
bench), tt 400 MHz.

**Two starts of the converters' duty loops.** Seed 2 first read 26.7° and 37.5 % of duty on I
(`python3 benches/iq.py --seed 2` at 64a7158): the kick on I at the operating point left the I
converter's duty loop saturated (docs/failures.md, iq item 11). With both loops' averages
started equal at mid-rail, seed 2 read 0.78° and seed 11 0.87° (6ec9854–927c00c, one job each),
4 trim runs a seed with the new edge guess (10 with the old one).

**The 30 seeds, before CI.** `signoff sim signoff/foyl.toml iq -j 8 --out /tmp/pre/iq_all` on
927c00c (the samples of the quadrature rows; the trim sweeps were stopped): 28 seeds ran; seed
26's band search and seed 28's trim test at code 8 stopped on the operating point (iq items 12
and 13), mended in `spice.Sim.run` and run again by `python3 benches/iq.py --seed N`. Over the
28: quadrature 0.22–2.45° (worst seed 6), signed mean +0.67°, σ 0.95° (the budget: σ 0.8°,
systematic ≤ 0.5°); falling edges ≤ 2.40°; duty 48.81–49.99 %; codes 4 and 5; 5.3 CPU-minutes a
seed (ring 0.9, trim 2.3–2.9, iq 1.3). The rows' figures are those of the final CI run (README).

## After CI run H: trim tests that stop where they have failed

CI run H (92579e6) counted 235.0 CPU-minutes for this bench (the sum of its 33 folders'
`cpu_seconds.txt`): 30 seeds 143.3 (4.5–5.3 CPU-minutes each, 4.78 on average: ring point 0.85,
four or five divider-alone trim tests 2.39, one iq run 1.46, draw checks 0.08) and three sweeps
91.6 (tt 27.55, ss 27.47, ff 36.62: ring point 0.64–0.84, 16 ring trim tests 14.1–15.8, the
iq runs at every locking code 11.5 / 12.7 / 20.0 for 7 / 8 / 9 codes). CPU times there were
taken with eight benches side by side on eight cores.

**The divider alone against the ring's test, no mismatch (R31, R36; pending iq-trim-alone).**
`divider_alone_locked` on every code at the sweep's own ring point (scratch driver around the
bench's functions, `build/scratch/`, one ngspice at a time, from 76141a8; tt and ss
with the whole-window test, ff with the stopping test of 07ea286), against
the ring's tests of run H:

| corner | ring point | divider alone locks | ring's test locks (run H) | same? |
|---|---|---|---|---|
| tt 400 | band 5, vctrl 0.97769 V (run H's) | 2–8 | 2–8 | yes |
| ss 400 | band 7, vctrl 1.00392 V (run H's) | 5–13 | 5–12 (code 13: 401.97 MHz, drift 0.49 turns) | no: code 13 added |
| ff 400 | band 2, vctrl 1.05698 V (run H's) | 1–9 (run with the stopping test: codes 0 and 10–15 stopped at 120 ns) | 1–9 | yes |

At ss the divider alone adds code 13, which on the ring beats at 2 MHz and fails; the sweep
would then run code 13 on the whole circuit (where the ring drives it as in the ring's test) and
pick code 9 for 8. So the sweeps keep the ring's test (docs/failures.md, iq item 14), and the
cost is cut inside each test instead.

**The cut: a trim test stops where it has failed.** (Described above, after the divider-alone
test.) What it keeps: a code's answer is the lock test's own on the whole window wherever the
code locks or fails slowly, and the lock test's own on the part that ran where it stopped,
which the rest could only have failed further. Runs, tt 400 no mismatch, the divider alone on
every code, the bench before (76141a8) and after, one after the other on the same machine:

| code | 0 | 1 | 2–8 | 9 | 10–15 |
|---|---|---|---|---|---|
| before: answer, CPU s | fail, 43.7 | fail, 43.2 | lock, 42.8–55.0 | fail, 45.6 | fail, 37.1–46.4 |
| after: answer, CPU s | fail at 110 ns, 19.0 | fail at 110 ns, 15.4 | lock, 36.3–46.4 | fail at 110 ns, 14.3 | fail at 110 ns, 14.3–20.2 |

(That run had its first look at 110 ns; it is at 120 ns now, since ss code 1 at 247 MHz had
under three I edges by 110 ns and was run whole.) The locking codes' lock-test figures are the
same in every digit (I 399.98578–399.95443 MHz, drift 0.00281–0.00900 turns): stopping at a
look and resuming left those runs' edges as they were. The 16 tests took 7.40 CPU-minutes
against 11.83.

The ring's test, every code, at the sweep's own point (`ring_locked`, same driver):

| corner | locks | failing codes stopped at | lock-test figures of the locking codes against run H | 16 tests, CPU-min (run H) |
|---|---|---|---|---|
| tt 400 | 2–8, as run H | 110 ns (first look then at 110 ns), all nine | I 400.66070–400.16858 MHz against 400.66022–400.16870, drift 0.00200–0.00956 against 0.00200–0.00955 turns | 11.87 (15.18) |
| ss 400 | 5–12, as run H | 120 ns (codes 0–4, 14, 15), 130 ns (code 13: 0.49 turns on the part, 0.49 on run H's whole window) | I 400.27055–399.62167 MHz against 400.2704–399.6213, drift 0.00351–0.01272 against 0.00354–0.01273 turns | 11.31 (14.14) |
| ff 400 | 1–9, as run H | 120 ns (codes 0, 10–15) | I 400.50124–400.13347 MHz against 400.5007–400.1329, drift 0.00124–0.00226 against 0.00124–0.00226 turns | 12.82 (15.80) |

The small differences from run H in the locking codes' figures (under 0.5 kHz of I, 1e-5 turns)
are the run's header and cell listing: signoff's header carries `method=trap` on its `.option`
line and lists the cells in its own form; they are far inside the lock test's resolution (one
count in 80, a quarter turn). The band, vctrl, codes and so every iq run's deck are those of
run H, so the sweeps' iq runs and their figures (trim_phase, trim_duty, quadrature_fall and the
picked code's) are run H's; those runs were not repeated here.

**A seed, end to end.** `python3 benches/iq.py --corner tt --rate 400 --seed 2 --jobs 1` (at
07ea286, first look at 120 ns): every printed figure as run H's seed 2 in every digit
(quadrature 0.781293°, falling edges 1.01481°, duty 49.3737–49.4456 %, signed means +0.583388°
and +0.845404°, band 5, vctrl 0.977658 V, code 5 after 7 tests of the rule in 4 runs). Codes 8
and 2 locked, run whole; codes 1 and 9 stopped at 120 ns (drift 1.29 and 0.48 turns on the
part). CPU 5.11 minutes against run H's 4.78 (ring 1.07 / trim 1.84 / iq 2.10 / checks 0.09
against 0.90 / 2.29 / 1.52 / 0.07): the machine was busier than CI's eight benches (like runs
took 19 % more on the ring and 38 % more on the iq run), and the trim tests alone took 20 % less
CPU even so.

**Cost, after.** From run H's own counts, with each stopped test taking the share of a whole one that the
runs above measured on the same machine (the divider alone 0.395, the ring's test 0.42 / 0.47 /
0.40 at tt / ss / ff) and every other run as in run H (scratch `build/scratch/cost.py`):

| part | run H, CPU-min | after (estimate from run H's counts) |
|---|---|---|
| 30 seeds | 143.3 (4.78 a seed) | 122.2 (4.07 a seed) |
| sweep tt | 27.55 | 22.59 |
| sweep ss | 27.48 | 23.71 |
| sweep ff | 36.62 | 32.44 |
| the bench | 235.0 | 200.9 |

Against the goal (150 in all, a seed at or under 3.5, a sweep at or under 15) this is short:
the bench about 201, a seed about 4.1, the sweeps 22.6–32.4. What stays in a seed is the ring
point (0.85), the two locking trim tests run whole (about 1.2) and the iq run (1.46); in a
sweep the iq runs (11.5 / 12.7 / 20.0) and the locking codes' ring tests (7–9 whole runs,
about 0.95 CPU-minutes each in CI). Not yet measured: a CI run of this bench, and any run under
signoff.

**Not cut, and why.** The iq runs keep their 20 ps step, their 120 ns settling and their 25 ns
window (R19; above): they are 11.5–20.0 CPU-minutes of a sweep and 1.3–1.7 of a seed, and no
sweep comes under 15 CPU-minutes while it runs every locking code on the whole circuit (ff's 9
iq runs alone take 20.0). A lock is decided only on the whole window: the lock test's count and
drift over 200 ns after 100 ns of settling are its resolution (trim-resolution) and the lowest
code's pull-in (trim-settle). A seed's ring point (band search and lock vctrl, six 40 ns runs,
0.85 CPU-minutes) is the seed's own: its mismatch moved the band to 4 on 3 of the 30 seeds of
run H and the lock vctrl over 0.974–0.984 V in band 5 (a ring spread of about ±1.2 % against
lock_vctrl's 0.2 %), so neither can be carried from the sweep; a shorter ring run would count
fewer than its 12 cycles and lose that 0.2 % (benches/measure.py, not this bench).

**The split on 10 seeds of the re-cut (R26).** `python3 benches/iq.py --corner
tt --rate 400 --split divider,converters,buffers,rest --mc 10 --parallel 4` on a clean clone of
76141a8 (the merged re-cut, the blocks of CI run H), outside signoff, 14:28–15:58 UTC on
2026-12-23. Each run is the seed's whole procedure (ring point, divider-alone trim tests, one iq
run at tap start 0) with mismatch on one contributor alone, the seed's draws taken for all; the
draws check passed on all 40 runs (72 devices of the divider, 128 of the converters, 418 of the
buffers, 458 of the rest carried the whole mismatch run's values, the others nominal). Seeds 1–10,
rising edges, σ over the 10 seeds' signed mean errors:

| contributor | σ rising, ° | budget, ° | σ falling, ° | mean, ° | worst of 10, ° | duty σ, % | CPU-min a seed |
|---|---|---|---|---|---|---|---|
| divider | 0.35 | 0.58 (pairs 0.5, tails 0.3) | 0.36 | +0.69 | 1.41 | 0.009 | 6.6 |
| converters | 0.67 | 0.35 | 0.61 | +0.73 | 1.91 | 0.089 | 7.2 |
| buffers and routes | 0.93 | 0.30 | 0.71 | +0.53 | 2.58 | 0.180 | 7.8 |
| rest (bias, reg, ring, tap, psdiv) | 0.59 | 0.20 (ring injection) | 0.59 | +0.63 | 1.56 | 0.013 | 7.1 |
| the four added as independent | 1.34 | 0.77 | | | | | |

The whole run's σ over 30 seeds was 0.98° (mean +0.59°, CI run H); the four added as
independent give 1.34°, so with 10 seeds (σ's own spread about ±23 %) the parts do not add up
to the whole as well as the 3-seed split did; the means sit at the no-mismatch offset (+0.5 to
+0.7°) for every contributor. What the split says: the divider, re-cut by the budget, is within
its share (0.35° against 0.58°); the converters are about twice theirs, and the buffers and
routes about three times theirs and carry most of the duty spread; "rest" is about three times
the ring injection's share. The quadrature row is met on the 30 seeds (2.45°), so nothing is
re-cut for it; the three shares over budget stand on the pending list as
`iq-split-budget`. The CPU-minutes a seed are with 4 seeds at once beside other work (run H's
seeds took 3.7–4.8 in CI).

## Cost (R37)

The plan's share for this bench is 130 CPU-minutes: each of the 30 seeds (tt 400) at most 3 and
each of the three no-mismatch sweeps at most 13. CI run K counted a seed at 6.0–7.65 and the three
sweeps at 121.6 together. The runs below were made outside signoff (the schematic
divider; signoff simulates the extracted one), one ngspice thread a run, with other
runs on the 8 cores (load 2–9). So like runs took up to about 15 % more CPU when the machine was
busier, and only runs made side by side are compared for cost.

**Where the time goes (before: the bench of b64aa4a).** `python3 benches/iq.py --corner tt --rate
400 --seed N --jobs 1 --work DIR` for seeds 1 and 2 (15:13–15:19 UTC, load 2–4; each run's
cpu_min by kind), and `--seed 0 --jobs 2` for the sweep (15:23–15:38, load 6–9; time(1)):

| run | ring point | draws check | trim tests | iq runs | all |
|---|---|---|---|---|---|
| seed 1 | 6 runs × 8.9 s = 0.89 min | 4 × 1.5 s = 0.10 | 8 (3 whole, 5 stopped at 120 ns) = 3.09 | 1 × 82.1 s = 1.37 | 19 runs, 5.45 CPU-min (time(1) 5.46) |
| seed 2 | 6 × 8.9 s = 0.89 | 4 × 1.3 s = 0.09 | 8 (3 whole, 5 stopped) = 3.00 | 1 × 87.1 s = 1.45 | 19, 5.43 (5.44) |
| sweep, tt 400 | 6 | – | 16 on the ring (7 whole, 9 stopped) | 7 | 29 runs, 23.54 CPU-min, 14.6 min wall |

The runs' own CPU times, read by the new bench in its one process (`cpu_runs.txt`, load about 8):
a ring run 7.7–11.1 s, a divider-alone trim test run whole 38.0–40.1 s and one stopped at
120 ns 14.8–15.7 s, a seed's iq run 87–89 s; in the sweep a ring trim test whole 56.9–65.1 s and
stopped 21.6–28.6 s, an iq run 82–111 s. So a seed's trim tests are about 2.0 minutes whole and
1.3 stopped, and the sweep's seven iq runs 11 minutes. The seeds here ran 8 trim tests for the
rule's 7 questions since the schematic divider locks codes 2–8 and `EDGE_GUESS` is the drawn
divider's 4–12 (5 runs where it holds, as under signoff).

Where a deck's time goes, read with ngspice's `rusage all` on seed 1's band-5 ring deck: 9.9 s,
of which netlist loading 0.27, subcircuit and parameter expansion 0.65, parsing 0.23 (the models
and the seed's mismatch, about 1.2 s) and the transient 7.9 (matrix load 5.5: the BSIM4 devices,
2008 time points at the 20 ps step, four Newton iterations a point). A parse-only run of that deck
took 0.95 s and its operating point 0.5 s more.

**The cut: one ngspice process a seed.** Every run goes through `ngsession.Session`, one
`ngspice -p` a thread, with the deck runs' init file and folder. A run whose circuit is the one
run before it but for the value of plain voltage sources (the band's bits, vctrl, the trim
code's bits) is run on it after `alter`s; any other circuit is sourced in its place. A seed so
sources six circuits (band search, lock vctrl, the two draw-check decks, the trim test, the iq
run) for its 21 runs, a sweep thread three. A run that prints an error in the session (or whose
process ended) is made again as its own deck by `spice.Sim.run`, operating-point retry and all,
as every run was before (`session_fallbacks` prints their number: 0 in every run here). Not
`alterparam` and `reset`: `reset` rebuilt the circuit from its deck and dropped an `alter` (a
band-4 run after `alter vb0` and `reset` read band 5's 851.04 MHz), and `alter` alone needs no
rebuild.

**The seed's one sample.** A session keeps the seed's draws: in seed 1's band search the band-5
deck, band 4 after `alter vb0 dc = 0`, the same after `reset`, and the deck sourced again all
read delvto −0.06335545226 V on xring.xmbn1, the deck run alone's, and 851.04 / 742.815 MHz as
the decks run alone. On each seed the bench now shows it twice: `alone_check` (as before; its two
decks are now sourced in one process) and `trims_kept`, which after the trim tests reads every
device's parameter of the trim test's circuit in that same process, altered back to code 8 and
not sourced again, against the divider-alone deck's: 371 devices as drawn on seeds 1 and 2
(`trim_draws_kept`). Known answers (`tests/test_ngsession.py`): a session runs a deck at two
source values, one stopped at a look and the next run after it, each waveform equal to a fresh
process's value for value; a toy deck on the kit's mismatch (seed 7) keeps every draw across an
operating point with a source altered and across another circuit sourced in between, equal to a
fresh process's; an error, an unknown command and a dead process each void a session's run; the
bench makes such a run again as its own deck and raises where that fails too; two sessions in
one folder each run their own circuit.

**Figures, before and after (tt 400).** The decks are the same, so the figures agree to the
digit: seed 1 quadrature 1.98539°, falling edges 0.469085°, duty 48.944–49.3592 %, code 5 (7 tests,
8 runs); seed 2 0.761965°, 0.924471°, 49.3658–49.4439 %, code 5; every other printed figure and
line of the log the same; the trim runs' and iq run's waveforms (`trim8.dat`, `trim1.dat`,
`iq_c5.dat` of seed 1) byte for byte. The sweep: codes 2–8 lock (every one of the 16 answers and
its I frequency as before), code 5 picked, trim_quad_err_deg 0.827232° (code 5),
trim_duty_err_pct 0.727069 % (code 7), trim_quad_fall_err_deg 0.87371°, each code's figures as
before, `iq_c2`, `iq_c5`, `iq_c8` byte for byte.

**Cost, before and after.** Same commands; "after" is this bench (commits 0bce5fc and
2aedfa8). The pair ran side by side, one core each, 16:13–16:19 UTC:

| run | when, load | before: runs, CPU-min (ring / check / trim / iq) | after: runs in processes, CPU-min |
|---|---|---|---|
| seed 1 | before 15:13, load 2–4; after 15:39, load 8 | 19 in 19, 5.45 (0.89 / 0.10 / 3.09 / 1.37) | 21 in 1 (6 circuits), 5.77 (0.97 / 0.05 / 3.25 / 1.49) |
| seed 2 | as seed 1 | 19 in 19, 5.43 (0.89 / 0.09 / 3.00 / 1.45) | 21 in 1, 5.72 (0.98 / 0.05 / 3.23 / 1.45) |
| seed 1, side by side | 16:13, load 4–8 | 19 in 19, 5.94 (0.91 / 0.08 / 3.38 / 1.58); time(1) 352.5 user + 4.5 sys s | 21 in 1, 6.17 (0.85 / 0.04 / 3.45 / 1.82); 368.8 + 1.7 s |
| sweep tt 400, 2 jobs | before 15:23, load 6–9; after 16:00, load 8 | 29 in 29, 23.54, 14.6 min wall | 29 in 3 (6 circuits), 22.67, 12.7 min wall |

What the session saves is the process start and the parse of each run after a circuit's first:
the parse-only draws check fell from 0.075–0.098 to 0.040–0.050 CPU-minutes (two of its four
decks sourced), the system time of a seed from 4.4–5.4 to 1.7–2.2 s, and from the deck times
above about 1 s a ring run and 0.5 s a divider-alone trim test: some 0.2 CPU-minutes a seed (4 %)
and 0.5 a sweep. That is inside the spread of like runs on this machine: the same iq deck (seed
1, code 5) took 82–89 s in the morning's runs and 109–111 s at 16:21, where run alone and in a
session side by side it took 110.9 and 108.3 s of user CPU with the same waveform to the byte
(scratch decks outside the tree). So the side-by-side seed reads 4 % more after, not less: the iq run's
109 s against 95 s there came at another moment of the machine's other load. The cut is real
but small, and no run here measures it better than its count of parsed decks.

The other corners, once each after the cut (`--corner ss` / `ff --rate 400 --seed 0 --jobs 2`,
in the background one after the other from 16:24 UTC, load about 8): ss 400 sourced 6 circuits
for 30 runs (5 ring runs; 16 ring trim tests, the nine locking codes 4–12 whole at 47.9–64.4 s,
the seven others stopped at 19.0–26.7 s; 9 iq runs at 81.5–93.6 s), 24.62 CPU-minutes, 13.5
minutes wall, no run made again; codes 4–12 lock, code 8 picked, trim_quad_err_deg 0.961283°
(code 9), trim_duty_err_pct 0.952552 %, trim_quad_fall_err_deg 0.939612°. ff 400 sourced 6 circuits for 31 runs (6 ring runs; 16 ring trim tests, codes 1–9 whole at
51.9–60.4 s, the seven others stopped at 22.9–24.3 s; 9 iq runs at 96.3–121.7 s), 28.63
CPU-minutes, 15.5 minutes wall, no run made again; codes 1–9 lock, code 5 picked,
trim_quad_err_deg 0.652262°, trim_duty_err_pct 1.29565 %, trim_quad_fall_err_deg 0.65302°. The
three sweeps so 75.9 CPU-minutes outside signoff against the plan's 39.

**Not cut, and why.** Every window stays: the trim test's 100 ns settling and 200 ns window are
the rule's (trim-settle, trim-resolution); a failing code already stops at 120 ns, where the
slowest divider has its three I edges (a look at 110 ns made ss code 1 run whole, above); the iq
run's 120 ns settling and 25 ns window are R19's (above: the worst-cycle error still falls by
0.03° from 91 to 116 ns); a ring run's twelve counted cycles after 22 ns end at 37.5 ns of its
40 at 800 MHz, 6 % of a ring run, 0.05 CPU-minutes a seed, not worth a look that would have to be
shown on a saved waveform. The step stays 20 ps (50 steps of the 1 GHz cycle the ring runs make
in the high bands), but for the divider-alone trim test, whose drive is an ideal pair at exactly
twice the target: since CI run AD its step is 50 of that cycle (`alone_step`, 25 ps at 400 MHz,
the ilfd bench's lock-test step). On seed 1's decks of run AD under `ngspice -b` side by side,
codes 3, 4, 12 and 13 ran 12-14 % less CPU at 25 ps (67.1-68.4 s against 77.7-78.7 s whole) and
the drift looks (`bpx`, `bpn`, `bmx`, `bmn`) agreed to 1e-4 rad; seeds 17 and 18 picked codes 8 and
7 and read every figure as in run AD. `EDGE_GUESS` stays the drawn divider's (4–12), which
signoff simulates.

**Against the plan's share.** A seed at most 3 CPU-minutes: 5.4–6.2 here, of which the trim
tests 3.0–3.5 (three whole runs of about 40 s and five stopped of about 15 s with the schematic's
2–8; about 2.4 with the drawn divider's five runs), the iq run 1.4–1.8 and the ring point 0.85–
0.98; no figure-keeping cut found here reaches 3. A sweep at most 13: tt 22.7, ss 24.6, ff 28.6 (sixteen ring
trim tests, seven to nine whole at 48–65 s; seven to nine iq runs at 82–122 s). Unmet (pending
`iq-cost`).

**The sweeps under signoff: four codes at a time at nice 5, kept.** Each code's run is the same
deck however many run at once, so the figures do not depend on it; each thread now holds one
ngspice process, so four threads are four processes, as before. The sweeps are the bench's
longest runs (tt 22.7 CPU-minutes here, ff 30.9 alone under signoff after run K), so one at a
time they would run 20–30 minutes each on a core; at nice 5 the three extra threads take the
cores only where the un-niced runs leave them, which with every run started at once is the tail
of the run, where run K's sweeps ended last. What that costs in CPU-minutes when the cores are
oversubscribed (run K's block benches took about twice their CPU at -j 16) is the CI schedule's
to measure; no run here measured it.

## After run R: seed 28's start, seeds 17 and 18, the buffers' re-cut

CI run R (f611fd1) missed the quadrature row: seeds 17 and 18 read 3.25 and 4.13°, and seed 28
gave no value. The runs below were made outside signoff with the divider drawn, as signoff
simulates it (`--extracted`, new on this bench: `build/extracted/ilfd_merged.spice`), one
ngspice a run, three at a time: `python3 benches/iq.py --corner tt --rate 400 --seed N --jobs 1
--extracted --work DIR` (and `--split G`). On df724a7 they read run R's figures to the digit
(seed 17 3.2471°, seed 18 4.13349°, seed 28 stopped at its trim test at code 11).

**Seed 28: a false operating point (commit 0b6a4d6).** Its divider-alone trim test at code 11
stopped at 6 fs ("timestep too small ... xcq.ne") after dynamic gmin stepping had "completed" on
xcq.va = 6.8e14 V and qclk = −0.88 V: the duty loop's average (va, vab) is tied down at DC only
through its 0.34 MΩ xhigh_po resistor, the MIM being open, and `Sim.run`'s source-stepping repeat
did not fire (the message is not "initial timepoint"; nor does a session run print an error).
The same deck ran clean with the op by source stepping (xcq.va 0.858 V) and with `.ic` on the
four averages at the slicer's mid-rail. The trim test now starts them there by `.ic`, as the iq
run has since the duty loops' start was mended (docs/failures.md, iq items 11 and 17): that is
where the settled loop holds them when the sequencer trims. Seed 28 then tests codes 8, 3, 4, 12,
11 (11 locks at 399.7 MHz), picks code 7 and reads 0.783° (falling 1.451°, duty 49.04–49.56 %).
On seeds 17 and 18 the trim tests with the `.ic` gave the answers and codes of the runs without
it (the one figure that moved: seed 18's failing code 12 at 434.1 against 434.2 MHz); the iq run
itself is unchanged.

**Why seeds 17 and 18 are high.** Neither trim code is at an edge: seed 17 locks codes 4–12 and
picks 8, seed 18 locks 4–11 and picks 7. The split (`--split divider`, `converters`, `buffers`,
`rest`, `none`; each run the seed's whole procedure with mismatch on one contributor, the draws
check passed on each), signed mean error of the window, rising edges:

| seed | none | divider | converters | buffers and routes | rest | whole |
|---|---|---|---|---|---|---|
| 17 | +0.665 (code 8) | +1.088 (7) | +1.322 (8) | +1.579 (8) | +0.897 (8) | +2.972 (8), worst 3.247 |
| 18 | +0.665 (8) | +1.602 (7) | +1.668 (8) | +2.221 (8) | +0.751 (7) | +3.941 (7), worst 4.133 |

Over the no-mismatch +0.665°, seed 17's parts add +0.42 / +0.66 / +0.91 / +0.23° (sum with the
nominal 2.89° against 2.97° whole), seed 18's +0.94 / +1.00 / +1.56 / +0.09° (4.25° against
3.94°). So no single draw: on both seeds the divider, the converters and the buffers all fall
the same way, on top of the systematic +0.665°, and the buffers are the largest part (seed 18's
+1.56° is 1.7 of their σ of 0.93°).

**Where the buffers' spread comes from** (scratch decks beside the runs, not in the tree: eight
obufs with their strobe routes, each behind a copy of the converter's last two inverters without
mismatch and its 24 fF, from one ideal 400 MHz source, seed 1, 16 ns; σ over the eight of the far
end's rising edge, and I − Q as √2 of it). The first-cut obuf: 4.85 ps, 0.99° of I − Q (falling
2.51 ps), as the split's 0.93° over ten seeds. With an ideal 80 ps input the same obufs read
2.69 ps: the converter's slow rising edge (123 ps) makes most of it. With the draws of the clock
path's devices alone kept (the same draws, the others' mismatch off): the NANDs 2.26 ps, the
predriver and driver 1.47 ps (2.79 ps all). Sized up, the same draws: the input NAND alone ×4,
4.23 ps; that NAND ×4 and the second ×2, 3.14 ps; both NANDs, the predriver and the driver ×2,
2.42 ps (0.49°); the NANDs ×4 with them, 1.73 ps (0.35°). The second NAND drives the predriver
with a slow edge and the predriver and driver then carry the route, so the whole path is sized.

**The re-cut (xschem/obuf.sch).** Both switch NANDs on the clock's path (ga, m) W 0.84 → 1.68,
the predriver 2 / 3.3 → 4 / 6.6 µm, the route driver 4 → 8 fingers, its PMOS 3.7 → 3.4 µm a
finger (2.3× the NMOS), which keeps the far-end duty centred (the scratch deck, no mismatch,
tt / ss / ff: 49.78 / 51.48 / 49.15 % before, 50.10 / 51.24 / 49.75 % with 8 × 3.7, 49.74 / 50.84 /
49.42 % with 8 × 3.4). The delay in → far end falls from 411 to 317 ps at tt; the scratch deck's
supply current a copy (obuf, route and the converter stage) rises from 0.365 to 0.402 mA.

**Seeds, before and after** (tt 400, drawn divider; "before" is CI run R for 17 and 18 and the
bench on 0b6a4d6 with the first-cut obuf for 1–5 and 28; "after" the same bench with the re-cut
obuf):

| seed | code | quadrature, ° before → after | signed mean, ° | falling edges, ° | duty, % before → after | CPU (time(1) user, s) |
|---|---|---|---|---|---|---|
| 1 | 8 | 0.496 → 0.366 | −0.34 → −0.23 | 1.185 → 1.190 | 49.45–49.62 → 49.31–49.52 | 290 → 287 |
| 2 | 8 | 0.537 → 0.663 | +0.32 → +0.44 | 0.629 → 0.181 | 49.25–49.46 → 49.30–49.42 | 316 → 327 |
| 3 | 8 | 1.087 → 0.665 | −0.88 → −0.44 | 0.714 → 0.582 | 48.98–49.37 → 49.12–49.35 | 293 → 303 |
| 4 | 7 | 2.180 → 1.834 | +1.97 → +1.60 | 1.295 → 1.518 | 48.92–49.15 → 49.14–49.21 | 300 → 310 |
| 5 | 7 | 2.517 → 1.943 | +2.32 → +1.74 | 2.206 → 1.733 | 49.35–49.44 → 49.30–49.35 | 293 → 281 |
| 17 | 8 | 3.247 → **2.802** | +2.97 → +2.52 | 0.556 → 1.141 | 49.05–49.75 → 49.16–49.58 | 350 → 333 |
| 18 | 7 | 4.133 → **3.297** | +3.94 → +3.12 | 2.900 → 2.624 | 49.32–49.65 → 49.28–49.46 | 355 → 334 |
| 28 | 7 | no value (run R); 0.783 with the `.ic` → 0.173 | −0.61 → +0.05 | 1.451 → 1.255 | 49.04–49.56 → 49.13–49.41 | 312 → 343 |

Seeds 4 and 5 on the bench of 0b6a4d6 read run R's figures (seed 4's duty 48.92 %, the duty_low
row's worst; seed 5 2.52°), so the `.ic` left them as they were. With no mismatch (`--split none
--seed 17`: every block nominal, code 8) the quadrature reads 0.900° before and 0.926° after
(signed mean +0.665 → +0.648°, falling edges 0.748 → 0.798°): both obufs are alike, and the
re-cut moves the systematic offset by nothing but the converters' heavier load. The seeds' CPU
is that of a seed (4.7–5.7 CPU-minutes) as before: the obuf has the same devices.

**What stays open.** Seed 18 still reads 3.30° against 3 (signed +3.12°): on it the divider
(+0.94° over nominal), the converters (+1.00°) and the systematic +0.65° remain. The buffers'
next step measured on the scratch deck (the NANDs at 3.36 µm with the same predriver and driver:
σ 1.73 ps, 0.35° of I − Q; far-end duty 50.37 / 51.34 / 50.10 % at tt / ss / ff with 8 × 3.4)
would take, in proportion, about 0.2° more off seed 18, not enough alone. The systematic offset
is the larger lever: the drawn divider with its converters reads 90.52° alone (pending
ilfd-quad) against 90.23° on the schematic, and the whole circuit +0.65°; its share from the drawn
outputs (Q's nodes 0.55 fF heavier than I's on average) is measured below where it was run.
The 30 seeds were not rerun here.

## The trim test through the ring's last stage (R43)

The divider-alone trim test drove op and on from an ideal pair (R43's last open block drive). It
now drives them as the divider bench does (benches/ilfd.py, The drive cut to its node's load):
the ring opened before its last stage and cut to op's and on's load (`ring_lean`: the last stage
with its band fingers merged by their switches' state at the ring's band, the next stage with its
couplers, the gates after it, the dummy on on), written once a band into the run folder
(`ring_lean_file`) and instanced as `xring`, after the six blocks whose draws the test keeps;
its inputs p2 / n2 from the ideal pair at the ring's swing, with p2's 10–90 % edge on the ring
bench (`edge_cut_ps`) as their ramp. op keeps its route and the tap; the lock test reads op's own
edges, so the stage's delay is no error. Under the split, `ring_lean` carries the mismatch factor
of the ring it is cut from (the rest). Known answer: tests/test_iq_measure.py (no source on op or
on, the band's bits, the pulse, the include).

**Before and after, the same seeds** (tt 400, drawn divider, `python3 benches/iq.py --seed N
--corner tt --rate 400 --jobs 1 --extracted`, one ngspice a run, five to eight runs at a time on
8 cores; "ideal" on f403f4a, "ring's stage" on 63a586a's tree):

| seed | trim codes tested, ideal → ring's stage | code | quadrature, ° | falling, ° | duty, % | trim tests, CPU-min | seed, CPU-min |
|---|---|---|---|---|---|---|---|
| 17 | 8, 3, 4, 12, 13 → the same (13: I 448.7 → 430.4 MHz) | 8 → 8 | 2.802 → 2.802 | 1.141 → 1.141 | 49.16–49.58 → the same | 1.61 → 2.14 | 3.44 → 3.97 |
| 18 | 8, 3, 4, 12, 11 → the same (12: 434.1 → 418.5 MHz) | 7 → 7 | 3.297 → 3.297 | 2.624 → 2.624 | 49.28–49.46 → the same | 1.63 → 2.37 | 3.60 → 4.19 |
| 28 | 8, 3, 4, 12, 11 → the same | 7 → 7 | 0.173 → 0.173 | 1.255 → 1.255 | 49.13–49.41 → the same | 1.61 → 2.32 | 3.35 → 4.14 |

A code's figures come from the whole circuit, so a seed moves only where its code moves. Through
the ring's stage a failing code beats closer to the target (seed 17's code 13: 430.4 against
448.7 MHz), as on the ring, where the divider pulls the stage that drives it. Seed 4 moved: code 12
locks through the ring's stage, so it trims to 8 (codes 4–12) where the ideal pair gave 7
(1.834° on 6d16820's bench), and reads 1.713°. The trim tests cost 33–45 % more; a seed 15–25 %.

**The 30 seeds** (the same command, seeds 1–30, the ring's stage; seeds 7, 15 and 25 made again
after 245204d, their first runs having stopped in a ring run on KLU, docs/failures.md): code 8
on 26 seeds and 7 on four (5, 18, 19 and 28); quadrature at most 3.297° (seed 18, the only one over 3; then 2.802 seed 17,
2.007 seed 24, 1.943 seed 5), falling at most 2.624° (seed 18), duty 49.09 % (seed 10) to 49.58 %
(seed 17). 133.4 CPU-minutes for the 30, 72.8 of them the trim tests, at a load of 6–9 on 8 cores.
So duty_low, duty_high and quadrature_fall are met on every seed, and quadrature misses at seed 18.

**The divider alone against the ring's test, no mismatch, every code** (the sweep's own ring point,
`divider_alone_locked` and `ring_locked` on each code, a scratch driver around the bench's
functions outside the tree, two at a time, the drawn divider, 245204d's tree):

| corner | ring point | divider alone (ring's stage) locks | ring's test locks | same? |
|---|---|---|---|---|
| tt 400 | band 5, vctrl 0.99474 V | 4–12 of 1–14 | 4–12 of 1–14 | yes, every code |
| ss 400 | band 7, vctrl 1.02143 V | 7–14 of 4–14 | 7–14 of 4–14 | yes, every code |
| ff 400 | band 2, vctrl 1.07868 V | 2–11 of 0–13 | 2–11 of 0–13 | yes, every code |

Code 15 was not run at ss, nor 0 at tt. On the old divider with the ideal pair the divider alone
added code 13 at ss (above); through the ring's stage on the drawn divider no code differs, and a
failing code's beat is within a few percent of the ring's (tt code 13: 431.9 against 430.7 MHz;
ff code 12: 452.1 against 433.4). The sweeps keep the ring's test all the same (they have no draw
to keep).

**Where the systematic +0.65° comes from** (seed 17's split with no mismatch read +0.648°). One
iq run at tt 400, code 8, no mismatch (scratch deck from the bench's circuit, the tap's start as
the bench's), with the mean of Q − I − 90° over the window read at three places: the divider's
outputs (zero crossings of ip − in and qp − qn), the converters' outputs and the far end:

| variant | divider | converters | far end |
|---|---|---|---|
| the circuit as it is | +0.550 | +0.705 | +0.648 |
| no tap (its loads on op, ip, in, qp, qn gone; the dummy on on kept) | +0.927 | +1.106 | +1.121 |
| +3 fF on op | +0.244 | +0.219 | +0.227 |
| +3 fF on on | +0.919 | +1.093 | +1.095 |
| +1 fF on ip and on in | +0.518 | +0.672 | +0.632 |
| +2 fF on ip and on in | +0.487 | +0.638 | +0.615 |
| 3 µS from on to vreg/2 (loss, no capacitance) | +0.532 | +0.635 | +0.671 |
| 3 µS from op to vreg/2 | +0.567 | +0.677 | +0.703 |

The divider's outputs carry most of it (+0.55°); the converters add +0.16° and the buffers take
off 0.06°. The drawn outputs' imbalance (Q's 0.55 fF heavier) is not it: a fF on I's outputs
moves it by 0.03°. Nor is the tap's loss against the dummy's (pending `tap-dummy-loss`): 3 µS on
either side moves it by 0.02° at most. The balance of op's and on's capacitance is: 0.14° a fF either way, and without the tap, whose
load on op the dummy on on matches in capacitance, it rises by 0.38°, as 3 fF more on on does. So
the quadrature rests on how alike op and on reach the divider's two injection inputs; what in the
balanced drive leaves +0.55° is not found here. A 4–5 fF load on op would null it at tt 400, a
trim of the ring's loads for one corner that was not made: the ring's loads are re-sized with its
drawing (R39), where op's and on's balance can be set by design rather than by a trim.

**The buffers' switch NANDs once more (not taken).** The next step measured on the scratch deck
(After run R, above): both clock-path NANDs (MNgaa, MNgab, MPgaa, MPgab, MNgma, MNgmb, MPgma,
MPgmb) W 1.68 → 3.36 µm, the predriver and driver as re-cut, on 4671415's tree (a scratch
branch; the same command as the 30 seeds): seed 18 3.297 → 3.147° (signed mean +2.93°), seed 17
2.802 → 2.560, seed 24 2.007 → 2.040, seed 5 1.943 → 1.685; duty 49.9–50.2 % on the four.
`signoff sim signoff/foyl.toml obuf -j 1` at tt / ss / ff: every row met, obuf_duty_far 50.67 /
51.61 / 50.40 % (the ss margin 0.39 points against 0.88), power 0.688 / 0.629 / 0.753 mW, delay
271 / 332 / 219 ps. Seed 18 stays over 3°, so the NANDs stay at 1.68 µm: the buffers' share left
is about 0.15° on seed 18, and the row needs the divider's +0.55° or the draws' sum.
