# Cost of the block benches and of CI

## What a run costs, and how it is counted

A deck bench's run writes its own CPU time: the deck's last control lines read ngspice's utime +
stime from `/proc/<ngspice's pid>/stat` (in clock ticks of `getconf CLK_TCK`) and write
`cpu_seconds N` into `cpu_seconds.txt` in the run folder, which `benches/core_minutes.py`
reads first, as it does a command bench's. ngspice's own "Total analysis time", which the table
read before, is wall time in this OpenMP build: it doubled the deck rows when signoff ran twice
the cores' runs (design review, R37; docs/failures.md, CI items). A deck run that has only that
figure is still counted, marked "wall" in the table; one with neither fails the table.
Not counted in either: signoff's own process (1-4 s a bench here) and the obuf bench's post
script.

Check, each bench alone under `signoff sim ... -j 1` (run A below): the deck's own figure against
`/usr/bin/time`'s user + system for the whole `signoff sim`, in seconds:

| bench, corner | runs | cpu_seconds.txt | time(1) | ngspice's "Total analysis time" |
|---|---|---|---|---|
| psdiv tt | 1 | 63.38 | 64.61 | 60.87 |
| pfd tt | 1 | 326.08 | 327.72 | 325.12 |
| tap tt | 1 | 238.76 | 240.02 | 251.93 |
| ring tt (-40, 125 C) | 2 | 169.57 + 126.12 | 299.87 | 169.86 + 127.39 |
| reg tt (-40, 27, 125 C) | 3 | 1.29 + 1.05 + 0.75 | 3.95 | 1.22 + 1.04 + 0.80 |

With one run on the machine the wall figure stays near the CPU figure; with other runs
on the cores (ring ss -40 C: 253.85 s of CPU, 276.92 s of "analysis time") it grows.

## The runs

All on this machine (8 cores shared with other work; one or two of these runs at a time), each
`/usr/bin/time signoff sim signoff/foyl.toml BENCH --corner C -j 1 --out DIR`, 2026-12-24:

- **Run A** (15:19-16:20 UTC): every deck bench at tt, ss and ff on the decks of b3419af (the
  accounting lines added, the simulations as before).
- **Run B** (15:50-16:00 UTC): pfd at tt, ss and ff with the 25 ps cap (413c857).
- **Run C** (16:22-16:38 UTC): tap at ff, tt and ss with its 9.5 ps cap.

CPU time a run varies with the machine's load by several per cent: the tap at ff read 304.81 s
in run A and 282.68 s in run C on a finer step.

## Cost by bench and corner (CPU seconds a run, ngspice's own; the divider extracted, as in CI)

| bench | runs a corner | tt | ss | ff | CPU-minutes | share (architecture, Budgets) |
|---|---|---|---|---|---|---|
| ring | 2 (-40, 125 C) | 169.57 + 126.12 | 253.85 + 176.57 | 167.56 + 126.85 | 17.01 | 25 |
| pfd, before (run A) | 1 | 326.08 | 483.83 | 329.08 | 18.98 | |
| pfd, after (run B) | 1 | 159.52 | 175.48 | 208.24 | 9.05 | |
| tap, before (run A) | 1 | 238.76 | 224.60 | 304.81 | 12.80 | |
| tap, after (run C, 9.5 ps) | 1 | 233.45 | 236.84 | 282.68 | 12.55 | |
| obuf | 1 | 125.30 | 118.97 | 139.54 | 6.40 | |
| psdiv | 1 | 63.38 | 73.40 | 75.70 | 3.54 | |
| cp | 1 | 24.52 | 17.03 | 43.27 | 1.41 | |
| reg | 3 (-40, 27, 125 C) | 1.29 + 1.05 + 0.75 | 2.96 + 1.79 + 1.71 | 1.76 + 1.07 + 0.82 | 0.22 | |
| pfd, cp, tap, obuf, psdiv, reg | | | | | 43.36 before, 33.18 after | 30 |

