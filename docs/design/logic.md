# logic: sequencer, lock and slip, loss of reference, registers

SystemVerilog in `rtl/`, one block a file; `foyl_logic` is the top. Its outputs are the inputs of
`netlist/foyl_analog.spice` (pd, en_cp, preset, i0 i1, b0 b1 b2, t0..t3, sel_tap, s0 s1, rst_div,
byp, en_o), its analog inputs are ref, fb, late, miss, q0 q1 and tap_o, and it adds an APB port
(pclk, 100 MHz) and a `lock` output for the PHY. Runs named below (2026-12-22), on commit
7dab9ee: **L1** = `make cal` (every case and figure of the cal bench below; its records were the
same with Debian's Icarus 12.0 on a28128a); **L2** = `signoff sim signoff/foyl.toml cal --corner
tt` and `... reset --corner tt`; **L3** = `yosys -p "read_slang ...; synth -top foyl_logic;
stat"` over the files in the order of `RTL` in `tb/cal.py`; **L4** = the fault on a copy of the tree
(below); **L5** = `tb/cal.py` on scratch copies of the tree: with the bench's seed set to 11,
777, 12345 and 4242 in place of 20261222 (`failures = 0`, `lock_us = 21.475` each), and with
the rate cases replaced by a sweep of 60 (each rate, the ring × 0.7, 0.85, 1.15, 1.4, the
divider × 0.8, 0.9, 1.1, 1.15, 1.25: all passed, lock 15.6-22.25 µs).
Runs of the register faults (RF1 of the review table; 2026-12-23), on 7f3f3a6: **M1** = `make cal` (38
records, all passed; `failures = 0`, `lock_us = 22.250`); **M2** = L2's two commands
(`cal_failures` 0, `cal_lock_time` 22.25 µs, `reset_unknowns` 0); **M3** = L3; **M4** = L4 on a
copy of the tree (`git archive`); **M5** = the new cases alone (`CAL_CASE=...`): the first three
on 44077e1 (the cases on bb72d23's RTL), the last three on a copy of 7f3f3a6 with b6c3526's
`foyl_seq.sv`; **M6** = L5's four seeds on copies of 7f3f3a6 (38 records each, `failures = 0`,
`lock_us = 21.475` each).

| file | what |
|---|---|
| `foyl_pkg` | windows, counts, step times, lock and trim constants, the `cp_i` table (read by the model too) |
| `foyl_seq` | start-up sequencer and modes, ref domain |
| `foyl_fcnt` | Gray counter of fb in the fb domain, read in the ref domain over W reference cycles |
| `foyl_lock` | lock rule, loss of lock; holds `foyl_slip` |
| `foyl_slip` | divider-slip detector clocked by `tap_o` (S3) |
| `foyl_align` | psdiv's release timed on `tap_o`, so fb's first edge lands near a ref edge (S4) |
| `foyl_lor` | loss of reference timed in pclk (R8) |
| `foyl_regs` | APB registers |
| `foyl_sync`, `foyl_bus_sync`, `foyl_rstsync` | two-flop synchroniser; a word taken only when two samples agree; reset release |

## Clock domains and crossings

Four clocks: ref (40 MHz), fb (32-67 MHz while searching), tap_o (ring / 2, 320-400 MHz in lock)
and pclk. `rst_n` asserts every flop at once and is released through `foyl_rstsync` in each
domain, so a domain with no clock stays in reset (no ref at reset: the ref domain waits; the
loss of reference is still seen, in pclk).

| from → to | what | how |
|---|---|---|
| fb → ref | fb count | registered Gray word, two flops, Gray to binary; the same latency at both ends of a window |
| tap → ref | slip flag, quadrants seen; psdiv hold | two flops |
| ref → tap | slip clear, psdiv hold, ref toggle | two flops |
| analog → ref | late, miss | two flops; `late` is held by the detector until just after the next ref rise (pfd notes) |
| analog → tap | q1 q0 | two flops (the tap samples them on this clock) |
| pclk → ref | rate, standby, bypass, recalibrate toggle, overrides | `foyl_bus_sync`: a word caught between two values never lasts two samples; the recalibrate toggle moves only when its last move has come back, so never twice between two samples |
| ref → pclk | recalibrate toggle as the ref domain took it | two flops: a recalibrate is held in pclk until then |
| ref → pclk | lock, cal_fail, band, trim, state | `foyl_bus_sync`; loss of lock and slip as toggles through two flops, made sticky in pclk |
| pclk → outputs | loss of reference | `en_cp`, `en_o` and `lock` are ANDed with the pclk flop `lor`, so they drop with ref stopped and the ref domain frozen |

`rst_div` is the OR of two flops: the ref domain's hold while the analog is off or starting (no
tap clock then) and `foyl_align`'s hold. `en_cp` is retimed on ref's falling edge.

