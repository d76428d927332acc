# standby: the analog off, and the wake

## What pd reaches

`pd` (the sequencer's STANDBY and OFF, `rtl/foyl_seq.sv`) now reaches the bias, the regulator,
both converters and the tap. In each converter and in the tap an inverter on vdd makes `pdb`;
every added device is static at either level of `pd` and sits off the matched path or is the same
in both converters (docs/design/cml2cmos.md and docs/design/tap.md, Power-down):

| block | cut in standby | parked |
|---|---|---|
| cml2cmos (each) | MSB (W 8 L 0.15, common to RB1 and RB2) opens the Thevenin loads' path to vss (108 µA at tt); MZa/MZb pull the slicers' self-bias nodes vba/vbb to vss, so both slicer tails are off (their 37 µA) | ap, an at vdd through RL1/RL2; o1a, o1b low through the NMOS pairs; o2a, o2b high; `out` low; the duty averages va at 0 and vab at vdd |
| tap | MSX (in series with the input inverter's NMOS) and MPX (x1 to vdd): the self-biased input inverter carries nothing, and RF none since xi follows x1 to vdd; MPB opens the vb divider (9 µA), so vb goes to vss and the preamps' pairs are off (11 µA) | x1 high, cl low, t high (MPT: the TSPC leaves t floating with cl low), yb low, `out` low, `ck` low (comparators in reset); MRi/MRq set both NAND latches, `q0` = `q1` = 0 |
| bias, regulator | as before | vreg near 0 |

The ring's dummy on `on` copies the tap's two new input devices (docs/design/ring.md).

## standby_power

`signoff sim signoff/foyl.toml standby --corner C -j 1` (folders `/work/runs/standby/sb2_C`) on
the circuit of ad1e13c (its export, device for device), against CI run Q (73a695f):

| corner | before, CI run Q (µW) | after (µW) | vreg (mV) | clk_i swing (mV) | CPU before / after (s) |
|---|---|---|---|---|---|
| tt | 1036.08 | 26.25 | 0.73 | 0.0005 | 22.0 / 9.2 |
| ss | 922.15 | 36.11 | 12.58 | 0.0005 | 25.2 / 6.3 |
| ff | 1393.73 | 27.24 | 0.08 | 0.0004 | 43.2 / 8.9 |

Every corner is under 50 µW. What is left, split at tt (a copy of the standby deck with a 0 V
source in each block's vdd, the same 13–38 ns window; scratch `/work/runs/standby/split`):
detector 2.97 µA, each output buffer 5.58 µA, regulator 0.38 µA, each converter 0.034 µA, tap
0.003 µA, bias, pump and psdiv under 0.005 µA each; 14.58 µA in all. 24 of the 26 µW are the
running reference's switching in the detector and the buffers' reference-side retiming, not
standing current. The CPU column is ngspice's own (`cpu_seconds.txt`); the after runs had
less to settle at the operating point.

**Window.** The bench's window (one reference cycle, 13–38 ns from the operating point) was
chosen on the 1 mW circuit, where it read within 1 % of four cycles from 88 ns. On this circuit
it does not: a copy of the tt deck run to 188 ns (scratch `/work/runs/standby/window`, on
ad1e13c's netlists) reads 26.07 µW over 13–38 ns and 19.55 µW over 88–188 ns, so the
one-cycle figure is a third high (the first cycle after the operating point); it over-reads, and
every corner is under 50 µW either way. The window was not changed (pending `standby-window`).

## Wake

**What the sequencer does.** Leaving STANDBY with the codes kept, the sequencer goes BIAS
(`T_BIAS`, 40 reference cycles, 1 µs) and PRESET (`T_PRESET`, 1 µs), then aligns the tap (step 3)
and closes the loop (step 5), with no band or trim search. In BIAS and PRESET `pd` = 0, `preset`
= 1, the pump and detector off, psdiv held, the outputs gated. So the converters and the tap have
2 µs to come back before the tap is read.

**The sequencer around it.** `python3 tb/cal.py` (Icarus, the logic around the plant model) on
3fdf3c8: failures 0, lock_us 22.250, and now `wake_us = 6.725`, the standby case's wake to lock
on the kept codes (the same as CI run Q's record of that case).

**Bench.** `make wake CORNER=C` (benches/wake.py; known answers `tests/test_wake_measure.py`): the
analog top (schematic netlists) with the strobe routes, the reference running; the standby levels
(the standby bench's) and the codes the sequencer keeps at 400 MHz (the loop bench's picks in CI
run Q: tt band 5 trim 8, ss band 7 trim 11, ff band 2 trim 6), from the standby operating point;
at 20 ns `pd` falls and `preset` rises. Each whole I cycle after that is judged for I's and Q's
duty and Q's next rising edge against 90°; `wake_us` runs from pd's fall to the end of the last
cycle outside 50 ± 2 % or 3°. Judged **at the converters' outputs**: in BIAS and PRESET the
output buffers are gated (`en_o` = 0), so the strobe routes' far ends carry nothing until the
loop has locked; the buffers are not powered down and add only their own delay to what the
converters give. 25 ps largest step (the loop bench's), trap.

The bench prints two times: `wake_first_us`, from pd's fall to the first 40 cycles in a row
(100 ns) inside both limits, when the converters and the tap are back; and `wake_us`, to the end of
the last cycle outside them, so that every cycle after it to the run's end is inside (none when
the run ends outside). The three runs came before `wake_first_us` was printed; theirs is the
bench's `first_back` on each run's `cycles.csv`.

| corner | wake_first_us | wake_us | run length | I / Q duty, last 100 ns (%) | quad error, last 100 ns (°) | vctrl at the run's end (V) | CPU (s) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.217 | 0.217 | 2.0 µs (the whole wait) | 49.51 / 49.50 | −0.007 | 0.998 | 1763 | benches/wake.py --corner tt (make wake's command) on ad1e13c |
| ss | 0.259 | none | 1.0 µs | 49.63 / 49.77 (means of cycles 44–55 %) | −0.20 (mean of ±16°) | 0.948 | 803 | benches/wake.py --corner ss --t-stop 1.02e-6 on ad1e13c |
| ff | 0.188 | 0.188 | 1.0 µs | 49.51 / 49.50 | −0.048 | 1.048 | 995 | benches/wake.py --corner ff --t-stop 1.02e-6 on ad1e13c |

tt: vctrl sits at 0.41 V in standby (the filter's leakage); preset brings it to vmid and vreg
follows from about 100 ns after pd's fall; the first I cycles after the ring starts are 30–90 %
duty and 10–90° off; from 0.217 µs every cycle of the remaining 1.78 µs is inside 50 ± 2 % and
3° (`cycles.csv` in the run folder). The duty averages (τ 130 ns) and the tap's AC-coupled input
come back while vreg is still rising.

ff: vctrl at 0.46 V in standby; back from 0.188 µs and held to the run's end (1 µs).

ss: vctrl sits at 1.59 V in standby (the leakage at 125 °C) and preset brings it down to vmid
(0.948 V at 1.71 V) by about 600 ns. I and Q are inside the limits from 0.259 µs (59 cycles,
279–424 ns, while vctrl passes 1.06–0.97 V), then leave them as vctrl nears vmid: I's period
alternates 2.07 / 2.68 ns and the quadrature swings ±16° to the run's end, as a divider out of
lock with the ring would (band 7 at vmid is slower than at the lock point, 1.0215 V in CI run Q;
the divider's outputs were not saved, so this is not traced). The converters and the tap came
back inside the wait; at ss the preset point itself does not hold the divider locked on the kept
trim, and a longer wait would not change that. The sequencer's step 3 locks on the tap, which
needs no divider lock, and moves vctrl to the lock point before step 5 uses I. Pending
`standby-wake-ss`; the RTL's waits are unchanged.

A wake run costs about 30 CPU-minutes at one corner for the whole 2 µs (1763 s at tt; 803 s at ss
for 1 µs), far over 3, so it is `make wake`, outside CI. ss and ff ran for 1 µs only (995 s at ff), for time: at ff the wait's last microsecond was not run.

## The rows the change can move

- **Quadrature and duty (iq).** `python3 benches/iq.py --corner tt --rate 400 --seed 0` (the
  trim sweep with no mismatch, outside signoff, so on the schematic divider), on ad1e13c and, for
  the before, on a copy of 374be1a (`/work/runs/standby/iq_s0` and `iq_s0_base`): both lock codes
  2–8 and pick code 5; trim_quad_err_deg 0.827 → 0.823, trim_quad_fall_err_deg 0.874 → 0.857,
  trim_duty_err_pct 0.727 → 0.723, the picked code's duty 49.279–49.280 → 49.279–49.282 %; every
  code's quadrature within 0.02° of before. CPU 19.7 (2 jobs) → 21.4 CPU-minutes (1 job). CI run Q
  reads 0.964° / 0.721 % / 0.906° at tt 400 on the drawn divider (codes 4–12, pick 8), which this
  run did not use. The 30 seeds were not run (about 150 CPU-minutes; a seed's draws move with the
  added devices anyway, docs/design/cml2cmos.md, Round 6).
- **The converter alone**, **the tap bench** (tt, ss, ff) and **the ring bench** (tt):
  docs/design/cml2cmos.md (Round 6), docs/design/tap.md (Power-down) and docs/design/ring.md.
  The tap bench loses quadrant_steady at ss (pending `foyl:spec:tap_quadrant_steady`).
- **The behavioural views** take `pd` and park their outputs (a scratch deck of both views:
  `out` and the tap's `out` swing 1.8 V before pd and 0 after; vdd's current 297 → 10 µA, the
  10 µA being the deck's bias source).

## Not run

The wake with a filter fully discharged (vctrl at 0 after a longer standby than the operating
point gives) and the wake on the drawn divider were not run; the wake runs hold no mismatch.