The ring's six runs hold their share as CPU time: CI run J's 40.4 and run K's 69.8 were
ngspice's wall time in runs that shared the cores (the rest of the gap is not traced here). The other six benches are over theirs by 3.2 CPU-minutes after the
pfd's cut (13.4 before it); the tap is now the largest, and its step cannot grow (below).

## R43: psdiv's and obuf's drivers

Each input of the psdiv and obuf benches now comes through a copy of its driver in the part, and
psdiv's fb carries its receivers (docs/design/psdiv.md, Drive and loads; docs/design/obuf.md,
Drive). CPU seconds a run (ngspice's own): "before" is CI run Q's own `run.sp` (73a695f) run by
ngspice alone with signoff's start-up file, each just before the `signoff sim ... -j 1` run of
commit 500d899 at the same corner (18:22-18:44 UTC on 2026-12-25, one ngspice at a time, the
machine shared with other work):

| bench | tt before / after | ss before / after | ff before / after | CPU-minutes before / after |
|---|---|---|---|---|
| psdiv | 73.93 / 111.97 | 78.75 / 98.62 | 74.8 / 94.13 | 3.79 / 5.08 |
| obuf | 96.83 / 124.42 | 89.36 / 128.23 | 85.64 / 124.81 | 4.53 / 6.29 |

The same deck reads 10.5 to 13.8 s on two short probes minutes apart, so a pair compares and a
row of another day does not. Against the table above this puts the six benches near 36.2
CPU-minutes (pending block-bench-cost). The added transistors (103 in psdiv's bench, 54 in obuf's)
take no more iterations (within 4 %); the time is theirs to evaluate.

## The cut: the pfd's step

The pfd deck's length is set by its lost-reference case (the step read at 174 ns, 75 ns after
the last reference edge, with the filter shared out), so its window stays; its step was capped at
10 ps (17 500 steps at least for nine detectors, two pumps and two filters). A 25 ps cap (1000
steps a reference cycle; the edges still take the truncation error's own steps) halves the CPU.
The figures move (run A against run B, each printed to ngspice's ten digits):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pfd_reset_ps | 293.487 | 295.6022 | 375.552 | 377.1951 | 235.6955 | 233.2182 |
| pfd_pulse_max_ps | 980.4748 | 983.3596 | 1290.743 | 1293.117 | 752.3811 | 754.3429 |
| lost_ref_step_mv | 0.405 | 0.4099 | 0.4403 | 0.4445 | 0.3618 | 0.3637 |
| lost_ref_step_c3_mv | 0.6094 | 0.6158 | 0.6792 | 0.6851 | 0.5398 | 0.5423 |
| lost_ref_peak_mv | 38.1212 | 38.312 | 44.2239 | 44.2148 | 32.9905 | 33.0493 |
| late_fb_early, late_fb_late, miss_on_lost_ref | 1 | 1 | 1 | 1 | 1 | 1 |
| late_in_lock, miss_in_lock | 0 | 0 | 0 | 0 | 0 | 0 |

Why they move: the edges' crossings (the reset pulse's, the limited pulse's) are placed on
coarser steps, and the pump's charge with them; the widths move 1.6-2.9 ps (0.2-1.1 %), more than
the 1 ps that the pfd notes read a delay to (docs/design/pfd.md, "Bench cost"), the steps 2-5 uV.
Every row keeps its margin (reset 80 ps and more above 150, the peak 5.8 mV under 50 at ss).
The way to the 10 ps figures at this cost is the split the pfd notes name: cases A to D in a deck
of about 100 ns, E alone for 175 ns, which is a second bench in `signoff/foyl.toml` (not changed
here).

## Tried and not taken

- **obuf at a 40 ps step** (scratch run of run A's tt `run.sp` with signoff's start-up file):
  56.8 CPU-s against 125.3, but ngspice stopped at 560.1 ns ("Timestep too small ... trouble
  with node bdd#branch", the dead clock's B source) and the deck exited 1. The 20 ps step stays.
- **psdiv at a 25 ps step** (the same kind of scratch run at tt): 39.3 CPU-s against 63.4, with
  ratio_s2 10 -> 10.0004, ratio_tap_s2 10 -> 9.99946, fb_delay_ns 0.74442 -> 0.75041,
  iclk_cap_ff 1.9003 -> 1.86994; the psdiv notes kept 10 ps when 20 ps moved fb_delay_ns by
  3 ps (docs/design/psdiv.md, "Bench cost"). Not taken: about 1.2 CPU-minutes for three corners.
- **A seed's runs at a 40 ps step** (seed 1 at tt 400, run V's decks of 2d49d38 under `ngspice -b`,
  2026-12-27): the iq run 154.8 -> 99.8 CPU-s and the divider-alone trim test at
  code 8 56.5 -> 38.0, but quad_err_deg 0.7515 -> 0.9270 and quad_fall_err_deg 0.8908 -> 1.3903;
  ngspice's own step is at the 20 ps cap nearly everywhere (7344 points in 145 ns). Not taken.

## Windows that stay

- **pfd**: 175 ns, the lost-reference step's end at 174 ns (above).
- **tap**: 80 ns: band 0 at vreg = 0.8 V runs at 143.6 MHz at tt (105.2 MHz at ss), so 15-80 ns
  holds the 3 out edges and 4 op edges that tap_ratio needs at its slowest point; the slipping
  cases need six quadrant steps after 20 ns (37.5 ns at 40 MHz of slip); the step, 10 ps, is 62
  a cycle of band 7 at 1.2 V at tt (1601.9 MHz) and 47.6 at ff (2099.2 MHz): past the 50 a
  cycle there, so it is now capped at 9.5 ps (run C against run A: every 0/1 figure and
  tap_ratio_k the same, tap_fin_mhz_k within 0.021 %, slip_turn_ns within 0.012 %, tap_power_mw
  within 0.004 %, the duty figures, which no row reads, within 0.31 %, from 53.6722 to 53.8367 %
  at ss 1.2 V; CPU within the load's spread). Since CI run R (100 ns for the copies' settling,
  45.9 CPU-minutes) two decks: tap, 160 ns (locked over 40..100 ns, then slipping over
  100..160 ns on the same driver, copy and tap), and tap_ring, the ring points' 100 ns, side by
  side (docs/design/tap.md, The bench's cost).
- **obuf**: 800 ns, the switch schedule's last event (en low at 732 ns, held low from 760 ns).
- **psdiv**: 80 ns, the third fb edge of S = 2 on the tap near 73 ns (cut from 110 ns before run I).
- **ring**: each point already ends once its 14 rises are in (since run I).
- **cp** and **reg**: DC and AC sweeps, a 700 ns preset transient at 0.5 ns (cp).

## Open

- **The six benches**: 33.2 CPU-minutes against 30. The next cut is the pfd split (about 100 ns
  for cases A to D, 175 ns for E alone), which also brings back the 10 ps figures.
- **R43's drivers, loads and bias in the pfd and cp benches** (9da1015) add to that. Beside each
  other on this machine at a load of about 6 (2026-12-25, 18:00-18:45 UTC; before: run Q's decks
  of 73a695f under `ngspice -b`, after: `signoff sim ... -j 1`): pfd 211.2 / 218.8 / 229.0 ->
  280.0 / 244.8 / 287.3 s at tt / ss / ff (x 1.23), cp 17.97 / 12.49 / 23.98 -> 48.93 / 41.53 /
  94.31 s (x 3.4; the new cp deck under `ngspice -b` at tt 40.83 s, so the load moves a cp run
  by a fifth). Scaled from runs B and A, pfd about 11.2 and cp about 4.8 CPU-minutes: the six
  benches about 38.7 against 30, an estimate, not a run alone. The cp's cost is its DC sweep,
  every point of which falls back to gmin stepping (docs/design/cp.md, Figures).
- **The ring's step** (mended): its 20 ps step was 25.8 a cycle on band 7 at
  1.2 V at ff -40 C (1938.7 MHz), 31 at tt -40 C (1615.6), 38.5 at ss -40 C (1298.7). Each point's
  step is now 50 a cycle of its frequency as the bands above foretell, checked against what it
  measured (the ring notes, "The step"): at least 50.63 a cycle at all six corners, 15.9
  CPU-minutes for the six runs (run D: 2026-12-24, 16:41-17:05 UTC, `signoff sim ... ring -j 1`
  at each corner on two cores), f_high at ff -40 C 1938.67 -> 1945.02 MHz.

## CI's cost (CI run S)

CI run S (`bash .ci/run` on a clean clone of 81ead66, empty HOME, 8 cores, nothing else running,
02:39-04:04 UTC 2026-12-26) took 84 min 49 s and 626.3 CPU-minutes in all processes against run
R's 113 min 41 s and 806.7 (f611fd1, the first run with R43's drives), the 70 minutes aimed at
after R43 and R37's 60 and 450. Its bench table, each run's own CPU time (588.8 in all): iq 234.4
(the 30 seeds 156.6, 4.5-7.0 each; the sweeps tt / ss / ff 23.9 / 25.9 / 28.0), the loop 191.0
(the whole tt 400 run 41.4, the six two-run points 23.9-26.5 each), ilfd 57.2 (7.5-11.5 a point)
and 15.8 in foyl_ilfd, tap 6.1 and tap_ring 18.2, model 13.9, pfd 13.9, ring 13.0, spur 8.5,
obuf 6.4, psdiv 5.7, cp 3.4, cal 0.7, standby 0.5, reg 0.2; the faults 278 s; at most 11.8 GB in
use. Against run R: KLU on the command benches' decks (b8976e2, 4229669, 245204d), the tap bench
as two decks (5c60599) and the divider bench's drive cut to its node's load (7d6f412): loop 268.8
-> 191.0, ilfd 103.0 -> 57.2 and 31.3 -> 15.8, tap 45.9 -> 24.3; iq 244.3 -> 234.4, where the trim
tests' drive through the ring's last stage (63a586a, a seed's trim tests 33-45 % more) took back
most of what KLU gave. The last runs ended at 79.7 minutes (the pfd decks), the faults after them.
Under 70 minutes at this load needs about 110 CPU-minutes less (pending R19-ci-budget,
R31-ci-wall and the cost rows). The model bench's 13.9 CPU-minutes for its nine points sit under
its share of 20 with the cores full, so `model-cost` left the pending list; the other shares
stay missed. CI run T, on 2086a25 (run S's benches, notes and the pending list's text since),
took 75 min 6 s and 579.4 CPU-minutes (bench table 545.8: iq 212.5, loop 181.6, ilfd 55.0 and
15.8, tap 4.4 and tap_ring 14.7, model 15.0, pfd 12.1, ring 12.8, spur 8.5, obuf 5.3, psdiv 4.4,
cp 2.4; the faults 201 s) with every verdict and figure of run S: the same work's CPU moves by
7-8 % from one run to the next.

CI run AD (`bash .ci/run` on a clean clone of 212cf73, empty HOME, 8 cores, nothing else running,
08:39-10:36 UTC 2026-12-27) took 116 min 24 s and 874.5 CPU-minutes in all processes, on run S's
benches but for the detector's deck (its case F and four rows). Its bench table, 815.4: iq 337.0,
loop 223.0 (the whole tt 400 run 46.0, the six two-run points 27.5-32.4 each), ilfd 102.5 and 28.7
in foyl_ilfd, model 23.1, ring 22.1, tap_ring 18.2 and tap 7.5, spur 15.5, pfd 15.1, obuf 11.8,
psdiv 5.3, cp 3.4, cal 1.5, standby 0.5, reg 0.3; the faults 444 s. Against run S the same benches
took 1.2 (the loop) to 1.8 (ilfd, spur) times the CPU: the machine, not the work (docs/failures.md,
CI items).

**The cut after run AD (f1fb823), every answer the same.** Trim tests and edge tests that the
runs already settle: the rule's first question (code 8) answered by the two guessed ends where it
lies between them (model/trim.py; a seed's trim runs 5 -> 4, one whole lock test), the loop's tt
400 guess run AD's codes 4-12 (its 10 runs -> 4; the seven points 37 -> 26), the ilfd bench's rule
through the same guesses and each side's edge tested first at run AD's with the grid point past it
(`EDGE_AT`; a point's 7-8 rule runs and 12-18 edge tests -> 4 and 4), the divider-alone trim test
at 50 steps of its drive (25 ps at 400 MHz, 12-14 % a test), and the tuning curves out of the
sign-off run (166 CPU-s at ss 400, and as much in the planted fault `lpf_r_half`, CI's last run).
CI run AF on it (`bash .ci/run` on a clean clone, 15:27-17:38 UTC 2026-12-27) read every figure
that ran as run AD did, but on a machine at 1.3-1.8 times run AD's CPU a run: 131 min 16 s and
919.3 CPU-minutes, its bench table 838.8 for the runs that ended (iq 245.1 for 12 of 33, loop
343.6, ilfd 61.8 for 4 of 6 and 28.1 in foyl_ilfd, ring 31.5, model 29.3, tap_ring 24.1, pfd 21.4,
spur 14.5 for 7 of 9, obuf 13.7, tap 10.1, psdiv 8.2, cp 4.5), 21 iq seeds, two ilfd and two spur
points stopped at their 110-minute time-out (docs/failures.md, CI items). The ilfd bench's four
points that ended took 61.8 CPU-minutes against run AD's 61.6 for the same four, and the nine
seeds that ended 4815.8 CPU-s against run AD's 4080.9 for the same nine (1.18 times), where the
runs not cut took 1.3-1.8 times run AD's.

## CI's cost (CI run Q)

CI run Q (`bash .ci/run` on a clean clone of 73a695f, empty HOME, 8 cores, nothing else running)
took 82 min 57 s against the 60 of design review R37, and 615.8 CPU-minutes in all processes
(.ci/run's last line) against 450. Run O (5fcefb8, the ten cycles' runs at 25 ps) took 74 min 17 s
and 561.0; run N (c75d632) 86 min 48 s and 665.8; run M (63b995d) 105 min 50 s and 727.7. Run Q's
bench table, each run's own CPU time: iq 232.1, the loop 224.9 (the whole tt 400 run 50.3, the
six two-run points 26.9–31.6 each, their ten cycles' runs at 15 ps 1137–1333 CPU-s of it), ilfd
29.7 (and 8.9 in foyl_ilfd), tap 18.3, model 14.8, pfd 13.7, ring 10.7, spur 9.6, obuf 5.3, psdiv
4.6 (576.4 in all). Every ngspice run of the sign-off takes one of 8 slots, one a core
(benches/slots.py): a command bench's for each command, a deck bench's for its life from its init, before it has read its deck; the loop's whole run is served first, its points
next, the rest in the order their process first asked. With -j 56 the whole run began about 5
minutes in (15:00:52 UTC) and ended at 60.7 minutes (15:56:29), the block decks last, then the
faults (318 s); at most 10.6 GB was in use. The cores were full to the end, so
the wall time is the CPU-minutes'. **Two cores**: at these CPU-minutes CI would take over five
hours and cannot land in its 120 minutes while it costs more than about 220. Each share's miss is
on `signoff/pending` with its runs (R19-ci-budget, R31-ci-wall, iq-cost, loop-cost, ilfd-cost,
model-cost, spur-cost, block-bench-cost).