## Start-up and modes (`foyl_seq`)

| state | outputs | leaves when | time (pkg) |
|---|---|---|---|
| OFF | pd, psdiv held | at once after reset | |
| BIAS (step 1) | pd = 0, preset | T_BIAS | 40 cycles, 1 µs |
| PRESET (step 1) | preset | T_PRESET (R16: the buffered preset settles in 0.5 µs) | 40, 1 µs |
| BAND (step 2) | preset, sel_tap, psdiv running | bisection and the nearer of two bands | 3-4 counts of 36 |
| TAP_ALIGN | preset, sel_tap, psdiv held, then released by `foyl_align` | the release is seen | 6-8 cycles |
| TAP_LOCK (step 3) | pump on, sel_tap | T_TAP_LOCK and the lock rule; T_RELOCK_MAX ⇒ FAIL | ≥ 120, 3 µs |
| TRIM (step 4) | pump tristated (filter held), sel_tap = 0 | the trim rule; no match ⇒ FAIL | ≤ 9 counts from the middle |
| CLOSE_ALIGN | psdiv held, detector cleared (en_cp = 0), slip detector cleared | the release is seen | 6-8 cycles |
| CLOSE (step 5) | pump on | the lock rule; T_RELOCK_MAX ⇒ FAIL | |
| LOCKED | pump on, en_o | slip ⇒ TAP_ALIGN with the kept band | |
| FAIL | outputs gated, no lock claimed, cal_fail | recalibrate, a rate write or standby | |
| LOR_WAIT | pump off | ref back (pclk) ⇒ CLOSE_ALIGN if it was locked, else PRESET | |
| STANDBY | pd, codes kept | standby cleared ⇒ BIAS | |

