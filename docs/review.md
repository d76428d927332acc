# Foyl review table

Each finding of the plan's design review (R1–R13, "Foyl design review of the plan", first round;
R14–R25, its second round on the first transistor loop; R26–R36, its third round on the quadrature chain; R37–R41, its fourth round; R42–R43, its fifth) and each case of the second review of the
plan (S1–S5), the register faults the cal bench found (RF1), the detector fault its bench found (PF1), the test or run that shows it handled, and its state. "Done" means the named test ran in this tree and shows it; "in block" means the fix is
built into the block and the named test is planned with the part that will run it; "pending"
names the item of `signoff/pending` that holds it.

| id | finding | fix, where | test or run that shows it | state |
|---|---|---|---|---|
| R1 | divider trimmed at the wrong frequency | trim after lock on the tap, pump held, ring at exactly twice the target | done: `ilfd` bench (tt/ss/ff × 320/400) and `loop` bench pick the code at exactly the target after the ring is set at twice it; picked code 7 in every run (fullrun of .ci/run) | done |
| R2 | trim range too small | 16 codes span ≥ 1.8× (R22 raised it to ≥ 2.5×) | `ilfd` bench after the re-cut (R14): span 2.61–4.15×, picked codes 3–11, never 0 or 15 (`signoff sim ... ilfd`, six runs, docs/design/ilfd.md) | done |
| R3 | trim walk overran the lock time | bisect to each edge from the first matching code, ≤ 9 tests | `ilfd` and `loop` benches: 7 tests when every code locks (model/trim.py self-test: at most 8 over every contiguous run that holds code 8); lock_time comes with the model | rule done; lock_time pending |
| R4 | tail trim moved swing and common mode | swing ≥ 150 mV at every locking code; AC-coupled, self-biased converters | `ilfd` bench: swing_min_mv 251–467 mV over the locking codes at every corner and rate (fullrun); converters AC-coupled and replica-biased; trim_phase and trim_duty wait for the iq bench | swing done; trim rows pending |
| R5 | regulator could not be stable and fast | Miller on the pass gate, 10–20 pF on vreg, bleeder; ×12 tail, ×4 pair and mirror | `reg` bench (own rows, crossover and margin at the least and the largest load) and the `model` bench: lowest crossover 31.6 MHz, lowest margin 54.1° over 0.3 mA, 3 mA and the lock current at every corner (run M of docs/design/model.md) | done |
| R6 | margin budget left out the sampling delay | loop.py carries e^(−sT/2) | `model` bench, `model/loop.py` with e^(−sT/2) and the measured Kreg(s): phase_margin 60.5–63.1° at every corner and rate (run M); `tests/test_model_loop.py` | done |
| R7 | model agreement compared ripple | compare phase error per reference cycle (up − dn width) | `loop` bench: step_err_pct from the per-cycle error of the transistors against `model/loop.py`'s (phase_error_per_cycle.csv holds both); `tests/test_loop_judge.py` | measurement done; the row: see the README |
| R8 | loss of reference caught late | `miss` in pfd tristates the pump; LOR timed in pclk | `pfd` bench: miss_on_lost_ref = 1 and lost_ref_step_mv 11.0/11.2/12.1 at tt/ss/ff with 20 µA (rows of foyl.toml); 18.1 mV at ff with 30 µA (pending R8-step-code11); LOR in pclk and the cal cases come with the RTL | partly: pending |
| R9 | lock window saw only a lagging fb | `late` on either pulse; counts apart by 2 | `pfd` bench: late_fb_early = late_fb_late = 1, late_in_lock = 0 at tt/ss/ff (rows of foyl.toml); counts apart by 2 and the cal case come with the RTL | detector done; RTL pending |
| R10 | divider slip unbudgeted and unseen | tap always on, samples I and Q into a Gray quadrant | `tap` bench: quadrant_steady = quadrant_turns = 1 at tt/ss/ff, tap always on; the drift bench (`make drift`, `benches/drift.py`, on 569fc10 with the drawn divider, 400 MHz, no mismatch; docs/design/crossings.md): band and code picked at −40 °C and run at 125 °C and the reverse at tt, ss and ff: at ss and tt the kept code locks, 1–4 codes inside the other temperature's locking range; ff 125 → −40 °C holds; ff −40 → 125 °C: the kept band 2 reaches 785.6 MHz at vctrl 1.2 V, short of 800 | tap done; drift 5 of 6 cases hold, pending `drift-ff-m40-to-125` |
| R11 | bypass retimed on the wrong clock | glitch-free two-source switch in obuf | `obuf` bench: obuf_min_pulse_pct 49.96/48.63/49.35, obuf_switched_dead = 1 at tt/ss/ff (rows of foyl.toml) | done |
| R12 | quadrature and duty budgeted at 2.2σ | σ_quad ≤ 0.9°, σ_duty ≤ 0.37 %, m ≥ 0.5 | `ilfd` bench: m = 1.66–1.75 ≥ 0.5; the σ budget is judged by the quadrature and duty rows of the iq bench | m done; rows pending |
| R13 | CI could not hold the runs | loop from the lock vctrl, 2.5 µs; rows at 320/400 plus 360 at tt | superseded by R19, R24, R25 | see R19 |
| S1 | `miss` fired in normal lock on a late-to-early change | miss = an fb edge while dn is still set by the previous fb edge, cleared at the next ref | `pfd` bench: miss_in_lock = 0 (ref, fb, fb, ref with ±10 ps) and miss_on_lost_ref = 1 at tt/ss/ff (rows of foyl.toml) | fixed |
| S2 | trim accepted an unlocked divider | a code matches only if the count agrees and the quadrant makes no full turn | `model/trim.py` `lock_test`, used by the `ilfd` and `loop` benches (`tests/test_ilfd_measure.py`); the RTL's trim: cal cases no_code_locks and no_injection end in cal_fail with no lock claimed (`make cal`, L1 of docs/design/logic.md); the planted fault `tests/faults/trim_count_only.patch` is caught by cal_failures | done |
| S3 | slips faster than ~10 MHz unseen | slip detector clocked by the tap's own output | `rtl/foyl_slip.sv` on `tap_o`, re-cut before run K as three one-hot stages so that it closes 2.5 ns at the slow corner in the flow (run F7, docs/design/flow.md); cal cases slip and wake_after_drift (L1; slip's lock 10.800 µs, 25 ns later than before the re-cut) | done |
| S4 | step 5 closed the loop at an arbitrary phase | clear the PFD and release psdiv so fb's first edge lands near ref | `rtl/foyl_align.sv` releases psdiv on a tap edge (a one-hot wait since run K, released on the same tap edge as before: every cal case's first fb edges unchanged): fb's first edge within −1.34 to +1.71 ns of ref over the rate cases (L1); the loop bench starts the reference on psdiv's first fb edge | done |
| S5 | iq bench left out the tap's load | tap, psdiv and the Q dummy in iq, both tap phases | `iq` bench: reg, ring, ilfd, both converters, tap, psdiv, the Q dummy, both obufs and routes, each seed in both tap phases (docs/design/iq.md) | done (figures: README) |
| R14 | the divider was a static divider, not an injection-locked ring | DC tails from a mirror, the ring AC-coupled onto their gates; trim units carrying DC and injection; junction areas | `ilfd` bench (six runs, `signoff sim ... ilfd`): free-running frequency of every code printed, after the round-4 converter and 7.8 µm MIMs, picked code 11 at ss and 8 at ff at 400 MHz (10 and 4 at 320); m 0.378–0.870 (verification runs of 2026-12-22, `signoff sim ... ilfd`, six points) | partly: m outside 0.5–0.8 at four of six runs (pending ilfd-m; four attempts in docs/failures.md, ilfd item 20) |
| R15 | quadrature followed the ring's edges | R14, and the iq bench with tap, psdiv, Q dummy, both tap phases | `iq` bench rows quadrature, duty_low, duty_high (30 seeds), trim_phase, trim_duty ; the converters' offset under mismatch, found by splitting seeds 2, 3 and 11, fixed by the round-4 differential converter: 0.99–6.13° and duty 48.29–52.19 % over 30 seeds (was 1.1–33.5°, 42.6–61.5 %) | done: after the round-5 re-cut of the chain (R26–R30), quadrature 2.45° and duty 48.81–49.99 % over 30 seeds in CI run H |
| R16 | band search before vctrl settled | a buffer of vmid drives vctrl while preset | `cp` bench row cp_preset_settle (≤ 5 mV 0.5 µs after preset from a discharged filter, tt/ss/ff); the sequencer waits for it (`foyl_seq`, cal cases) | done |
| R17 | one pump current could not hold the margin at ss | C2 ≈ 0.7 pF; the `cp_i` table by rate and band in `foyl_pkg` | `model` bench: bandwidth 1.97–2.69 MHz, margin 60.5–63.1° at every corner and rate (run M); Icp·Kvco/N spread 1.37× | done |
| R18 | the lock test could not see an open loop | lock from ref and fb edge times, the detector's pulse on both outputs in every cycle | `benches/foyl.py` `judge_lock`; `tests/test_loop_judge.py` (a dead detector, one missing pulse on either output, 60 ps either side, a slipping fb) | done |
| R19 | CI could not hold seven whole-loop runs | the whole run at tt 400 alone; elsewhere the settling run and ten transistor cycles | `loop` bench: whole run at tt 400; two runs at the other six points; `.ci/run` prints CPU-minutes by bench from each run's own accounting (`benches/core_minutes.py`, `tests/test_core_minutes.py`) | unmet: 919.3 CPU-minutes in CI run AF (f1fb823, the trim and edge tests the runs already settle cut; its runs at 1.3-1.8 times run AD's CPU, 25 stopped at their time-out) and 874.5 in CI run AD (212cf73, on a machine at 1.4 times run S's CPU; run S 626.3, run R 806.7, run K 896.4) against 450 (pending R19-ci-budget; docs/design/cost.md, CI's cost (CI run S)); the whole run keeps the 25 ps step (at 50 or 100 ps the tt 400 step response and quadrature were lost; docs/failures.md, CI items) |
| R20 | the jitter row rested on an unmeasured ring | noise by source first; re-bias the ring only if over 15 ps | `model` bench at ss 400: 9.04 ps, the ring 3.27 ps (run M) | done: no re-bias needed |
| R21 | a lost reference still swung vctrl | measure the peak; stop the pump sooner if the divider would unlock | `pfd` bench row lost_ref_peak (≤ 50 mV) and lost_ref_step_c3 at the largest pump code ; the loop model carries the resulting pulse limit, Icp·clip(e) with the limit measured at the corner in the loop bench (`model/loop.py`, `tests/test_model_loop.py`); the behavioural view does not yet (pending pfd-limit-behav) | see docs/design/pfd.md |
| R22 | ±10 % and a 1.8× trim could not hold together | ≥ 2.5× span in steps under a quarter of the measured lock range | `ilfd` bench: span 2.61–4.15×; largest step 0.21–0.31 of the lock range | partly: step over 0.25 at ss and ff 400 (pending ilfd-step) |
| R23 | load mismatch overran the quadrature share | loads ≥ 20 µm², m near 0.8 | loads res_high_po W 2.85 L 16 (45.6 µm²); m as R14; `quadrature` row over 30 seeds | partly (m) |
| R24 | the two runs must carry the rows | whole run at tt 400; ten cycles in lock with the 1 ns step give count, sign and the model comparison | `loop` bench: power and loop_lock at tt 400 from the whole run; elsewhere locked = settling run's R18 lock and the ten cycles' count and sign, the sign judged on fb − ref edge times since the detector's pulse limit (R21) clips the pulse widths; step_err_pct over the cycles after the step, four cycles in lock before it | done (figures: README) |
| R25 | code picking cost more than the ten cycles | band search and trim tests on the ring and divider alone, short windows | `loop` bench's trim test: 100 ns settling and a 200 ns window on bias, reg, ring, ilfd, converters and tap | done; since run I the rule's tests run at the locking run's guessed ends (trim runs 44 → 33 at CI's points, the same codes; `tests/test_model_trim.py`), and the settling run at xtrtol=7 and 50 ps (557 → 313 CPU-s at ss 400, the same figures; docs/design/model.md) |
| R26 | random mismatch alone failed the quadrature row (σ ≈ 2.3°) | divider pairs lvt W 72 / 48 L 0.45 (13.8× the first cut's area, 216 µm²), tail units W 12 L 1 (3×); round-5 converter; split by block in the `iq` bench | `quadrature` over 30 seeds in CI run H: 2.45° worst (seed 6), σ 0.98°, mean +0.59° (was 6.13°, σ ≈ 2.3°); `benches/iq.py --split divider,converters,buffers,rest` with its draws check (mismatch on one block at a time, same draws) | row met; drawn (run J), each stage's tail units common-centroid in a 3 × 10 array of their own and the pairs ABBA with end dummies, I and Q mirrored (`layout/ilfd.tcl`; the `iq` bench's 30 seeds on the extracted divider in CI run J: quadrature 2.79° worst (seed 30), falling edges 3.21° (seed 21), duty 48.70–49.85 %; on the merged extraction with the outputs balanced, run K: 2.66° (seed 20), falling edges 2.23° (seed 25), duty 48.83–50.01 %, all met); σ 0.98° against the budget's 0.8°; the split on 10 seeds of the re-cut (clean clone of 76141a8): divider 0.35° against 0.58°, converters 0.67° against 0.35°, buffers and routes 0.93° against 0.30°, rest 0.59° against 0.20° (pending iq-split-budget; docs/design/iq.md) |
| R27 | the converter loaded the divider's two outputs unequally | resistively loaded lvt pair ahead of the complementary slicer, a swapped copy of the slicer on the other side (round 5) | `benches/cml2cmos_mm.py`: inp / inn 16.62 / 16.75 fF at 400 MHz, 9.64 / 9.76 fF at 800 MHz (tt); `ilfd` bench with no mismatch on the merged re-cut: quad_deg 90.10–90.41° at tt/ss/ff × 320/400 | partly: on the schematic 90 ± 0.3° missed at ss 400 and ss 320 (90.36, 90.41); drawn, 90.06–90.73° in CI run J with the outputs 4.4 fF (I) and 6.4 fF (Q) apart; with the outputs balanced within 1 fF and the Q MIM flipped, 90.11–90.52° in run K, still over at tt 320, ss 320, tt 400 and ss 400 (pending ilfd-quad, ilfd-layout-match) |
| R28 | the tap sampled the divider single-ended; the ring's dummy was not a copy of its input | the tap samples ip against in and qp against qn through always-on preamps; the dummy on `on` a copy of the tap's MIM input, on vreg | `iq` bench: the two tap starts 0.035–0.089° apart (seeds 2, 3, 7, 11 at tt 400, seed 2 at ss and ff, old divider); tap rows at tt/ss/ff; the `iq` bench now runs one start a seed and refuses a start not kept (`start_kept`, tests/test_iq_measure.py) | done; the dummy's loss is not matched (pending tap-dummy-loss) |
| R29 | the bench's m was not the paper's, and its lock range was clipped | m and φmax on the opened stage at the locked amplitude, the injection stepped through 12 phases; the edge search grows until lock is lost and fails if still locked at 95 % below or 300 % above | `ilfd` bench prints m_paper (0.179–0.241), phi_max_deg and unclipped edges at six points; `tests/test_ilfd_measure.py` | measurement done; m itself is under the budget's 0.5 (pending ilfd-m) |
| R30 | duty walked with the trim code; the falling edge was not judged | duty-correction loop in each converter; `quadrature_fall` as the project's own row | converter alone: duty 49.59–49.95 %, its walk ≤ 0.05 % with ±100 mV DC or 55 mV at 2f at tt/ss/ff; CI run H: trim_duty 0.73 / 0.95 / 1.30 % and trim_phase 0.88 / 0.95 / 0.74° at tt / ss / ff, duty 48.81–49.99 % and quadrature_fall 2.40° over 30 seeds | done |
| R31 | CI had no room for the layout and the flow | foyl's sign-off run started first on every core, tests, behavioural loop and foyl_ilfd beside it; tap bench cut to 80 ns windows (12.4 CPU-minutes, was 30.7); a seed 3.7 CPU-minutes (was 6.4) | `.ci/run` prints its wall time, the CPU-minutes by bench with each bench's longest run and span, and in all (`benches/core_minutes.py`, `tests/test_core_minutes.py`) | unmet: the wall time (pending R31-ci-wall): CI run AF (f1fb823) took 131 min 16 s and failed on runs stopped at their 110-minute time-out, on a machine at 1.3-1.8 times run AD's CPU a run; CI run AD (212cf73) took 116 min 24 s on 8 cores on a machine at 1.4 times run S's CPU (run S 84 min 49 s, run R 113 min 41 s). Before: run J (the drawn divider as extracted) took 134 min 34 s; the CI run of 569fc10 was stopped at 120; run K (the extraction's parallel devices merged, twice the cores' runs in flight, the loop's whole run at a higher priority, the flow added) took 113 min 47 s and 896.4 CPU-minutes; the iq sweeps four at a time at nice 5 came after run K (pending iq-cost, ilfd-cost, loop-cost, block-bench-cost; docs/failures.md, CI items); figures in the README |
| R32 | (1 + m)/m of 3 needed a tail that cuts off | injection as strong as the tail allows through 7 µm MIMs; the bench prints the least tail current over the cycle | `ilfd` bench in CI run H: itail_min_pct 11.7–46.4 % | partly: under 20 % at ss 400 and tt 400 (pending ilfd-tail-floor); the floor was kept in one attempt at the cost of ss 320's lock (docs/failures.md, ilfd item 32) |
| R33 | the quadrature budget's parts did not add up | pairs at 13.8×, converters sized for delay σ (round 5) | converter alone: delay σ 0.46° over 30 instances (tt 400) against 0.25°; the `iq` split | partly: the divider's share met in the split (0.35°); pending conv-delay-sigma, iq-split-budget |
| R34 | the re-cut used up the divider's speed | current about 1.5×, loads 1.34 kΩ (÷ 1.6), no load MIM | `ilfd` bench: code 15 at ss 400 free-runs at 489.9 MHz, 22.5 % above the target (the run on 29c28f2); drawn (run J): the extraction slows the divider 14–18 % at a fixed code (code 15 at ss 400: 436.0 MHz, 9.0 % above), the rule picks code 11, and the extracted lock rows hold at ss: 15.62 / 16.56 % (320), 19.06 / 16.25 % (400) in CI run J (foyl_ilfd SIGNOFF PASS) | done |
| R35 | stronger injection loaded the ring | two lvt inverters a side on vreg inside the divider drive its coupling MIMs | each ring output sees 7.6–18.3 fF (tt .ac at 800 MHz); `ring` bench at ss: band_high 1367.8 / 1165.2 MHz at −40 / 125 °C; band rows at every corner in CI (README) | done at ss; see the README |
| R36 | the iq bench's share was below its own floor | seeds eight at a time (`signoff run -j` on every core), one tap start a seed, trim tests of a seed on the divider alone with the same draws (`alone_check`) | `iq` bench's CPU-minutes by kind (ring, trim, iq, checks); `.ci/run`'s wall time | unmet: the iq bench's trim tests stop where their lock test has failed (the same answers at tt, ss and ff; `tests/test_iq_measure.py`); pending iq-cost; figures in the README |
| RF1 | three register faults: an S = 3 override taken, two recalibrates 30 ns apart cancelled, a refused CTRL write changed fields | foyl_regs refuses S = 3 in OVR as in CTRL, a refused write changes nothing, a recalibrate is held in pclk until the reference domain has taken the one before; foyl_seq no longer drops a write in the bias wait or with standby | cal cases override_s_undefined, refused_ctrl, recal_pairs, recal_in_wake_bias, rate_in_wake_bias, recal_with_standby: each missed on the unmended RTL and passes on the mended (make cal, runs M1 and M5 of docs/design/logic.md) | done |
| PF1 | two sets an edge with slow transistors below 0 °C | masters clear faster than the reset loop (clear NMOS 1.26 µm, inverter 0.84/1.68) | pfd rows pfd_sets_min/max, pfd_sign_fb_early/late at tt, ss, ff and five crossings | done |
| R37 | the sign-off's cost shares could not hold their runs | each bench costed bottom up (docs/design/iq.md, ilfd.md, model.md, spur.md, cost.md: "Cost (R37)"); the decks' CPU from ngspice's own utime + stime (the table had counted their wall time); every ngspice run of the sign-off in one of the cores' slots, a deck's from its init (benches/slots.py, signoff/foyl.toml [spice] init), served by rank (the loop's whole run, then its points) and first ask, -j 56; one ngspice session a search (benches/ngsession.py) | CI run Q: 82 min 57 s and 615.8 CPU-minutes against 60 and 450 (run O 74 min 17 s, 561.0; run N 86 min 48 s, 665.8); the bench table against .ci/run's count; the two-core case stated in the README | unmet: pending R19-ci-budget, R31-ci-wall and the cost rows |
| R38 | the fix for model_agreement lengthened a run the ten cycles never see | the ten cycles from the settling run's filter state, the lock vctrl within 80 ppm, the drift before the step printed and required under 2 ps, q_sw in the model (benches/foyl.py, model/loop.py) | `loop` bench in CI runs L and N: tencyc_drift_ps 25.5–77.0 at the six two-run points, so no step_err_pct; tests/test_loop_judge.py, test_loop_settle_cut.py | met with R42: every two-run point at rest and model_agreement met in CI run Q (see R42) |
| R39 | the ring's re-size target asked for nothing | the plan's next step: the ring drawn in Magic Tcl | — | open |
| R40 | the quadrature detector stood before most of the error | the plan's step 7 (quadrature self-calibration) | — | open |
| R41 | chopping against I XOR Q-bar left the detector's offsets in | the plan's step 7 | — | open |
| R42 | the ten transistor cycles start with three slow states away from their running values | the settling run's ring fitted at the picked code; the ten cycles' decks with the pump enabled at the operating point (its detector reset there), a free run giving the nodes' running values (`vbi`, `vbq`, `va`, `vab` by `.ic`) and the ring's offset (vctrl and C1 moved by −Δf/(Kvco·Kreg)), two probes giving the transistors' rest (no charge a cycle) and the slope of up − dn on fb − ref, eight cycles before the step with the drift judged over the last four, the free run, probes and ten cycles at a 15 ps step (`REST_STEP`: at 25 ps the ring's period jittered from cycle to cycle at ff 400) (`start_at_rest`, benches/foyl.py; docs/design/model.md, "The ten cycles from rest") | `loop` bench in CI: tencyc_drift_ps and step_err_pct at the five two-run points (README); tests/test_loop_judge.py (running values, ring frequency, probe slope, rest pulse, a dead or busy detector, each rest deck at REST_STEP) | met: CI run Q (73a695f), every two-run point at rest (tencyc_drift_ps 0.12–0.48), model_agreement 5.40–11.62 % at its six points, foyl SIGNOFF PASS |
| R43 | block benches fed from ideal sources and loaded with lumped capacitors | the divider and tap benches: `injp`/`injn` and the tap's `in` through a copy of the ring opened before its last stage (`ring_open`, `make netlists`), driven at p2 / n2 from the ideal edge (the ring bench's own edge there, `edge_cut_ps`) with the node's whole load (next stage, couplers, dummy, tap, the divider's injection inverters, route); the tap's divider outputs through a copy of the divider's output stages, its out on psdiv's mux input; the divider, the converters and the copies on the real bias; the pfd and cp benches: ref and fb through the clock tree's and psdiv's output pairs, every logic input through the logic's output cell, the pumps' switches, the synchronisers' inputs and the regulator's input as loads, each pump on the real bias; psdiv and obuf: iclk, tap, ref and the PLL clock through copies of their drivers (the converter's and the tap's last inverters, the pad's pair), the logic's levels through its port buffer, fb on the pfd's and logic's inputs; the model's detector decks and the spur bench: ref and fb through their drivers, the logic's levels through its output cell (benches/drivers.spice); the iq bench's divider-alone trim tests: op and on through the ring's last stage cut to their load (ring_lean, as in the divider bench), at the ring's band, from p2's edge (benches/iq.py alone_circuit) (docs/design/ilfd.md, tap.md, pfd.md, cp.md, psdiv.md, obuf.md, spur.md: each changed row before and after at its corners) | the block benches in CI runs R and S (the iq bench's trim tests through the ring's stage in run S); `signoff sim` of each changed bench at tt/ss/ff before CI (the design notes); tests/test_ilfd_netlist.py (the cut), test_ilfd_measure.py (the drive's deck), test_pfd_bench.py (the pins' skew), test_psdiv_bench.py, test_iq_measure.py (the trim test's drive) | in part: every block bench's clocks and data through a driver and every bias from the bias block, the iq bench's divider-alone trim tests through the ring's last stage (docs/design/iq.md, The trim test through the ring's last stage); open: the logic's static levels in the decks that hold the blocks (`static-levels`); in CI run S (81ead66) every block bench's row met at its corners, the static phase error past its stretch limit (`static-phase-drive`), the benches' CPU down from run R (626.3 against 806.7 CPU-minutes in all; `ilfd-cost`, `block-bench-cost`, R19-ci-budget) |
