# Foyl review table

Each finding of the plan's design review (R1–R13, "Foyl design review of the plan") and each case
of the second review of the plan (issue 4, S1–S5), the test or run that shows it handled, and its
state. "Done" means the named test ran in this tree and shows it; "in block" means the fix is
built into the block and the named test is planned with the part that will run it; "pending"
names the item of `signoff/pending` that holds it.

| id | finding | fix, where | test or run that shows it | state |
|---|---|---|---|---|
| R1 | divider trimmed at the wrong frequency | trim after lock on the tap, pump held, ring at exactly twice the target | done: `ilfd` bench (tt/ss/ff × 320/400) and `loop` bench pick the code at exactly the target after the ring is set at twice it; picked code 7 in every run (fullrun of .ci/run) | done |
| R2 | trim range too small | 16 codes span ≥ 1.8× in steps ≤ 4 % | `ilfd` bench: picked code 7 at every corner and rate (never 0 or 15); span 1.57–1.85× with steps up to 4.64 % (standalone ilfd bench runs, docs/design/ilfd.md) | partly: span pending (R2-trim-span) |
| R3 | trim walk overran the lock time | bisect to each edge from the first matching code, ≤ 9 tests | `ilfd` and `loop` benches: 7 tests when every code locks (model/trim.py self-test: at most 8 over every contiguous run that holds code 8); lock_time comes with the model | rule done; lock_time pending |
| R4 | tail trim moved swing and common mode | swing ≥ 150 mV at every locking code; AC-coupled, self-biased converters | `ilfd` bench: swing_min_mv 251–467 mV over the locking codes at every corner and rate (fullrun); converters AC-coupled and replica-biased; trim_phase and trim_duty wait for the iq bench | swing done; trim rows pending |
| R5 | regulator could not be stable and fast | Miller on the pass gate, 10–20 pF on vreg, bleeder | regulator in block (Miller 1.6 pF, 10.8 pF on vreg, bleeder); scratch open-loop runs: margin 55–78°, crossover 16–45 MHz, 15.8–17.6 MHz at ss 125 °C and 0.3 mA (docs/design/reg.md); the committed bench comes with the model | partly: pending (R5-reg-bandwidth) |
| R6 | margin budget left out the sampling delay | loop.py carries e^(−sT/2) | loop.py with e^(−sT/2): the model issue | pending: model |
| R7 | model agreement compared ripple | compare phase error per reference cycle (up − dn width) | `loop` bench writes up width − dn width per reference cycle (phase_error_per_cycle.csv) and prints pe_first_ps, pe_peak_ps, pe_last_max_ps; the comparison comes with the model | measurement done; model_agreement pending |
| R8 | loss of reference caught late | `miss` in pfd tristates the pump; LOR timed in pclk | `pfd` bench: miss_on_lost_ref = 1 and lost_ref_step_mv 11.0/11.2/12.1 at tt/ss/ff with 20 µA (rows of foyl.toml); 18.1 mV at ff with 30 µA (pending R8-step-code11); LOR in pclk and the cal cases come with the RTL | partly: pending |
| R9 | lock window saw only a lagging fb | `late` on either pulse; counts apart by 2 | `pfd` bench: late_fb_early = late_fb_late = 1, late_in_lock = 0 at tt/ss/ff (rows of foyl.toml); counts apart by 2 and the cal case come with the RTL | detector done; RTL pending |
| R10 | divider slip unbudgeted and unseen | tap always on, samples I and Q into a Gray quadrant | `tap` bench: quadrant_steady = quadrant_turns = 1 at tt/ss/ff, tap always on; the drift bench is pending (drift-bench) | tap done; drift pending |
| R11 | bypass retimed on the wrong clock | glitch-free two-source switch in obuf | `obuf` bench: obuf_min_pulse_pct 49.96/48.63/49.35, obuf_switched_dead = 1 at tt/ss/ff (rows of foyl.toml) | done |
| R12 | quadrature and duty budgeted at 2.2σ | σ_quad ≤ 0.9°, σ_duty ≤ 0.37 %, m ≥ 0.5 | `ilfd` bench: m = 1.66–1.75 ≥ 0.5; the σ budget is judged by the quadrature and duty rows of the iq bench | m done; rows pending |
| R13 | CI could not hold the runs | loop from the lock vctrl, 2.5 µs; rows at 320/400 plus 360 at tt | `loop` bench runs 2.5 µs from the measured lock vctrl with codes picked on transistors; rows at 320/400 and 360 at tt; `.ci/run` prints core-minutes by bench and the total | loop run done; budget unmet: 540 core-minutes in run A (pending R13-ci-budget) |
| S1 | `miss` fired in normal lock on a late-to-early change | miss = an fb edge while dn is still set by the previous fb edge, cleared at the next ref | `pfd` bench: miss_in_lock = 0 (ref, fb, fb, ref with ±10 ps) and miss_on_lost_ref = 1 at tt/ss/ff (rows of foyl.toml) | fixed |
| S2 | trim accepted an unlocked divider | a code matches only if the count agrees and the quadrant makes no full turn | model/trim.py and the benches' lock test: count within one and drift under a quarter turn of I against the injection; the cal case of an in-range uninjected divider comes with the RTL (cal-unlockable) | fixed in the rule; cal case pending |
| S3 | slips faster than ~10 MHz unseen | slip detector clocked by the tap's own output | slip detector clocked by the tap's `out`, in the RTL (slip-at-tap-clock) | pending |
| S4 | step 5 closed the loop at an arbitrary phase | clear the PFD and release psdiv so fb's first edge lands near ref | `loop` bench: psdiv released from reset with the pump on before its first fb edge, reference 1 ns after it (pe_first_ps ≈ −1000); the sequencer's own alignment comes with the RTL (step5-alignment) | bench done; RTL pending |
| S5 | iq bench left out the tap's load | tap, psdiv and the Q dummy in iq, both tap phases | iq bench with tap, psdiv and the Q dummy, both tap phases (iq-tap-load) | pending |
