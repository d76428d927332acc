# Crossings of the specification's ranges, and the drift bench

## Crossings

The specification's three corners pair slow transistors with high resistors and capacitors, the
low supply and 125 C, and fast transistors with low ones, the high supply and -40 C. The
specification's ranges (1.8 V +-5 %, -40 to 125 C, the kit's process, resistor and capacitor
corners) allow four more pairings, which the corners do not hold:

| Crossing | Process | R, C | vdd | temp | Why |
|---|---|---|---|---|---|
| ss_cold | ss | high | 1.71 V | -40 C | slow and cold: the least overdrive (thresholds highest) |
| ff_hot_lowv | ff | low | 1.71 V | 125 C | fast and hot at the low supply |
| ss_rc_low | ss | low | 1.71 V | 125 C | slow transistors with low resistors and capacitors (the slow corner's supply and temperature) |
| ff_rc_high | ff | high | 1.89 V | -40 C | fast transistors with high resistors and capacitors (the fast corner's supply and temperature) |

`make crossings` runs each block's own bench of `signoff/foyl.toml` once at each crossing, through
the configuration `benches/crossings.toml` (which includes `signoff/foyl.toml` and adds the four
corners; it is not under `signoff/`, so CI does not run it), one `signoff sim` a bench and a
crossing, `--at temp=` the crossing's own temperature (the ring's and regulator's rows otherwise
sweep -40 and 125 C, or -40, 27 and 125 C, at each corner), and the divider at 400 MHz alone
(`--at rate=400`). The limits are the rows' own. Every bench that holds the divider simulates its
extraction (each run folder's `cells.spice` reads "* The cells of bench NAME" and then "* ilfd, extracted by the project"); signoff's row text
says "on the schematic" for all of them, the label fault already listed as `values-netlist-label`.
The converter (`cml2cmos`) has no bench of its own in the configuration (its mismatch script,
`benches/cml2cmos_mm.py`, knows the three named corners only), so it is seen here only inside the
ring, divider and regulator benches. The table below is written by `benches/crossings.py` from the
runs' logs (`build/crossings/`); a missed row is marked MISSED.

<!-- make crossings: from here -->

Run: make crossings (signoff sim benches/crossings.toml BENCH --corner CROSSING --at temp=T [--at rate=400] -j 1) on 569fc10 with benches/crossings.toml as committed in 6d867e5 (uncommitted during the run), 2026-12-24 02:53-03:38 UTC, 3 at a time

| Block | Row | Limit | ss -40 C 1.71 V, R/C high | ff 125 C 1.71 V, R/C low | ss 125 C 1.71 V, R/C low | ff -40 C 1.89 V, R/C high |
|---|---|---|---|---|---|---|
| ring | band_low | at most 640 | 53.7549 MHz | 206.798 MHz | 101.542 MHz | 189.273 MHz |
| ring | band_high | at least 800 | 1300.93 MHz | 1576.12 MHz | 1122.89 MHz | 1935.67 MHz |
| ring | band_overlap | at least 10 | 384.653 % | 49.7916 % | 112.506 % | 114.279 % |
| ilfd | ilfd_lock_below | at least 12 | 16.25 % | 17.19 % | 19.38 % | 61.56 % |
| ilfd | ilfd_lock_above | at least 12 | 18.12 % | 20.62 % | 20 % | 45 % |
| reg | reg_bw_min | at least 20 | 40.29085 MHz | 30.8819 MHz | 39.23536 MHz | 40.32237 MHz |
| reg | reg_pm_min | at least 50 | 59.36435 deg | 66.41463 deg | 57.10554 deg | 58.17614 deg |
| reg | reg_kreg_min | at least 0.95 | 0.9992446 | 0.9611 | 1.000259 | 0.9980074 |
| reg | reg_kreg_max | at most 1.05 | 0.9997487 | 0.9972502 | 1.001131 | 0.9987307 |
| pfd | pfd_reset | at least 150 | 375.7096 ps | 286.1495 ps | 375.5521 ps | 235.6955 ps |
| pfd | late_fb_early | at least 1 | 1 | 1 | 1 | 1 |
| pfd | late_fb_late | at least 1 | 1 | 1 | 1 | 1 |
| pfd | late_in_lock | at most 0 | 0 | 0 | 0 | 0 |
| pfd | miss_in_lock | at most 0 | 0 | 0 | 0 | 0 |
| pfd | miss_on_lost_ref | at least 1 | 1 | 1 | 1 | 1 |
| pfd | lost_ref_step | at most 15 | 0.2816 mV | 0.4412 mV | 0.6049 mV | 0.2563 mV |
| pfd | lost_ref_step_c3 | at most 15 | 0.2788 mV | 0.6603 mV | 0.9098 mV | 0.39 mV |
| pfd | lost_ref_peak | at most 50 | 20.2405 mV | 39.494 mV | **51.5051 mV MISSED** | 27.6969 mV |
| cp | cp_mismatch_mid | at most 5 | 3.175121 % | 1.262071 % | 1.218265 % | 1.591075 % |
| cp | cp_mismatch_end | at most 10 | 3.33453 % | 1.5465 % | 1.510699 % | 1.713938 % |
| cp | cp_i_c0 | at least 13.5, at most 16.5 | 14.6787 uA | 15.00916 uA | 14.9216 uA | 14.9903 uA |
| cp | cp_i_c1 | at least 18, at most 22 | 19.53706 uA | 19.98421 uA | 19.86316 uA | 19.96871 uA |
| cp | cp_i_c2 | at least 22.5, at most 27.5 | 24.36633 uA | 24.93665 uA | 24.77636 uA | 24.93268 uA |
| cp | cp_i_c3 | at least 27, at most 33 | 29.17653 uA | 29.87699 uA | 29.675 uA | 29.88945 uA |
| cp | cp_preset_settle | at most 5 | **24.61965 mV MISSED** | 1.143595 mV | 1.115674 mV | 0.2527685 mV |
| cp | cp_off_leak | at most 1 | 0.01047035 nA | 0.005578035 nA | 0.06161489 nA | 0.009931563 nA |
| tap | tap_quadrant_steady | at least 1 | **0 MISSED** | 1 | **0 MISSED** | 1 |
| tap | tap_quadrant_turns | at least 1 | 1 | 1 | 1 | 1 |
| tap | tap_ratio | at least 1.99, at most 2.01 | **0 MISSED** | 2 | 2 | 2 |
| tap | tap_power | at most 0.3 | 0.163833 mW | 0.192867 mW | 0.183243 mW | 0.207698 mW |
| psdiv | psdiv_ratio_s0 | at least 7.99, at most 8.01 | 8 | 8 | 8 | 7.99999 |
| psdiv | psdiv_ratio_s1 | at least 8.99, at most 9.01 | 8.99998 | 8.99994 | 9.00003 | 8.99997 |
| psdiv | psdiv_ratio_s2 | at least 9.99, at most 10.01 | 10.0001 | 10.0001 | 10.0001 | 10 |
| psdiv | psdiv_ratio_tap_s0 | at least 7.99, at most 8.01 | 8.00003 | 8 | 7.99999 | 8 |
| psdiv | psdiv_ratio_tap_s1 | at least 8.99, at most 9.01 | 8.99996 | 9.00003 | 9 | 9.00003 |
| psdiv | psdiv_ratio_tap_s2 | at least 9.99, at most 10.01 | 9.99996 | 10 | 10 | 10.0001 |
| psdiv | psdiv_first_fb | at least 3, at most 3 | 3 | 3 | 3 | 3 |
| obuf | obuf_min_pulse | at least 45 | 48.3125 % | 49.116 % | 48.6385 % | 49.3559 % |
| obuf | obuf_switched_dead | at least 1 | **0 MISSED** | 1 | 1 | **0 MISSED** |
| obuf | obuf_en_low | at least 1 | 1 | 1 | 1 | 1 |
| obuf | obuf_duty_far | at least 48, at most 52 | 48.306 % | 50.8432 % | 51.3464 % | 49.338 % |
| obuf | obuf_power | at most 1 | 0.535149 mW | 0.552112 mW | 0.546105 mW | 0.656149 mW |

CPU time (the runs' user + system, /usr/bin/time): 143.3 CPU-minutes in all; by bench and crossing: ring ss_cold 5.0, ring ff_hot_lowv 3.2, ring ss_rc_low 3.9, ring ff_rc_high 3.6, ilfd ss_cold 10.9, ilfd ff_hot_lowv 11.7, ilfd ss_rc_low 11.2, ilfd ff_rc_high 17.1, reg ss_cold 0.1, reg ff_hot_lowv 0.0, reg ss_rc_low 0.0, reg ff_rc_high 0.0, pfd ss_cold 7.9, pfd ff_hot_lowv 8.8, pfd ss_rc_low 9.8, pfd ff_rc_high 8.6, cp ss_cold 0.5, cp ff_hot_lowv 0.4, cp ss_rc_low 0.5, cp ff_rc_high 0.8, tap ss_cold 4.9, tap ff_hot_lowv 5.2, tap ss_rc_low 5.2, tap ff_rc_high 6.4, psdiv ss_cold 1.5, psdiv ff_hot_lowv 1.8, psdiv ss_rc_low 1.8, psdiv ff_rc_high 1.8, obuf ss_cold 2.6, obuf ff_hot_lowv 2.5, obuf ss_rc_low 2.4, obuf ff_rc_high 3.0.

<!-- make crossings: to here -->

Of 168 figures (42 rows at four crossings), 7 miss, all at the slow or the high-R/C crossings and each listed in
`signoff/pending` (crossings-*) and `docs/failures.md` (crossings items 1-5): the tap at ss -40 C
(no division of band 0 at vreg 0.8 V, where the ring runs at 56.4 MHz; a locked quadrant case not
steady) and at ss 125 C with low R/C (quadrant not steady); the pump's preset at ss -40 C (24.6 mV
left after 0.5 us against 5); obuf's switch with the PLL clock dead at both R/C-high crossings
(the fifth ref edge 3.4-3.6 ns after the bench's 550 ns); the detector's lost-reference peak at ss
125 C with low R/C (51.5 mV against 50). The ring covers 640-800 MHz with wide overlap at every
crossing, and the regulator, pump currents and mismatch, detector logic and psdiv all hold. The
divider's lock range at ff -40 C with high R/C reads 61.6 % below and 45 % above at code 9, three
times the other crossings'; its edge searches ran that far and locked, but no second measure has
looked at it.

## Drift bench (R10)

R10's case: calibration at one end of the temperature range, the part then run at the other. The
bench (`benches/drift.py`, `make drift`) takes each of ss, tt and ff at its own supply and
resistor and capacitor corner, at -40 C and at 125 C, on the drawn divider's extraction, at
400 MHz, with no mismatch:

- At each temperature, calibration as the sequencer does it: the band by the band rule at vmid
  (`benches/measure.py` band_search), the vctrl where that band makes twice the rate (lock_vctrl),
  and the trim code by the rule (`model/trim.py`) on the iq bench's divider-alone trim test (the
  divider with its converters and tap driven by an ideal pair at the ring's swing and edge,
  `benches/iq.py`). Every code's answer is taken as the rule's premise settles it (one contiguous
  run of locking codes, bounded by the failing codes the rule's bisection ran).
- Then each direction T1 -> T2: T1's band and code kept. The band's frequency at vctrl 0.8 and
  1.2 V at T2 says whether it still reaches the rate in the control window (`band_reaches`);
  where it does, vctrl is retuned to the rate (as the loop does) and, there, the kept code's lock
  test is run and every code's answer found as above, so the kept code's place in T2's locking
  run is its distance in codes from the run's nearer end (`code_place`; 0 at an end, negative
  outside). Where T1's band is the one calibration picks at T2, the point is T2's own (same band
  and rate, so the same vctrl) and is not run again; the kept code's answer is then the rule's
  premise on T2's run.

Run: `make drift` (benches/drift.py --corners ss,tt,ff --rate 400 --jobs 3) on 569fc10 with
benches/drift.py as committed in 6d867e5, 2026-12-24 03:38-04:09 UTC; 59.3 CPU-minutes, 30.2 minutes wall
(build/drift/drift.txt, drift.json).

| Corner | temp | band | vctrl | code (rule) | locking codes |
|---|---|---|---|---|---|
| ss | -40 C | 7 | 1.0191 V | 9 | 6-12 |
| ss | 125 C | 7 | 1.0207 V | 11 | 7-15 |
| tt | -40 C | 5 | 0.9866 V | 8 | 4-13 |
| tt | 125 C | 5 | 1.0186 V | 9 | 5-13 |
| ff | -40 C | 2 | 1.0778 V | 6 | 2-11 |
| ff | 125 C | 3 | 1.0739 V | 5 | 3-8 |

| Corner | Calibrated at -> run at | Kept band (T2's own) | f at vctrl 0.8 / 1.2 V, MHz | Reaches 800 MHz | vctrl at T2 | Kept code | Locks at T2 | T2's locking codes (its pick) | Margin, codes |
|---|---|---|---|---|---|---|---|---|---|
| ss | -40 -> 125 C | 7 (7) | (same band as T2's own) | yes | 1.0207 V | 9 | yes | 7-15 (11) | 2 |
| ss | 125 -> -40 C | 7 (7) | (same band as T2's own) | yes | 1.0191 V | 11 | yes | 6-12 (9) | 1 |
| tt | -40 -> 125 C | 5 (5) | (same band as T2's own) | yes | 1.0186 V | 8 | yes | 5-13 (9) | 3 |
| tt | 125 -> -40 C | 5 (5) | (same band as T2's own) | yes | 0.9866 V | 9 | yes | 4-13 (8) | 4 |
| ff | -40 -> 125 C | 2 (3) | 372 / 786 | NO | - | 6 | - | - | - |
| ff | 125 -> -40 C | 3 (2) | 403 / 1213 | yes | 0.9967 V | 5 | yes | 2-10 (6) | 3 |

Calibration picks the same band at both ends of the range at ss (7) and tt (5), and the retuned
vctrl moves by 1.6 mV (ss) and 32 mV (tt); the kept trim code locks in every one of those four
cases, 1 to 4 codes inside the other temperature's locking run. The thinnest is ss 125 -> -40 C:
code 11 against -40 C's run 6-12, one code from its end.

At ff the band moves: 2 at -40 C, 3 at 125 C. **ff -40 -> 125 C fails: band 2 at 125 C makes
371.7-785.6 MHz over vctrl 0.8-1.2 V, short of the 800 MHz that 400 MHz needs**, so the loop
cannot reach the rate on the kept band (R10's fix is that the tap sees the slip and steps 3-5,
band search included, run again; this bench does not run that). The kept code 6 was not tested
there (no point to test it at); at 125 C's own point (band 3) it lies inside the locking run 3-8.
ff 125 -> -40 C holds: band 3 reaches 800 MHz at vctrl 0.997 V, where the kept code 5 locks, 3
codes inside the run 2-10.

Not run (cost and time): 320 MHz; mismatch seeds; the whole loop at T2 (the bench stops at the
band's reach and the divider-alone lock test, as calibration's own tests do).