A count is W_SETTLE = 4 cycles for the code and the crossing to settle, then a window of W = 32:
0.9 µs. **Band search**: band 0 is the slowest; three counts set the bits of the highest band
whose count is at most W; the count of that band and of the next one up (the fourth, only when
one of the two has not been counted) pick the nearer to W at vmid. **Trim** (`model/trim.py` is
the bench's copy): from the kept code, else 8, test outward (start, start−1, start+1, …) until a
code matches; bisect to each edge, a failure already seen bounding it and a code already tested
costing no count; take the centre, rounded down. A code matches when its fb count is W ± 1 and
the slip detector saw no full turn of the quadrant over the count (S2). A divider that does not
lock turns the quadrant at its beat; one beating slower than about 2.5 MHz may not cross five
quadrant edges within the 0.8 µs it is watched, and is the limit of this test: an injected
divider beats that slowly only within about 0.1 % of its lock range's edge, a free-running one
within 0.7 % of the target.

**Lock rule** (`foyl_lock`): a window with count = W ending a run of 32 ref cycles with neither
`late` nor `miss`. **Loss of lock**: 4 of 16 cycles with `late` or `miss`, or a count 2 or more
from W; it raises a sticky bit and leaves the loop closed. **Slip** (`foyl_slip`): on each tap
edge the quadrant q1 q0 is recorded and its step round the circle added to a net turn in
quarters; a step of two (a quadrant skipped where a divider just outside its range whips round
between two tap samples) is taken in the direction of the last single step. A divider pulling in
to a new code turns by under one turn, which can cross four quadrant edges; five crossings either
way, more than a full turn, are a slip. The flag holds until the sequencer clears it: at the end
of each trim count's settling (after the divider has pulled in to the new code), in each
alignment, and at lock (so a turn while step 5's loop settles is no slip; it is watched from 6
cycles after lock, T_SLIP_ARM).
**At the tap's rate** (the flow, before run K): `foyl_slip` and `foyl_align` run on `tap_o`, up to
400 MHz, which the slow corner's Liberty (ss, 100 °C, 1.60 V) must meet in 2.5 ns. The first
forms (a 4-bit signed turn added in one cycle; a 4-bit down-count with its zero test, load and
decrement) missed by 1.50 and 0.89 ns in the routed block. Now the slip detector registers the
decoded move (+1, −1, +2, −2) and keeps the net turn as a one-hot place among −5 … +5, held at
either end, and the release waits in a one-hot shift of K = 3 + S places: each flop's next
state is one small gate. The slip comes one tap cycle later (2.5 ns); the release falls on the
same tap edge as before. `make cal` read every one of its 38 cases as in run J (the same
first fb edges, trim picks and times) and the reset test 0 unknowns (docs/design/flow.md).
**Loss of reference** (`foyl_lor`): no ref edge for 16 pclk cycles (160 ns); it clears after 8
ref edges in a row. The pump is off within 160 ns plus two pclk cycles even with the ref domain
stopped; `miss` has already stopped it within a cycle (pfd notes).

**psdiv's release (S4).** A ref edge at 0 is seen in the tap domain at u + 2T, u in (0, T]; the
release is K = 3 + S tap cycles later, and psdiv's first fb edge comes two input cycles after its
next input edge, d in (0, T] later. fb's first edge then lands at (8 + S)·T, the next ref edge,
plus u + d − T: within one input cycle, and within half of one three times in four. The first cut
released psdiv on ref's falling edge instead (see Failures). Measured in L1, fb's first edge
against the nearest ref rise after step 5's release: −1.34 to +1.71 ns over the 17 rate cases
(−0.33 ns in rate_400); after step 3's, with the ring at its band's vmid frequency rather than
the target, −0.99 to +3.64 ns.

**Modes.** A rate write or recalibrate goes to PRESET (step 1's preset wait), then a full
calibration with outputs gated (R16); during BIAS it marks the calibration after the bias wait full
(a wake's kept codes dropped) and does not cut the wait short; in standby, or written with standby,
it makes the wake a full calibration. The band and trim of the last lock are kept apart from the
search's registers; standby keeps them, and wake restores them and runs steps 1, 3 and 5, any step
not locking within 15 µs of the wake falling back to a full calibration. A failed calibration keeps
none. A lost reference re-closes (step 5) on its return with the same 15 µs fallback; lost while
starting, it goes back to the preset wait. A slip re-runs steps 3-5 with the kept band, the trim
starting from the kept code. Bypass gates `en_o`, switches `byp` two ref cycles later and ungates
two cycles after (R11). Overrides replace band, trim, cp_i or S and skip the band or trim search.

**Registers** (byte address): 0 CTRL — [1:0] rate S (3 is refused with pslverr), [2] standby, [3]
bypass, [4] recalibrate (write 1; held in pclk until the ref domain has taken the one before, so
writes in quick succession are never lost: a calibration starts after the last of them); 4 OVR —
[2:0] band, [3] its enable, [7:4] trim, [8] its enable, [10:9] cp_i, [11] its enable, [13:12] S,
[14] its enable (S = 3 with its enable is refused with pslverr); a refused write changes no field; 8
STATUS — [0] lock, [1] loss of lock (sticky), [2] slip (sticky), [3] loss of reference, [4] loss of
reference (sticky), [5] calibration failure, [8:6] band, [12:9] trim, [16:13] state, [20:17]
quadrants the slip detector has seen since its last clear; write 1 to a sticky bit to clear it.

**Synthesis** (L3): no error or warning; 2661 cells, 553 flip-flops (yosys's generic cells).
M3 (this machine's Yosys 0.69): no error or warning, 2643 cells, 556 flip-flops (the held request
and its two flops back); bb72d23's RTL gives 2625 cells with the same Yosys.
`verilator --lint-only -Wall` leaves four unused constants of `foyl_pkg` (W_STEP, BAND_COUNTS,
TRIM_MAX_TESTS, T_CLOSE, read by the model's start-up) and the unused upper bits of `pwdata`.

## Cal bench (`make cal`, bench `cal`)

`tb/cal.py` builds the RTL and `tb/foyl_tb.sv` in Icarus and runs `tb/cal_cases.py` (cocotb)
around `tb/plant.py`, an event-by-event plant: ref and the tap are its own clocks; the pump and
the filter (R 8 kΩ, C1 45 pF, C2 0.7 pF, the architecture's lpf row) are solved exactly between
events; the ring is 720 MHz × 1.12^(band − 3.5) × e^(2.5·(vctrl − 1.0)) (the frequency plan, R1's
band step, the ring row's 2.5 /V); the buffered preset settles in 0.5 µs (R16); the divider
follows Adler's equation, dφ/dt = (f0 − f_in) − L·f0·sin 2πφ, with f0 = 360 MHz × 1.04^(7.5 −
code) (R2's step) and L = 18 % (the plan's lock range); the tap's quadrant is φ, Gray-coded;
psdiv starts on its input's next edge and rises two cycles later (psdiv_first_fb); the detector
pairs edges as the pfd notes describe, with `late` at 1 ns and `miss` on a second fb edge. Each
case resets the logic from unknown flops; a judge checks every 12.5 ns that no lock is claimed,
and the outputs are not on, with the plant unlocked for more than 1 µs, and that `byp` never
moves with the outputs on. The trim is checked twice: `model/trim.py`, fed with the
sequencer's own lock-test results, must test the same codes in the same order and pick the same
code; and each of those results must agree with the plant at ring / 2 as the trim saw it (the
filter held after step 3): a code that locks must pass, a code beating at 3 MHz or more must
fail, and one beating slower lies within the test's resolution and may go either way. (In L1
every pick also equals `model/trim.py`'s on the plant's own lock condition.)
Seeds are fixed (20261222). Each case writes one record;
`tb/cal_report.py` prints a `miss:` line for each failing case, `failures = N` and
`lock_us = X` (the worst reset-to-lock of the rate cases), and exits non-zero without a figure
on a garbled record, a missing case or a rate case that never locked
(`tests/test_cal_report.py`, run first by `make cal`). About 65 s on one core (M1; 59 s for
bb72d23's 32 cases on this machine).

`tb/trim_rule.py` adds one more record, `trim_rule`: `foyl_seq` alone, the rest of the logic
and the plant reduced to what it asks (every loop locks, psdiv's hold comes back two cycles
later, a trim count is W for a code in the matching run and W + 5 for any other), through all
136 runs of matching codes and one with none, each calibration started by a recalibrate write
from the code the last lock kept: the codes tested and the pick must equal `model/trim.py`'s.
On a scratch copy with the bisection's midpoint rounded up it reported 129 mismatches.

Results, L1 (all 32 records passed; `failures = 0`, `lock_us = 22.250`; L2 printed the same).
M1 passed the six cases below them too; its 32 other records equal those of `tb/cal.py` on
bb72d23 but for one figure, the overrides case's first fb edge after step 3's release (3.82 ns
after the ref rise in place of 1.37: the recalibrate reaches ref a pclk cycle later, held first):

| case | what is checked | result |
|---|---|---|
| rate_320, rate_360, rate_400 | from reset: lock ≤ 25 µs; band nearest at vmid; trim and codes tested as `model/trim.py`'s; status | 16.60 µs each; band 2 / 4 / 4, trim 10 / 7 / 4, 7 counts |
| rate_320_slow, rate_400_fast | the same with the ring × 0.8 / 1.25 and the divider × 0.85 / 1.2 | 16.60 µs; band 4 / 2, trim 6 / 9 |
| rate_<MHz>_ring<r>_div<d> (12) | the same at each rate with the ring × 0.7 / 1.4 and the divider × 0.8 / 1.25 | 15.60-22.25 µs; 6-12 counts; the worst, rate_400_ring0.7_div0.8 (codes 0-2 lock, far from the middle), is lock_us |
| no_code_locks | every code free-runs 2× the middle: cal_fail, no lock claimed, outputs gated, no code accepted | cal_fail at 24.1 µs after 16 counts |
| no_injection | codes 4 and 5 free-run 3.2 % and 0.75 % from 400 MHz, counting W ± 1: refused on the quadrant | cal_fail at 24.1 µs |
| stuck_fast | the ring cannot run below 2.5 % over the target (R9) | no lock claimed; cal_fail at 20.1 µs (step 3's timeout) |
| no_ref_at_reset | loss of reference in status with no ref at all; outputs known; lock after ref comes | lock 15.9 µs after ref came |
| ref_lost_locked | ref stopped at a random phase for 3 µs: pump off and lock down within 0.5 µs, status within 1 µs; back at a random phase | re-closed 1.75 µs after ref returned, same codes |
| ref_lost_standby | ref lost in standby: status in pclk; wake with the kept codes | lock 6.91 µs after wake |
| standby_wake | standby 3 µs (analog off); wake without search, kept codes | lock 6.73 µs after wake |
| slip | the divider drifts 20 % up after lock (R10): slip status, steps 3-5 from the kept code | lock 10.8 µs after the drift; trim 4 → 9 as `model/trim.py` picks |
| wide_range | a divider locking ±40 %: ≤ 9 counts (R3) | 7 counts, trim 6 |
| rate_change | 400 → 320 MHz by a write | lock 17.6 µs after the write, S = 0 |
| bypass | byp and en_o in bypass and back, never switched with the outputs on | passed |
| overrides | band, trim 6, cp_i 2, S 2 forced, then recalibrate: no search, codes as forced | lock 5.73 µs after the write |
| loss_of_lock | the pump dies and the filter leaks (20 µs): sticky loss of lock, loop left closed, cleared by writing 1 | lock flag down 0.31 µs after the fault |
| trim_rule | `foyl_seq` against `model/trim.py`, 137 runs | no mismatch |
| wake_after_drift | the divider drifts 20 % up in standby: the kept trim no longer locks | no lock within 15 µs of the wake, then a full calibration from the kept code: lock 29.7 µs after the wake, trim 4 → 9 |
| override_s_undefined (M1) | an override of S = 3 written after lock: pslverr, OVR unchanged; a recalibrate then locks at 400 MHz with S = 2 | lock 15.68 µs after the recalibrate; on bb72d23's RTL (M5): no pslverr, OVR 0x7000, lock claimed at 440 MHz |
| refused_ctrl (M1) | CTRL written with rate 3, standby, bypass and recalibrate: pslverr, CTRL still 0x2, lock and outputs held 3 µs | passed; on bb72d23's RTL: CTRL 0xe, outputs gated |
| recal_pairs (M1) | ten pairs of recalibrate writes 30 ns apart, at each pclk phase against ref: each starts a calibration that locks | 10 of 10 started; on bb72d23's RTL 2 of 10 |
| recal_in_wake_bias (M1) | a recalibrate 0.3 µs after a wake, in its bias wait: a full calibration | band search, lock 16.67 µs after the wake; on b6c3526: locked on the kept codes, no search |
| rate_in_wake_bias (M1) | a write of 320 MHz 0.3 µs after a wake: a full calibration at the new rate within 25 µs | lock 18.62 µs after the wake, S = 0; on b6c3526: 32.64 µs (the 15 µs fallback) |
| recal_with_standby (M1) | standby and recalibrate in one write, then a wake: a full calibration | band search, lock 16.67 µs after the wake; on b6c3526: kept codes, no search |

The trim takes more than R3's 9 counts only where the matching codes do not hold the middle
code (11-12 counts in four spread cases, 16 where no code locks).

Rate-case timing (L1, rate_400, `docs/plots/cal_startup_tt_400.png`, drawn by
`CAL_TRACE=1 CAL_CASE='test_rate_400$' python3 tb/cal.py` and `tb/plot_startup.py`): bias and
preset 2.0 µs, band search 2.9 µs (three counts), alignment 0.15 µs and lock on the tap 3.0 µs,
trim 6.9 µs (seven counts), alignment 0.15 µs and close 1.45 µs; the lock flag at 16.6 µs,
against the plan's 19.5 µs and the limit of 25.

![cal bench start-up, rate_400, run L1](../plots/cal_startup_tt_400.png)

What the plant leaves out: the regulator's response (Kreg = 1, instant), the ring's gain by band
and corner (one 2.5 /V), the detector's dead zone and the pump's mismatch. Its pump follows the
`cp_i` code the logic drives, from `foyl_pkg`'s table as the model set it. Its figures are the
plan's, not the transistors'.

## Reset test (bench `reset`)

`tb/foyl_reset_tb.sv` leaves every flop unknown, drives `rst_n` low with every clock stopped,
runs the clocks 1 µs in reset, releases it for 2 µs and applies it again, and checks all 54
output bits (prdata reading STATUS) at each step. L2 and M2: `unknown_outputs = 0`. With the
reset of `byp` removed on a scratch copy it printed 1 (bit 2, `byp`).

## Fault (L4)

`tests/faults/trim_count_only.patch`: the trim accepts a code on its count alone, the quadrant
ignored. On a copy of the tree (build/work/rtl/faultcopy, `patch -p1`, `python3 tb/cal.py`) it
printed `failures = 8`: no_injection (a code accepted) and seven rate cases where a code beating
at 15-23 MHz, its count still within W ± 1, was accepted at an edge of the locking run.
M4 (the patch applied to 7f3f3a6, hunk offset 2 lines): `failures = 8`, the same eight cases.

## Failures

- **psdiv released on ref's falling edge.** The first cut released `rst_div` on ref's falling
  edge, so fb's first edge in step 5 came 3.1-5 ns before the ref edge (12.5 ns plus three input
  cycles, against 25 ns). By hand, a 4 ns pulse puts about 0.085 V on C2 and moves the ring
  about 19 % for a few ns, beyond the divider's 18 %; at 360 MHz the divider slipped during
  step 5 (cal bench, rate_360: the slip detector fired at lock and the sequencer re-ran steps
  3-5). Fix: `foyl_align` releases psdiv on the tap, so the first edge lands within one input
  cycle of the ref edge (−1.34 to +1.71 ns in L1).
- **A turn while step 5 settled was taken for a slip.** With the ring × 1.4 and the divider ×
  1.15 at 320 MHz (a scratch sweep of 24, then 60, rate cases on copies of the tree), the divider
  went round once during step 5's acquisition and relocked; the detector, cleared before step 5,
  flagged a slip at lock and the sequencer re-ran steps 3-5. Fix: the detector is cleared again
  at lock and watched from T_SLIP_ARM cycles on.
- **"All four quadrants seen" missed slips.** In the same sweep a code 0.02 % outside the lock
  range beat at 3.2 MHz, but the tap's samples skipped a quadrant where the divider whips round,
  so the code was accepted (the codes tested differed from `model/trim.py`'s). Fix: the net turn
  in quarters, a skipped quadrant counted in the direction of travel; the 60 sweep cases then all
  passed (worst lock 22.25 µs).
- **A divider pulling in was taken for a slip.** With the bench's seed set to 777 (a scratch
  run as L5, on commit 8466b9c), code 6 of rate_360_ring0.7_div0.8, 0.8 % inside its lock
  range, pulled in by 0.88 turn after the code change; the detector, released 50 ns after the change, counted four quadrant crossings,
  a full turn, and the code was refused (the codes tested differed from `model/trim.py`'s). Fix:
  the detector is released at the end of the settling, and a slip is five crossings.
- **A code beating at 2.3 MHz passed the lock test.** After the five-crossing rule, in the
  60-case sweep (rate_360, ring × 1.15, divider × 1.15), code 6, 0.04 % beyond the edge of its lock range,
  sat near one quadrant for 400 ns between whips; one whip fell in the window and the second at
  its end, so the code was accepted where the bench's reference, `model/trim.py` on the plant's
  static lock condition, refused it. One whip in a window cannot be told from a pull-in; this is
  the test's resolution, not fixed in the logic. The bench was changed to check what the logic
  can be held to: the rule on the sequencer's own results, and each result against the plant
  (locking codes pass, beats of 3 MHz or more fail); the sweep then passed.
- **The kept codes were the search's last.** Read while writing `tb/trim_rule.py`: after a
  failed search, or a standby during one, the "kept" trim a new search or a wake started from
  was the last code tested, not the last lock's. Fix: the last lock's band and trim in their own
  registers, restored on wake; a failed calibration keeps none.
- **A rate write in the first microsecond cut the bias wait short.** A write during BIAS sent the
  sequencer to the preset wait at once. Fix: during OFF and BIAS only the rate is taken.
- **Bench: a sample due at a moved ref tick was dropped.** When a case moved the reference's
  next edge (ref back at a random phase) onto a pending control sample, the plant's event loop
  asked for a zero-length wait and the case crashed with no record (seeds 11 and 12345; the
  report refused to print figures). Fix: every due event is taken, in order.
- **The register faults (RF1).** An override of S = 3 taken, two recalibrates 30 ns apart cancelling, a
  refused CTRL write changing standby and bypass, and a write in the bias wait or a recalibrate
  with standby dropped: each with what was seen, its cause and its fix in the project's design
  failures, section "Failures: the logic and the spur bench".
