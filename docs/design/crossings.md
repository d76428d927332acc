# Crossings of the specification's ranges, and the drift bench

## Crossings

The specification's three corners pair slow transistors with high resistors and capacitors, the
low supply and 125 C, and fast transistors with low ones, the high supply and -40 C. The
specification's ranges (1.8 V +-5 %, -40 to 125 C, the kit's process, resistor and capacitor
corners) allow four more pairings, which the corners do not hold, and one more point is run
between the slow crossing and the slow corner:

| Crossing | Process | R, C | vdd | temp | Why |
|---|---|---|---|---|---|
| ss_cold | ss | high | 1.71 V | -40 C | slow and cold: the least overdrive (thresholds highest) |
| ss_zero | ss | high | 1.71 V | 0 C | slow at 0 C, between ss_cold and the slow corner's 125 C: where the detector's reset race (docs/failures.md, pfd, cp, lpf item 19) came and went |
| ff_hot_lowv | ff | low | 1.71 V | 125 C | fast and hot at the low supply |
| ss_rc_low | ss | low | 1.71 V | 125 C | slow transistors with low resistors and capacitors (the slow corner's supply and temperature) |
| ff_rc_high | ff | high | 1.89 V | -40 C | fast transistors with high resistors and capacitors (the fast corner's supply and temperature) |

`make crossings` runs each block's own bench of `signoff/foyl.toml` once at each crossing, through
the configuration `benches/crossings.toml` (which includes `signoff/foyl.toml` and adds the five
corners; it is not under `signoff/`, so CI does not run it), one `signoff sim` a bench and a
crossing, `--at temp=` the crossing's own temperature (the ring's and regulator's rows otherwise
sweep -40 and 125 C, or -40, 27 and 125 C, at each corner), and the divider at 400 MHz alone
(`--at rate=400`). The limits are the rows' own. Every bench that holds the divider simulates its
extraction (each run folder's `cells.spice` reads "* The cells of bench NAME" and then "* ilfd, extracted by the project"); signoff's row text
says "on the schematic" for all of them, the label fault already listed as `values-netlist-label`.
The converter (`cml2cmos`) has no bench of its own in the configuration (its mismatch script,
`benches/cml2cmos_mm.py`, knows the three named corners only), so it is seen here only inside the
ring, divider and regulator benches. The table below is written by `benches/crossings.py` from the
runs' logs (`build/crossings/`); a missed row is marked MISSED, and a block the run left out
(`make crossings CROSS_BENCHES=...`) has no rows.

<!-- make crossings: from here -->

Run: make crossings (signoff sim benches/crossings.toml BENCH --corner CROSSING --at temp=T [--at rate=400] -j 1) on 40c8ab3, started 2026-12-26 15:37 UTC; the pfd rows again with the detector of this tree, its master clear widened (signoff sim benches/crossings.toml pfd --corner CROSSING --at temp=T -j 1 with xschem/pfd.sch of 18b6ed4, 2026-12-26 21:23-21:44 UTC, with other runs beside)

| Block | Row | Limit | ss -40 C 1.71 V, R/C high | ss 0 C 1.71 V, R/C high | ff 125 C 1.71 V, R/C low | ss 125 C 1.71 V, R/C low | ff -40 C 1.89 V, R/C high |
|---|---|---|---|---|---|---|---|
| ring | band_low | at most 640 | 53.5247 MHz | 70.6835 MHz | 206.503 MHz | 101.334 MHz | 188.785 MHz |
| ring | band_high | at least 800 | 1299.68 MHz | 1252.27 MHz | 1576.9 MHz | 1121.42 MHz | 1939.46 MHz |
| ring | band_overlap | at least 10 | 385.442 % | 254.987 % | 49.8398 % | 112.37 % | 114.636 % |
| ilfd | ilfd_lock_below | at least 12 | 63.12 % | 37.5 % | 14.69 % | 19.06 % | 69.06 % |
| ilfd | ilfd_lock_above | at least 12 | 15 % | 17.19 % | 19.06 % | 18.44 % | 28.75 % |
| reg | reg_bw_min | at least 20 | 40.29085 MHz | 37.63774 MHz | 30.8819 MHz | 39.23536 MHz | 40.32237 MHz |
| reg | reg_pm_min | at least 50 | 59.36435 deg | 58.01491 deg | 66.41463 deg | 57.10554 deg | 58.17614 deg |
| reg | reg_kreg_min | at least 0.95 | 0.9992446 | 0.9994891 | 0.9611 | 1.000259 | 0.9980074 |
| reg | reg_kreg_max | at most 1.05 | 0.9997487 | 0.9999932 | 0.9972502 | 1.001131 | 0.9987307 |
| pfd | pfd_reset | at least 150 | 381.6594 ps | 382.0566 ps | 294.0797 ps | 389.575 ps | 239.8646 ps |
| pfd | late_fb_early | at least 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | late_fb_late | at least 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | late_in_lock | at most 0 | 0 | 0 | 0 | 0 | 0 |
| pfd | miss_in_lock | at most 0 | 0 | 0 | 0 | 0 | 0 |
| pfd | miss_on_lost_ref | at least 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | lost_ref_step | at most 15 | 0.4956 mV | 0.3266 mV | 0.5172 mV | 0.666 mV | 0.1863 mV |
| pfd | lost_ref_step_c3 | at most 15 | 0.3884 mV | 0.4467 mV | 0.7757 mV | 1.0054 mV | 0.2833 mV |
| pfd | lost_ref_peak | at most 50 | 18.2554 mV | 27.4239 mV | 44.4596 mV | **54.5199 mV MISSED** | 19.4255 mV |
| pfd | pfd_sets_min | at least 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd_sets_max | at most 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd_sign_fb_early | at least 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd_sign_fb_late | at least 1 | 1 | 1 | 1 | 1 | 1 |
| cp | cp_mismatch_mid | at most 5 | 2.604692 % | 2.148483 % | 1.663685 % | 1.600868 % | 1.57256 % |
| cp | cp_mismatch_end | at most 10 | 2.748519 % | 2.324947 % | 1.993067 % | 1.932967 % | 1.696358 % |
| cp | cp_i_c0 | at least 13.5, at most 16.5 | **10.94172 uA MISSED** | **12.12529 uA MISSED** | **17.73762 uA MISSED** | **16.84781 uA MISSED** | **10.74258 uA MISSED** |
| cp | cp_i_c1 | at least 18, at most 22 | **14.5717 uA MISSED** | **16.14562 uA MISSED** | **23.60917 uA MISSED** | **22.42022 uA MISSED** | **14.31337 uA MISSED** |
| cp | cp_i_c2 | at least 22.5, at most 27.5 | **18.18682 uA MISSED** | **20.14801 uA MISSED** | **29.4471 uA MISSED** | **27.95376 uA MISSED** | **17.87588 uA MISSED** |
| cp | cp_i_c3 | at least 27, at most 33 | **21.79451 uA MISSED** | **24.14109 uA MISSED** | **35.26463 uA MISSED** | **33.46476 uA MISSED** | **21.43463 uA MISSED** |
| cp | cp_preset_settle | at most 5 | **73.32261 mV MISSED** | **-** (not measured: cp_preset_settle_mv is 0.066522 against at most 5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cp_preset_settle_mv"]) | 1.143534 mV | 1.115931 mV | 0.2533845 mV |
| cp | cp_off_leak | at most 1 | 0.01047035 nA | 0.01048954 nA | 0.005578037 nA | 0.06161472 nA | 0.009931566 nA |
| tap | tap_quadrant_steady | at least 1 | 1 | 1 | 1 | 1 | 1 |
| tap | tap_quadrant_turns | at least 1 | **0 MISSED** | 1 | 1 | 1 | 1 |
| tap | tap_power | at most 0.3 | 0.166735 mW | 0.169532 mW | 0.1953 mW | 0.186201 mW | 0.211777 mW |
| tap_ring | tap_ratio | at least 1.99, at most 2.01 | **0 MISSED** | **2.02041 MISSED** | 2 | 2 | 2 |
| psdiv | psdiv_ratio_s0 | at least 7.99, at most 8.01 | 8 | 8 | 8 | 8 | 8 |
| psdiv | psdiv_ratio_s1 | at least 8.99, at most 9.01 | 9.0001 | 9.00004 | 8.99999 | 9.00005 | 8.99994 |
| psdiv | psdiv_ratio_s2 | at least 9.99, at most 10.01 | 10.0002 | 10.0002 | 10.0001 | 10.0001 | 10 |
| psdiv | psdiv_ratio_tap_s0 | at least 7.99, at most 8.01 | 8.00005 | 8.00001 | 8.00001 | 8.00001 | 8.00002 |
| psdiv | psdiv_ratio_tap_s1 | at least 8.99, at most 9.01 | 8.99992 | 8.99997 | 9.00003 | 9.00003 | 9 |
| psdiv | psdiv_ratio_tap_s2 | at least 9.99, at most 10.01 | 10.0001 | 10 | 9.99993 | 10 | 10.0001 |
| psdiv | psdiv_first_fb | at least 3, at most 3 | 3 | 3 | 3 | 3 | 3 |
| obuf | obuf_min_pulse | at least 45 | 48.7383 % | 49.4307 % | 49.2459 % | 48.8415 % | 49.748 % |
| obuf | obuf_switched_dead | at least 1 | **0 MISSED** | **0 MISSED** | 1 | 1 | **0 MISSED** |
| obuf | obuf_en_low | at least 1 | 1 | 1 | 1 | 1 | 1 |
| obuf | obuf_duty_far | at least 48, at most 52 | 48.7196 % | 49.4156 % | 50.6768 % | 51.118 % | 49.7064 % |
| obuf | obuf_power | at most 1 | 0.59792 mW | 0.601124 mW | 0.625471 mW | 0.614484 mW | 0.733416 mW |

CPU time (the runs' user + system, /usr/bin/time): 270.7 CPU-minutes in all; by bench and crossing: ring ss_cold 5.6, ring ss_zero 5.0, ring ff_hot_lowv 3.6, ring ss_rc_low 4.0, ring ff_rc_high 4.2, ilfd ss_cold 27.5, ilfd ss_zero 15.9, ilfd ff_hot_lowv 15.5, ilfd ss_rc_low 14.6, ilfd ff_rc_high 20.7, reg ss_cold 0.1, reg ss_zero 0.1, reg ff_hot_lowv 0.0, reg ss_rc_low 0.1, reg ff_rc_high 0.1, pfd ss_cold 7.9, pfd ss_zero 8.2, pfd ff_hot_lowv 7.3, pfd ss_rc_low 8.1, pfd ff_rc_high 8.9, cp ss_cold 3.6, cp ss_zero 2.0, cp ff_hot_lowv 1.3, cp ss_rc_low 1.1, cp ff_rc_high 3.2, tap ss_cold 4.4, tap ss_zero 4.6, tap ff_hot_lowv 5.2, tap ss_rc_low 3.3, tap ff_rc_high 4.5, tap_ring ss_cold 9.6, tap_ring ss_zero 8.4, tap_ring ff_hot_lowv 8.5, tap_ring ss_rc_low 8.5, tap_ring ff_rc_high 9.8, psdiv ss_cold 3.6, psdiv ss_zero 3.1, psdiv ff_hot_lowv 3.5, psdiv ss_rc_low 2.8, psdiv ff_rc_high 3.5, obuf ss_cold 3.4, obuf ss_zero 3.7, obuf ff_hot_lowv 3.4, obuf ss_rc_low 3.6, obuf ff_rc_high 4.4.

<!-- make crossings: to here -->

Of 230 figures (46 rows at five crossings), 28 miss and one is not judged, each listed in
`signoff/pending` (crossings-*) and `docs/failures.md` (crossings items 1-8, pfd, cp, lpf items
17-18):

- the pump's currents at every code and crossing, 10.74-35.26 uA (the bias's spread), and its
  preset at ss -40 C, 73.3 mV left after 0.5 us against 5; at ss 0 C the preset figure, 0.0665 mV,
  is printed but not judged (signoff takes it for a unit slip);
- the detector's lost-reference peak at ss 125 C with low R/C, 54.52 mV against 50;
- the tap at ss -40 C (its quadrant turns not seen; band 0 at 54.2 MHz not divided) and at ss 0 C
  (tap_ratio 2.0204 at the top point, 1306.6 MHz in);
- obuf's switch with the PLL clock dead at the three R/C-high crossings.

The ring covers 640-800 MHz with wide overlap at every crossing; the divider locks 14.7-69.1 %
either side; the regulator, the pump's mismatch and leak, and psdiv hold. The detector's pfd rows
in the table are the detector as it stands, run again on their own after the whole run (the Run
line): one set of each flip-flop a reference edge and the net pulse's sign following fb - ref at
all five crossings. The spur bench at ss -40 C (`signoff sim benches/crossings.toml spur --corner
ss_cold --at temp=-40 -j 1`, the same cells) reads -88.5 / -76.7 / -85.4 dBc and a static phase
error of 29.5 / 36.0 / 27.7 ps at 320 / 360 / 400 MHz.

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
