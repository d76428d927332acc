# Foyl review table

Each finding of the plan's design review (R1–R13, "Foyl design review of the plan", first round;
R14–R25, its second round on the first transistor loop) and each case of the second review of the
plan (issue 4, S1–S5), the test or run that shows it handled, and its state. "Done" means the named test ran in this tree and shows it; "in block" means the fix is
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
| R10 | divider slip unbudgeted and unseen | tap always on, samples I and Q into a Gray quadrant | `tap` bench: quadrant_steady = quadrant_turns = 1 at tt/ss/ff, tap always on; the drift bench is pending (drift-bench) | tap done; drift pending |
| R11 | bypass retimed on the wrong clock | glitch-free two-source switch in obuf | `obuf` bench: obuf_min_pulse_pct 49.96/48.63/49.35, obuf_switched_dead = 1 at tt/ss/ff (rows of foyl.toml) | done |
| R12 | quadrature and duty budgeted at 2.2σ | σ_quad ≤ 0.9°, σ_duty ≤ 0.37 %, m ≥ 0.5 | `ilfd` bench: m = 1.66–1.75 ≥ 0.5; the σ budget is judged by the quadrature and duty rows of the iq bench | m done; rows pending |
| R13 | CI could not hold the runs | loop from the lock vctrl, 2.5 µs; rows at 320/400 plus 360 at tt | superseded by R19, R24, R25 | see R19 |
| S1 | `miss` fired in normal lock on a late-to-early change | miss = an fb edge while dn is still set by the previous fb edge, cleared at the next ref | `pfd` bench: miss_in_lock = 0 (ref, fb, fb, ref with ±10 ps) and miss_on_lost_ref = 1 at tt/ss/ff (rows of foyl.toml) | fixed |
| S2 | trim accepted an unlocked divider | a code matches only if the count agrees and the quadrant makes no full turn | `model/trim.py` `lock_test`, used by the `ilfd` and `loop` benches (`tests/test_ilfd_measure.py`); the RTL's trim: cal cases no_code_locks and no_injection end in cal_fail with no lock claimed (`make cal`, L1 of docs/design/logic.md); the planted fault `tests/faults/trim_count_only.patch` is caught by cal_failures | done |
| S3 | slips faster than ~10 MHz unseen | slip detector clocked by the tap's own output | `rtl/foyl_slip.sv` on `tap_o`; cal cases slip and wake_after_drift (L1) | done |
| S4 | step 5 closed the loop at an arbitrary phase | clear the PFD and release psdiv so fb's first edge lands near ref | `rtl/foyl_align.sv` releases psdiv on a tap edge: fb's first edge within −1.34 to +1.71 ns of ref over the rate cases (L1); the loop bench starts the reference on psdiv's first fb edge | done |
| S5 | iq bench left out the tap's load | tap, psdiv and the Q dummy in iq, both tap phases | `iq` bench: reg, ring, ilfd, both converters, tap, psdiv, the Q dummy, both obufs and routes, each seed in both tap phases (docs/design/iq.md) | done (figures: README) |
| R14 | the divider was a static divider, not an injection-locked ring | DC tails from a mirror, the ring AC-coupled onto their gates; trim units carrying DC and injection; junction areas | `ilfd` bench (six runs, `signoff sim ... ilfd`): free-running frequency of every code printed, after the round-4 converter and 7.8 µm MIMs, picked code 11 at ss and 8 at ff at 400 MHz (10 and 4 at 320); m 0.378–0.870 (verification runs of 2026-12-22, `signoff sim ... ilfd`, six points) | partly: m outside 0.5–0.8 at four of six runs (pending ilfd-m; four attempts in docs/failures.md, ilfd item 20) |
| R15 | quadrature followed the ring's edges | R14, and the iq bench with tap, psdiv, Q dummy, both tap phases | `iq` bench rows quadrature, duty_low, duty_high (30 seeds), trim_phase, trim_duty ; the converters' offset under mismatch, found by splitting seeds 2, 3 and 11, fixed by the round-4 differential converter: 0.99–6.13° and duty 48.29–52.19 % over 30 seeds (was 1.1–33.5°, 42.6–61.5 %) | partly: quadrature and duty_high unmet, duty_low met (signoff/pending) |
| R16 | band search before vctrl settled | a buffer of vmid drives vctrl while preset | `cp` bench row cp_preset_settle (≤ 5 mV 0.5 µs after preset from a discharged filter, tt/ss/ff); the sequencer waits for it (`foyl_seq`, cal cases) | done |
| R17 | one pump current could not hold the margin at ss | C2 ≈ 0.7 pF; the `cp_i` table by rate and band in `foyl_pkg` | `model` bench: bandwidth 1.97–2.69 MHz, margin 60.5–63.1° at every corner and rate (run M); Icp·Kvco/N spread 1.37× | done |
| R18 | the lock test could not see an open loop | lock from ref and fb edge times, the detector's pulse on both outputs in every cycle | `model/foyl.py` `judge_lock`; `tests/test_loop_judge.py` (a dead detector, one missing pulse on either output, 60 ps either side, a slipping fb) | done |
| R19 | CI could not hold seven whole-loop runs | the whole run at tt 400 alone; elsewhere the settling run and ten transistor cycles | `loop` bench: whole run at tt 400; two runs at the other six points; `.ci/run` prints CPU-minutes by bench from each run's own accounting (`benches/core_minutes.py`, `tests/test_core_minutes.py`) | see the README's CPU-minutes |
| R20 | the jitter row rested on an unmeasured ring | noise by source first; re-bias the ring only if over 15 ps | `model` bench at ss 400: 9.04 ps, the ring 3.27 ps (run M) | done: no re-bias needed |
| R21 | a lost reference still swung vctrl | measure the peak; stop the pump sooner if the divider would unlock | `pfd` bench row lost_ref_peak (≤ 50 mV) and lost_ref_step_c3 at the largest pump code ; the loop model carries the resulting pulse limit, Icp·clip(e) with the limit measured at the corner in the loop bench (`model/loop.py`, `tests/test_model_loop.py`); the behavioural view does not yet (pending pfd-limit-behav) | see docs/design/pfd.md |
| R22 | ±10 % and a 1.8× trim could not hold together | ≥ 2.5× span in steps under a quarter of the measured lock range | `ilfd` bench: span 2.61–4.15×; largest step 0.21–0.31 of the lock range | partly: step over 0.25 at ss and ff 400 (pending ilfd-step) |
| R23 | load mismatch overran the quadrature share | loads ≥ 20 µm², m near 0.8 | loads res_high_po W 2.85 L 16 (45.6 µm²); m as R14; `quadrature` row over 30 seeds | partly (m) |
| R24 | the two runs must carry the rows | whole run at tt 400; ten cycles in lock with the 1 ns step give count, sign and the model comparison | `loop` bench: power and loop_lock at tt 400 from the whole run; elsewhere locked = settling run's R18 lock and the ten cycles' count and sign, the sign judged on fb − ref edge times since the detector's pulse limit (R21) clips the pulse widths; step_err_pct over the cycles after the step, four cycles in lock before it | done (figures: README) |
| R25 | code picking cost more than the ten cycles | band search and trim tests on the ring and divider alone, short windows | `loop` bench's trim test: 100 ns settling and a 200 ns window on bias, reg, ring, ilfd, converters and tap | done |
