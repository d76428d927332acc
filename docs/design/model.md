# model: the loop model and the `model` bench

Files: `model/loop.py` (the loop's equations), `model/noise.py` (noise by source),
`model/startup.py` (the sequencer's steps), `benches/measure.py` (the block measurements it takes
from transistors), `benches/foyl.py model` (the command bench). Known-answer tests:
`tests/test_model_loop.py`, `tests/test_model_noise.py`, `tests/test_model_startup.py`.

## The loop

    G(s) = Icp/2π · Z(s) · Kreg(s) · 2π·Kvco/s · e^(−sT/2) / N
    Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sR·C1C2/(C1 + C2)))

Kvco is d f_ring / d vreg at the lock point (Hz/V), N = 2(8 + S) ring cycles per fb cycle, T the
reference period; the sampling delay e^(−sT/2) costs π·fc/fref (design review R6). Kreg(s) is the
regulator's measured closed-loop response vreg/vctrl, its DC gain taken from the two ring runs
around the lock point and its shape from the ac run at the ring's lock current; between measured
points it is interpolated in log f, and outside them it is an error. The bandwidth is the first
unity-gain frequency of G, the margin 180° + arg G there.

**Phase step** (`loop.step_error_per_cycle(params, step_s, n_cycles)`). The loop in events: a
tristate detector and the pump in current pulses, the filter, a second-order fit of Kreg(s)
(`loop.fit_kreg`, within 5 % up to its −3 dB point) and the ring as a phase integrator, propagated
exactly between events by the matrix exponential of its state equations (`loop.state_matrices`).
Up is high from a ref edge to the next fb edge, dn from a fb edge to the next ref edge; the
phase error per reference cycle is up width − dn width within half a period of each ref edge,
as the loop bench's `judge` reads it, so the reference 1 ns late gives −1 ns in the first cycle.
`loop.step_err_pct(pe_model, pe_transistors)` is the row `model_agreement`'s figure.

**The detector's pulse limit** (design review R21). The detector ends up or dn τ after its own
edge, whatever the other input does; the flip-flops stay set until the reset, so the lagging
output still carries the reset pulse. The leading output is high min(|e| + reset, τ) and the other
for the reset, and the pump's net charge a cycle is

    Q = Icp · clip(e, −lim_dn, lim_up),   lim = τ − reset,   e = t_fb − t_ref

(`loop.simulate` with `pfd_lim_up` and `pfd_lim_dn`; without them the detector is unlimited).
The net pulse starts on the leading edge and lasts clip(|e|, lim); a cycle the limit ends is
late (the same line sets `late`), which the start-up model's lock rule counts. The loop bench
measures the limit in its own run at the corner (`measure.pfd_limit`, not read from the pfd
bench): pfd, cp at the run's code and lpf from the lock vctrl, with the top's wire loads, each
pump on its own bias, ref and fb through their drivers in the part and the logic's levels
through its output cells (R43, benches/drivers.spice), fb against ref together, 2.5 ns late and early, and 1 ns early (the step);
up and dn widths at vdd/2 in the second cycle, so lim_up = up − dn with fb 2.5 ns late and
lim_dn = dn − up with fb 2.5 ns early. `step_error_per_cycle(p, step, n, edges=True)` also gives
the model's fb − ref per cycle, the true phase error, which the pulse under-reads past the limit.
`measure.loop_params(sim, rate, band, vctrl, icode=None)` measures what it needs (two ring runs,
the pump, the filter, the regulator at the ring's current; about 40 CPU-s at tt) for the loop bench.

## The block figures (`benches/measure.py`)

| figure | how it is measured |
|---|---|
| band, lock vctrl | `band_search` at the bias's vmid, `lock_vctrl` (ring bench functions) |
| Kvco, Kreg0, ring current | `ring_gain`: two ring runs with its loads at vctrl ∓ 15 mV |
| Icp, up/dn mismatch, pump noise | `pump`: the real bias into the pump at the lock vctrl, up held on and dn held on, each on its own bias; .noise of the current into vctrl |
| R, C1, C2, filter noise | `filter_rc`: ac impedance at vctrl, Y = sC2 + sC1/(1 + sRC1) fitted within 5 %; .noise open-circuit at vctrl |
| Kreg(s), regulator margin, OTA noise | `regulator`: the real bias, a DC load on vreg (the ring's lock current, 0.3 and 3 mA), ac vreg/vctrl; the loop gain A = H/(1 − H) of a unity-feedback follower; .noise at vreg with vctrl held |
| ring ISF | `ring_isf`: 24 kicks of 0.5 fC (5 ps) into op in one 200-steps-a-cycle transient, 6 cycles apart, sweeping the cycle; each kick's phase from the rising zeros of op − on 2–5 cycles after it against the line through the four before it |
| ring noise | `ring_noise`: at 12 phases of one unkicked cycle, every node of both rings (op, on, p1, p2, n1, n2) held at its value there; .noise of the currents into op and on |
| detector on-time | `pfd_reset`: up's width with ref and fb together |

## Noise (`model/noise.py`)

Each source goes to the I clock's phase (the ring's over 2) through its own transfer function:
the ring, the regulator's OTA (vreg noise · 2πKvco/s) and the filter (its open-circuit vctrl
noise · Kreg · 2πKvco/s) through the high-pass 1/(1 + G); the pump (its noise while on, times the
detector's on-time share, referred to the reference by 2π/Icp), the reference floor
(−140 dBc/Hz) and the detector and psdiv edges through the low-pass N·G/(1 + G); the divider,
converters and buffers as a white floor after the loop. The ring's free phase noise
(Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", its sections on
cyclostationary noise and on the upconversion of 1/f noise):
for each node, S_φ(f) = [mean_x(Γ'² S_w) + mean_x(Γ'·√S_fl(f))²]/(2πf)², with Γ' = dφ/dq from the
kicks, S_w the node's white current noise at each bias point (its value at 1 GHz) and S_fl the
rest; on's Γ' is op's half a cycle on, and each ring's three nodes are taken as its output's
(3 × (op + on)). Jitter is the rms of the I clock's phase from 10 kHz to 20 MHz.

Not simulated: the divider, converter and buffer floor, and the detector and psdiv edges, are
kT/C estimates at their switching nodes (`foyl.py out_jitter`: the divider a 0.15 V sine on
13 fF, a converter vdd over 60 ps on 22 fF, the buffer the route's 350 fF at vdd over 100 ps,
pfd and psdiv four 10 fF nodes at 60 ps). They come to 0.4–0.55 ps and 0.03 ps.

## Start-up (`model/startup.py`)

The counts come from `rtl/foyl_pkg.sv` (parsed; a missing file or count fails the run): bias and
preset T_BIAS + T_PRESET; band search BAND_COUNTS × W_STEP; lock on the tap from vmid, with the
ring off twice the target by its measured frequency at vmid in the picked band, run in events
until the lock rule (LOCK_RUN cycles in a row without a pulse over 1 ns, and W + 1 fb edges over
the last W reference cycles) holds, asked from T_TAP_LOCK on; trim at its worst, TRIM_MAX_TESTS ×
W_STEP; the close after T_ALIGN, in events from the worst of three starting phases (fb three I
cycles late, and ±(T/2 − 1 ns)) until the lock rule holds.

## The `cp_i` table (R17)

With 20 µA everywhere, Icp·Kvco/N spread only 1.26× over the nine points (1802–2262 A·Hz/V), but
ss 320 MHz (band 7) ran at 3.33 MHz. The table in `foyl_pkg` (read by `foyl.py cp_code()` and
the RTL): 15 µA in bands 3–7, 20 µA in bands 0–2 (picked at ff, least gain) and in bands 6–7 at
400 MHz (ss: the wider loop holds the ring's noise). With it, Icp·Kvco/N spreads 1.37× (1508 at
ss 360 to 2062 at ff 360).

## Figures

From CI run Q (`bash .ci/run` on a clean clone of 73a695f, 2026-12-25): the model bench's nine
points, each run folder's `command.log` under `build/signoff/foyl/spec/model/` (14.8 CPU-minutes
for the nine, from the run's bench table; run O on 5fcefb8 printed every figure alike). The
table's earlier figures, run M on 2b84f30, differ from these by at most 3 % (Kvco at ff 320:
1368 MHz/V in run M, 1330 here).

| corner, rate | band | cp_i | Kvco (MHz/V) | Icp (µA) | bw (MHz) | margin (°) | lock (µs) | jitter (ps) |
|---|---|---|---|---|---|---|---|---|
| tt 320 | 3 | 15 µA | 1601 | 15.71 | 2.00 | 63.2 | 18.06 | |
| tt 360 | 4 | 15 µA | 1850 | 15.71 | 2.06 | 63.1 | 18.06 | |
| tt 400 | 5 | 15 µA | 2082 | 15.71 | 2.08 | 63.0 | 18.04 | 8.78 |
| ss 320 | 7 | 15 µA | 1857 | 14.76 | 2.56 | 61.3 | 17.89 | |
| ss 360 | 7 | 15 µA | 1851 | 14.76 | 2.27 | 62.9 | 17.96 | |
| ss 400 | 7 | 20 µA | 1840 | 19.64 | 2.69 | 60.7 | 17.86 | 9.08 |
| ff 320 | 1 | 20 µA | 1330 | 21.08 | 1.92 | 60.4 | 18.06 | |
| ff 360 | 2 | 20 µA | 1720 | 21.08 | 2.19 | 60.7 | 18.01 | |
| ff 400 | 2 | 20 µA | 1712 | 21.08 | 1.97 | 60.5 | 18.06 | 6.88 |

Rows: bandwidth 1–3 MHz, margin ≥ 50°, lock ≤ 25 µs, jitter ≤ 15 ps at ss 400: all met in run Q.
The lock time is 2 (bias, preset) + 3.6 (band search) + 3.01 (tap lock) + 8.1 (trim, worst) +
1.15–1.35 µs (close).

Jitter by source (I clock, 10 kHz–20 MHz, ps rms; run Q):

| source | ss 400 | tt 400 | ff 400 | budget |
|---|---|---|---|---|
| ring (ISF and .noise) | 3.38 | 3.21 | 2.01 | 8 |
| regulator OTA | 5.19 | 4.75 | 3.10 | 5 |
| filter resistor | 4.72 | 4.65 | 3.18 | 3 |
| pump | 4.41 | 4.56 | 4.67 | 4 |
| reference floor | 1.44 | 1.24 | 1.22 | 1 |
| pfd + psdiv (kT/C estimate) | 0.03 | 0.02 | 0.02 | 2 |
| ilfd + converters + buffers (kT/C estimate) | 0.55 | 0.47 | 0.42 | 3 |
| total (rss) | 9.08 | 8.78 | 6.88 | 11.3 |

The ring's free phase noise at ss 400 is −98 dBc/Hz at 1 MHz (−79 at 100 kHz, −118 at 10 MHz),
flicker-dominated below a few MHz; the loop's high-pass removes most of it. The regulator's OTA
and the filter resistor sit above their budget shares, which the ring's leaves room for.

Regulator (R5), from the same runs, crossover / margin of A = H/(1 − H):

| corner | 0.3 mA | 3 mA | at the ring's lock current |
|---|---|---|---|
| tt | 46.8–47.0 MHz / 55.4–55.5° | 52.9–53.0 MHz / 67.2° | 47.8–48.1 MHz / 56.6–57.3° |
| ss | 31.6–32.2 MHz / 58.5–58.8° | 37.3–37.4 MHz / 69.5–69.7° | 32.3–33.7 MHz / 59.3–60.7° |
| ff | 65.0–65.5 MHz / 54.1–54.2° | 71.5–71.9 MHz / 64.9° | 66.1–66.9 MHz / 55.5–56.1° |

Pump up/dn mismatch at the lock vctrl: 0.14–0.51 % (tt, ss), 1.10–1.21 % (ff). Filter: R 8.01 /
9.55 / 6.72 kΩ, C1 45.5 / 51.0 / 40.2 pF, C2 0.59 / 0.66 / 0.52 pF at tt / ss / ff.

The phase-noise plot and the tuning curves are `make plots` on CI run Q's run folder of the model
bench at ss 400 (its `noise_by_source.npz` and `tuning_curves.npz`; three points a band, section
"The model bench's cost (R37)"): jitter 9.08 ps, the ring 3.38, the regulator's OTA 5.19, the
filter resistor 4.72 and the pump 4.41 ps. The bench writes the noise at every 400 MHz point.
Since CI run AD the tuning curves, which no row reads, run only where plots are asked for
(`make model`): they were 166 of the 409 CPU-s of the model bench's ss 400 run in the planted
fault `lpf_r_half`, the last run of CI. `make model` draws both plots into
`build/model/CORNER_RATE/` with the data, and `make plots` runs `make model CORNER=ss RATE=400`
for the curves and redraws both into `docs/plots/`.

![phase noise by source, ss 400 MHz](../plots/phase_noise_by_source.png)
![ring tuning curves, ss](../plots/tuning_curves.png)

## Against transistors (row model_agreement)

Runs **P** (this section's figures) = `signoff sim signoff/foyl.toml loop --corner C --at rate=R
-j 1 --out build/signoff/loop_<C><R>` on commit a113949 (the model with the pulse limit, the
sign judged on edges) after `make netlists`, one at a time a point, at most two at once:
tt 400 is the whole transistor run, the others the settling run and ten transistor cycles.
The limit is measured in each run (`measure.pfd_limit`); step_err_pct compares the model's and
the transistors' up − dn per reference cycle, the quantity the row and the architecture name, as
a share of the transistors' peak. For reading, not the row: the same on the true phase error
(fb − ref edge times, edge_err_pct), and the model started from the transistors' own first
fb − ref in place of the 1 ns step (from ee0; printed by commit 838c46f's bench, or computed
from the run's saved waveforms and block logs by the scratch `build/work/loopjudge/replay.py`,
no new simulation, where the run predates it).

| corner, rate | net limit +up / −dn (ps) | first cycle up − dn / fb − ref (ps) | loop_lock | step_err_pct | without the limit | edge_err_pct | from ee0 | CPU-s |
|---|---|---|---|---|---|---|---|---|
| tt 400 (whole) | +680 / −706 | −709 / −949 | 1 | 13.6 | 41.0 | 6.7 | 11.9 (replayed) | 2157 |
| tt 320 | +680 / −707 | −708 / −1047 | 1 | 12.0 | 41.2 | 9.6 | 6.3 | 1197 |
| ss 400 | +910 / −943 | −866 / −919 | 1 | 14.8 | 15.5 | 8.9 | 13.8 | 1318 |
| ss 320 | +910 / −942 | −870 / −1001 | 1 | 8.3 | 14.9 | 8.3 | 8.3 | 1216 |
| ff 400 | +509 / −532 | −530 / −951 | 1 | **22.8** | 88.4 | 11.8 | 18.2 (replayed) | 1371 |
| ff 320 | +509 / −532 | −533 / −958 | 1 | 19.7 | 87.7 | 9.2 | 17.7 | 1215 |

"Without the limit" is the model as it was (run E's figures: 41.0–41.2 / 14.9–15.5 / 87.7–88.4 %
at tt / ss / ff), replayed against these runs' own waveforms. tt 400 and ff 400 ran on a113949,
the others on 838c46f, which adds only the from-ee0 figure. loop_lock is 1 at all six points;
at ff 400 its ten cycles now read the right sign (fb − ref −951 → −749 → … +159 ps), where the
old rule on the clipped pulse read 0. model_agreement is met at five points and missed at ff 400.

Phase error per cycle after the step at tt 400 (whole run) and ff 400 (ten cycles), ps:

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 400 transistors up − dn | −709 | −634 | −433 | −230 | −81 | 42 | 101 | 132 | 147 | 153 |
| tt 400 model up − dn | −706 | −706 | −508 | −304 | −158 | −54 | 17 | 66 | 97 | 117 |
| tt 400 transistors fb − ref | −949 | −699 | −448 | −247 | −101 | 0 | 54 | 83 | 98 | 104 |
| tt 400 model fb − ref | −1000 | −763 | −508 | −304 | −158 | −54 | 17 | 66 | 97 | 117 |
| ff 400 transistors up − dn | −530 | −531 | −467 | −312 | −138 | 6 | 100 | 149 | 182 | 195 |
| ff 400 model up − dn | −532 | −532 | −532 | −434 | −247 | −109 | −9 | 62 | 109 | 139 |
| ff 400 transistors fb − ref | −951 | −749 | −538 | −321 | −146 | −17 | 66 | 114 | 145 | 159 |
| ff 400 model fb − ref | −1000 | −826 | −638 | −434 | −247 | −109 | −9 | 62 | 109 | 139 |

![model with the pulse limit against transistors, tt 400 and ff 400 (runs P)](../plots/model_step_pulse_limit.png)

The plot is now `make plots` from the loop bench's `phase_error_per_cycle.csv` of `signoff sim
signoff/foyl.toml loop --at rate=400` at tt and at ff on 955397f (the design of
run G): step_err_pct 14.30 % (tt, whole run) and 20.93 % (ff, ten cycles), run G's figures; the
table above is runs P's.

What the runs show:
- The limit is the whole of the old disagreement at tt: 41.0 % without it, 13.6 % with it. The
  first cycle reads −709 ps on transistors and −706 ps in the model for a −949 ps edge error.
- The transistors' loop is not quite settled when the step comes (four cycles after the pump's
  enable): their first fb − ref is −949 ps at tt, −951 at ff, −1001 at ss 320, not −1000, and
  up − dn reads 35–60 ps above fb − ref near lock (cycles 6–9) (the detector's and pump's own offset, which
  the model does not have). Started from the transistors' first fb − ref the model's difference
  falls to 11.9 % at tt and 18.2 % at ff.
- At ff 400 the transistors close the edges faster than the model in the clipped cycles (202,
  211, 216 ps a cycle against 174, 188, 204 ps) with the same clipped width. The cause (after run J,
  section below): the pump's switching charge.
- At ss the 1 ns step falls on the limit's soft knee (docs/design/pfd.md, Limits): −870 ps on
  transistors, −942 ps in the clip, −892 ps in the pfd deck at −1 ns.

Run **L** (before the limit and before K_LOCK; `signoff sim ... loop --corner tt --at rate=320`,
06:35): step_err_pct 41.9 %, the first cycle −0.707 ns for a 1.025 ns gap, the pump enabled
2 ns before the step; K_LOCK's four cycles in lock since (docs/failures.md, loop bench item 4).

### The cause at ff: the pump's switching charge (after run J)

Read on CI run J's saved run folders (clean clone of 191e96c), with scratch scripts and one
scratch pump deck, no loop deck:
- **The charge inside the loop, from its own waveform** (the filter's C2·vctrl + C1·v1, v1
  integrated from the saved vctrl through R, from 5 ns before one ref edge to 5 ns before the
  next): ff 400 −11.86, −12.20, −11.61 fC in the clipped cycles 0–2, ff 320 −12.26, where the
  model puts Icp·lim_dn = 21.08 µA × 532.3 ps = 11.22 fC.
- **The rest of the chain is the model's**: the ring's gain in the run 1703 MHz/V against the
  model's 1712; vreg against the fitted Kreg(s) driven by the measured vctrl within 1–3 % of
  ∫Δvctrl in the clipped cycles; the clipped widths the model's within 3 ps; the fb − ref steps
  equal to the I clock's lead within 2 ps a cycle.
- **A pump deck** (pfd, cp, lpf and the regulator at ff 400's lock, its own real bias block):
  −12.00 fC a cycle with fb 1 ns early and −1.05 fC with fb on ref, where up − dn = −9.4 ps would
  give +0.2 fC; on an ideal 10 µA bias −11.34 fC (the earlier check's bias, which read it equal).

So the pump's charge a cycle is not Icp·(up − dn): q_sw = −0.87 fC at ff 400 comes every cycle
(the switches' injection and Idn 21.20 against Iup 20.95 µA over the reset pulse, since both
outputs pulse every cycle); the loop locks at up − dn = −q_sw/Icp = +41 ps (the transistors read
+39 to +49 ps before the step) and a clipped cycle moves 12.09 fC from that lock, not 11.22.

**A mend, written and replayed, not taken.** The model with q_sw added at each reference edge
(measured on the real bias by the pulse-limit deck) was replayed against run J's saved
per-cycle phase errors: step_err_pct ff 400 7.50 % (run J 18.71), ff 320 7.46 (19.25), tt 400
9.28 (10.46), ss 400 9.64 (11.02), but ss 320 18.16 (13.91), tt 360 21.22 (10.64) and tt 320 29.90
(19.62). Those three points' transistors are not at rest when the step comes (first fb − ref
−1047 to −1091 ps; at tt 320 fb − ref reads −25, −102, −6, −73 ps in the four cycles before it,
and fb came 36 ps earlier a cycle over the last two, against 7–11 ps at ff and ss 400): the
ten-cycle run starts at `lock_vctrl`'s point with the pump enabled 2 ns before the first edge,
and four cycles do not settle a 2 MHz loop. The old model, short of charge, hid part of that
error. The mend waits for the bench to start at rest (more cycles before the step, or a start
at the loop's own lock), which needs loop runs not made here; model_agreement
stands on run J's model, met at every point (pending `model-switching-charge`). At tt the deck's
q_sw is about 0.25 fC larger than the whole loop's own (the tt 400 whole run settles at
up − dn = +26.5 ps, the mended model at +41): not traced.

### At rest, and the switching charge in the model (R38)

The bench now (commit cf4cd6f): the lock vctrl to 80 ppm (`lock_vctrl(tol=8e-5, runs=8)`: ff 320
640.006 MHz, tt 320 640.027, tt 400 800.037, in 4 runs where 0.2 % took 2); the settling run
saves C1's voltage (`xtop.xlpf.nz`), and its state is the mean of vctrl and of C1 half a period
after each of its last ten ref edges (its behavioural psdiv moves fb by up to 13 ps from one cycle
to the next: 31.0 ps in most cycles, 18-25 in some); the ten cycles start from that state
(`.ic` on both nodes) with the pump enabled at 5 ns, the charge its enable leaves on the filter
by fb's first edge read in the alignment run and taken off the `.ic`, and the reference placed by
a probe run of one cycle so that the first up − dn is the settling run's rest. The drift before
the step (`tencyc_drift_ps`, the largest change of fb − ref from one of the four cycles to the
next) must be under 2 ps, else the bench prints `step_err_pct_not_at_rest` and no `step_err_pct`,
so the row fails rather than passes on a step from a moving loop. The model (`loop.simulate`)
carries q_sw a reference cycle and starts at its rest e = −q_sw/Icp; q_sw = −Icp · mean(up − dn)
over the ten cycles' own four cycles before the step (at tt 400, the whole run's last ten cycles).

| run | drift before the step (ps a cycle) | fb − ref before the step (ps) | step_err_pct (not at rest) | q_sw (fC) |
|---|---|---|---|---|
| ff 320, attempt 1 (77180f1) | 22.4 | 7.7, 5.1, 4.9, −17.4 | 14.76 | −0.57 |
| tt 320, attempt 1 | 116.6 | 4.0, −39.7, 76.9, 7.5 | 15.68 | −0.84 |
| ff 320, attempt 2 (cf4cd6f's decks, scratch `build/work/probe.py`) | 35.9 | −2.1, −38.0, −43.6, −44.2 | 8.77 (6.71 without q_sw) | +0.25 |
| tt 320, attempt 2 | 49.4 | −11.3, −60.7, −70.2, −65.7 | 9.75 (8.53 without q_sw) | +0.37 |
| ff 400, attempt 2 (the bench on cf4cd6f, `--two-runs --corner ff --rate 400`) | 30.3 | −0.2, −30.5, −38.1, −32.9 | 10.40 | +0.07 |
| ff 320, attempt 3 (attempt 2, eight cycles before the step) | 35.9 (5–8 over the last four) | −2.1, −38.0, −43.6, −44.2, −38.9, −32.4, −24.4, −20.8 | 10.93 (8.37 without q_sw) | +0.20 |
| tt 320, attempt 3 | 49.4 (7–10 over the last four) | −11.3, −60.7, −70.2, −65.7, −56.4, −46.4, −38.5, −31.4 | 11.07 (8.06) | +0.28 |
| ff 320, attempt 4 (attempt 2, psdiv released at 120 ns) | 24.8 | 4.4, −20.4, −31.0, −33.3 | 7.80 (6.66) | −0.06 |
| tt 400 whole run (77180f1, 2.5 us) | 126.9 | (not from rest: lock_vctrl's point) | **9.77** (the row's figure) | −0.383 (up − dn 24.4 ps at its end) |

Attempt 1: the enable 2 ns before the first edges puts 2.7–3.6 mV on vctrl. Attempt 2: enabled at
5 ns the enable leaves −0.36 / −0.22 fC (compensated within 3 µV by the probe's reading) and the
first cycle's up − dn is 26.6 / 27.0 ps against the rest's 30.6 / 27.7, but the I clock runs
1200–1900 ppm fast until the second ref edge and at its rate after it, with vreg about 0.5 mV
lower: fb − ref jumps 36–50 ps from the first cycle to the second and moves 0.6–9.5 ps a cycle
after; eight cycles before the step (attempt 3) show the loop pulling back 5–10 ps a cycle, and
psdiv released at 120 ns (attempt 4) still jumps 25 ps (docs/failures.md, loop bench items
11–14). model_agreement stays pending: no two-run
point was at rest before its step. At tt 400 the whole run with q_sw reads 9.77 %, against 6.70 %
for the model without q_sw on the same run's pe and blocks (scratch `build/work/replay400.py`,
which measures the blocks again; 10.2 % in run K): the switching charge moves this figure up,
since this run's loop is not at rest when its step comes; its first cycle −706.6 ps against
the model's −706.4, and fb − ref moved 127 ps a cycle before its step (it starts at
`lock_vctrl`'s point, not at rest: R38 asks rest of the ten cycles).

### The ten cycles from rest (R42)

R42 traced why no two-run point came to rest: at the deck's operating point the ring is stopped,
so the divider's tail-gate buffers (`vbi`, `vbq`) and the converters' duty averages (`va`,
`vab`) start away from their running values, and the behavioural ring of the settling run was
fitted at trim code 8, not at the code picked. The bench now (`start_at_rest` in
`benches/foyl.py`, known answers in `tests/test_loop_judge.py`):

- fits the settling run's ring on ring runs with the divider at the picked code
  (`measure.loop_params(..., trim=code)`);
- enables the pump at the operating point in the ten cycles' decks, its detector's two
  flip-flops reset there by `.ic` (`PFD_RESET`), and checks that up and dn stay low until the
  first edges and pulse after them: enabled during the run, at 5 ns, the pump rang vctrl by mV
  and the ring by ±6000 ppm, +200 ppm still at 100 ns; enabled at the operating point without
  the reset, the flip-flops sat at their balance and never pulsed at tt 320, tt 360 and ss 320;
- runs a free run (reference off, psdiv released at 85 ns) from the settled filter with the
  four nodes' `.ic` at half their rail (`vreg` for `vbi`, `vbq`; `vdd` for `va`, `vab`): it gives
  their running values (the mean over the reference period before fb's first edge of `vbi`,
  `vbq` and of the outputs that `va`, `vab` average), and counts the transistor ring from 60 ns
  to that edge; vctrl and C1 move by −Δf/(Kvco·Kreg) with the bench's own gains, and fb's edge,
  moved by the ring's offset, is the probes' guess;
- runs two probes of one whole cycle each, 15 ps apart at least: each gives the first cycle's
  fb − ref, up − dn and the charge the cycle left on the filter (C1·v1 + C2·vctrl). The up − dn
  that leaves no charge is the transistors' own rest, and the secant of up − dn on fb − ref
  places the reference for it. The settling run's rest only places the probes: its behavioural
  blocks rested 2–17 ps of up − dn away from the transistors';
- runs the ten cycles with eight reference cycles before the step (`K_REST`), and judges the
  drift over the last four: when psdiv starts and the detector begins to pulse, the I path's
  delay moves by a few ps (the converter's 546 → 540 → 541.5 ps at tt 320) and the loop answers
  it over the next cycles.
- makes the free run, the probes and the ten cycles at a 15 ps step (`REST_STEP`), against
  the whole run's 25: at 25 ps the transistor ring's period at ff 400 jittered by about 0.2 ps
  from one cycle to the next, and the filter's charge with it, so fb − ref wobbled 2.57 ps a
  cycle; at 15 ps that point rests.

The tries that led here are loop bench items 15–20 of docs/failures.md.

In CI run Q (`bash .ci/run` on a clean clone of 73a695f, 2026-12-25; each point's
`command.log` under `build/signoff/foyl/spec/loop/`), with run O's (5fcefb8, the ten cycles'
runs at 25 ps) beside it:

| point | tencyc_drift_ps (run O) | step_err_pct (run O) | the ten cycles' CPU-s, free run and probes with them (run O) | the point's CPU-minutes (run O) |
|---|---|---|---|---|
| tt 320 | 0.33 (0.12) | 6.95 (6.51) | 1257 (823) | 28.3 (21.5) |
| tt 360 (not a point of the row) | 0.48 (0.25) | 7.10 (6.85) | 1251 (834) | 29.5 (22.9) |
| ss 320 | 0.47 (0.59) | 11.14 (11.25) | 1137 (794) | 26.9 (21.7) |
| ss 400 | 0.14 (0.11) | 11.62 (11.87) | 1250 (823) | 28.8 (21.8) |
| ff 320 | 0.12 (0.05) | 5.40 (6.96) | 1304 (905) | 29.7 (23.5) |
| ff 400 | 0.27 (2.57, not at rest) | 5.55 (none; 4.90 read anyway) | 1333 (942) | 31.6 (25.4) |
| tt 400 (the whole run, 25 ps) | — | 6.92 (6.92) | — | 50.3 (49.4) |

At 15 ps every point rests (the step's cause: docs/failures.md, loop bench items 21–22), and
model_agreement is met at its six points, 11.62 % at worst (ss 400); the ten cycles' runs cost
about 40 % more CPU in CI than at 25 ps.

## The loop bench's cost and CI's wall time (R19, R31)

Where a two-run point's time goes, `python3 benches/foyl.py loop --two-runs --corner ss --rate 400`
on bb72d23 (one core, 05:39–06:06; the codes from a first run, the rest from a
second with `--band 7 --trim 11`; CPU-s): band search 20, lock on the tap 22, eight trim tests
321 (about 40 each), the pulse-limit deck 76, block figures 12, the settling run's alignment 14,
the settling run 582, the ten cycles' alignment 50, the ten cycles about 270: 23.5 CPU-minutes,
with figures equal to run G's (step_err_pct 16.85 %). The whole run at tt 400 (`signoff sim
signoff/foyl.toml loop --corner tt --at rate=400`, 06:21–): band and lock 28 s, seven trim
tests 281 s, the pulse-limit deck 83 s, alignment 54 s, then the 2.5 µs transient 1701 s
(06:28:39–06:57:00): 2161 CPU-s, 36.0 CPU-minutes, with run G's figures (locked 1, 5.21 mW,
step_err_pct 14.30 %). The two runs at ff 400 (same command, `--corner ff`, 06:58–07:24): 1532
CPU-s, 25.5 CPU-minutes, the settling run 614 of them. Run G counted 153.6 CPU-minutes for the bench's seven runs. The budget's 11 minutes a two-run
point would need the settling run (the 800 MHz waveforms of the behavioural ring, divider and
psdiv set its step; a 50 ps cap saved little, docs/failures.md, loop bench item 8) and the trim
tests cut, which no change here does.

CI's wall time is set by how the runs fall on the cores. `make test` now starts `signoff run
signoff/foyl.toml -j $(nproc)` first and runs the known-answer tests, the behavioural loop and
`foyl_ilfd` beside it at low priority (in line before: the tests 3 s, the behavioural loop about
2 minutes, foyl_ilfd's 5 CPU-minutes after foyl); the loop bench is the first bench of
`signoff/foyl.toml`. signoff's documentation (`signoff help`, `spec`, `project`, `run --help`)
does not say in what order `signoff run` starts runs. `signoff sim signoff/foyl.toml reset cal -j
1` (06:57) wrote both run folders first and ran reset, then cal: the order of its command line,
not the file's; `signoff run`'s order is not known.

A list schedule of run G's runs on 8 cores, each run's CPU time from the benches' accounting
(the loop bench as measured here, the iq and tap benches at their new budgets of 125 and 15, the
faults after the rows): 389 CPU-minutes, 50 minutes when the whole run starts first, 81 when it
starts last. The same schedule of run G's own runs gives 62 minutes against its 79, of which
3–6 were the tests, the behavioural loop and foyl_ilfd in line: either runs sharing the cores
took about 15 % over their accounting, or the whole run did not start first (not traced). With
the 15 %, about 58 minutes, under the 60-minute bound by little; with the loop bench at its
budget (35 and six of 11), 43 and about 50. `benches/core_minutes.py` prints for each bench its
longest run and the minutes from the first run's start to its own first start and last end, so
the final CI run shows the order signoff took.

### The loop bench's cost, after run H

Before: CI run H (92579e6), the bench's own count (`cpu_s`, eight runs at once): tt 400 2759
CPU-s, ss 400 1601 (seven trim tests of 51–60 s, pulse limit 101, settling run 557, ten cycles
478). Two changes, neither in a deck the rows' pe or power come from:
- **The trim rule's tests at guessed ends** (`trim.Guessed`, the iq bench's way): the rule asks
  its questions as before, but a question the matching run's contiguity would settle is answered
  by running the guessed end of the run instead (`foyl.TRIM_GUESS`: run H's ends at CI's seven
  points). The code, the questions and `trim_tests` are the rule's; a wrong guess costs runs,
  never the answer (tests/test_model_trim.py). Runs at CI's points 44 → 33 (tt 400 7 → 4, ss
  400 7 → 5); `trim_runs` is printed beside `trim_tests`. In CI run AD the whole tt 400 run took
  10 runs (672 CPU-s) on run K's stale guess of 2-8 where the codes were 4-12; the guess is now
  run AD's 4-12, and the rule's first question (code 8) is settled by the two guessed ends where
  it lies between them, one whole trim test less at each of CI's seven points (model/trim.py).
- **The settling run at xtrtol=7 and a 50 ps step** (docs/failures.md, loop bench items 8–10):
  its XSPICE views had cut ngspice's trtol to 1 for the whole deck. Its lock is judged on it
  (R24); the whole run and the ten cycles keep 25 ps (`foyl.STEP`; at 50 ps the whole run lost
  its step response, item 9).

After, `python3 benches/foyl.py loop --corner ss --rate 400 --two-runs` on 8de98ba (one
core, 15:32–15:59, the machine loaded with 11 ngspice runs on 8 cores): 1268 CPU-s (21.1
CPU-minutes, against 1601): five trim runs 58–78 s wall, pulse limit 129 s wall, settling run
313 CPU-s (80 933 points against 176 709), ten cycles 446 s wall (their deck the same text as run
H's). Every printed figure equals run H's (band 7, trim 8 after 7 tests, pump 1, locked 1,
step_err_pct 10.3089, pe and ee of the ten cycles) but `settle_f_i_mhz` 400.001 against 400.007
(0.0015 %) and the new `trim_runs` 5. `python3 benches/foyl.py loop --corner tt --rate 400` on 8de98ba
(15:29–16:20, same load): every figure equals run H's (locked 1, power_mw 6.55457,
step_err_pct 6.19968, trim 5 after 7 tests) in four trim runs against seven; its count, 2872
CPU-s against 2759, is not a saving: the whole transient took 2316 CPU-s against run H's 2132 on
the same deck text, so the load moved the count more than the three runs (about 170 s) did.
- **The pulse-limit deck stops at 60 ns, not 75** (`measure.pfd_limit`; its second cycle's
  pulses end by 52 ns): ss 400's deck of the run above rerun at 60 ns (after 8de98ba) printed
  the same eight widths to the digit (372.552 … 1241.96 ps) in 64.7 CPU-s; not yet in a whole
  bench run.

Unmet: the budget's 12 a two-run point and 25 at tt 400. What is left is the ten cycles (478 s
at ss 400) and the whole run (2132 s), both transistor decks at 25 ps; KLU (30 %
off on run H's ten-cycle deck) is the next cut. Not taken: the divider-alone trim test (it
loses code 3 at tt 400, which the ring's test locks, docs/design/iq.md, so the codes would
move); a shorter trim window (pending `trim-resolution`); a shorter run before the step (the
loop's state at the step sets pe, item 4).

### The loop bench's cost (R37)

Bottom up, runs × measured CPU a run, from the loop bench's runs on 77180f1 (three at once beside
other runs, load 8–10 on 8 cores): `python3 benches/foyl.py loop --two-runs --corner ff
--rate 320` and `--corner tt --rate 320` (time(1): 1174.5 and 1189.1 CPU-s), and `... loop --corner
tt --rate 400` (time(1): 2686 CPU-s, 44.8 CPU-minutes; run K 51.0 at −j 16). A step's CPU is its
decks' wall time (their `.sp` to `.log` times) × 0.85, the runs' CPU over wall; the settling run's
and the whole transient's are the bench's own `cpu_s` where it printed them. Since cf4cd6f the
bench prints each step's CPU itself (`cpu_band_lock_s`, `cpu_trim_s`, `cpu_pfd_limit_s`,
`cpu_blocks_s`, `cpu_settle_s`, `cpu_tencyc_s`, `cpu_whole_s`, `cpu_model_s`).

| step (runs) | ff 320 | tt 320 | tt 400 whole | share it could have |
|---|---|---|---|---|
| band search and lock vctrl to 80 ppm (6–7 ring runs of 7–10 s) | 57 | 45 | 48 | 45–60 |
| trim tests (5 / 7 / 8 runs of 45–85 s) | 245 | 375 | 430 | 4–5 runs with the guesses of cf4cd6f: about 200–230 |
| pulse-limit deck (1) | 83 | 58 | 61 | 60–85 (measure.pfd_limit, not this bench's) |
| block figures (2 ring runs, pump, filter, regulator) | 27 | 15 | 19 | 15–27 |
| settling run's alignment and the 2.5 us settling run | 9 + 266 | 7 + 285 | — | 1.75 us: about 190–200 (tests/test_loop_settle_cut.py: the same lock and a state within 7 µV) |
| ten cycles' alignment and the ten cycles (425 ns at 25 ps) | 98 + 333 | 54 + 283 | — | the same decks; the probe of attempt 2 adds about 60 |
| whole run's alignment and its 2.5 us transient | — | — | 2040 (`cpu_s` of the two) | the same deck (25 ps, R19) |
| total | 1174 (19.6 min) | 1189 (19.8 min) | 2686 (44.8 min) | |

ff 400 on cf4cd6f (attempt 2, the bench's own `cpu_<step>_s`; time(1) 1258.6 CPU-s, 21.0
minutes): band and lock 79, six trim runs 369, pulse limit 88, blocks 25, the settling run
with its alignment 274, the ten cycles with their alignment and probe 424. Power over the ten
cycles after the step (`power_mw` at the two-run points, from the step's ref edge to the end):
ff 320 6.776 mW, tt 320 5.930, ff 400 7.492 (attempts 1, 1, 2); the whole run at tt 400 6.555
over its last 0.5 µs (run H 6.555).

Against the plan's shares (a two-run point 18 CPU-minutes, the whole run 40): the two-run points
read 19.6–19.8, and with the guessed trim ends and the settling run at 1.75 µs they would come to
about 16–17 at ff and tt 320; attempt 2's probe adds about 1. The whole run's transient alone is
about 2000 CPU-s (33 minutes) at the 25 ps step that its step response needs (loop bench item 9),
so 40 holds only with its trim runs at four (about −220 s with the guess (2, 8): 41 minutes) and a
quieter machine; its 2.5 µs window (R13: the lock rule on the last ten cycles and the power over
the last 0.5 µs) is not cut here. Not measured here: ss 320, ss 400 and tt 360 (run K's
24.7–28.0 at −j 16 on 8 cores).

## The model bench's cost (R37)

The plan's share: 20 CPU-minutes for the bench's nine points (bw_mhz, pm_deg, lock_us at each,
jitter_ps at the three 400 MHz points) and 20 for its fault (`tests/faults/lpf_r_half.patch`,
which reruns the nine points on the patched copy). CI run K counted 34.8 at −j 16 on 8 cores.

**Bottom up, before** (b64aa4a): `signoff sim signoff/foyl.toml model --corner C --at rate=R -j 1
--out build/work/cost/base_model_CR` at ss 400 and ff 320, one at a time on a shared machine
(load 3–5 on 8 cores), each deck's time from its `.sp` to its `.log`, the run's own
`cpu_seconds.txt` in all:

| kind | what | CPU a run (s) | runs a point |
|---|---|---|---|
| ring run | `ring_freq`: bias, reg, ring with the divider (extracted), both converters and the tap, 40 ns at 20 ps; about 2.6 s of it the parse and the operating point (a 1 ns copy of the deck, /usr/bin/time: 2.43 user + 0.18 sys) | 7.9–10.7 (mean 8.8) | band search 3–4, lock 1–5, the band at vmid again 1, gain 2: 9 at both points |
| pump, filter, regulator | op, ac and .noise | 0.5–0.6, 0.2, 0.4–0.5 | 1 each |
| ISF | 24 kicks, 247 ns at 6.25 ps (200 a cycle) from 60 ns | 112.5 | 1 at 400 MHz |
| ring .noise | 12 bias points × 2 | 1.3 | 1 at 400 MHz |
| detector reset | pfd, 60 ns at 10 ps | 6.4 | 1 at 400 MHz |
| Python | fits, noise table, start-up model | about 2 | |

ss 400: 200.0 CPU-s, ff 320: 89.5. With 9 ring runs a point, the nine points come to 9 × 9 ×
8.8 + 9 × 1.2 + 3 × (112.5 + 1.3 + 6.4) + 9 × 2 ≈ 1103 CPU-s, **18.4 CPU-minutes**, and the fault
as much; run K's 34.8 is about twice that, as −j 16 doubled the block benches' (R37).

**Cuts** (commit e2481d3 and after; no figure dropped, no step lengthened):
- *A deck run twice is run once.* `benches/runcost.py`'s `CountedSim` answers a deck it has
  already run (the same name, text, levels and cells) from the first run's figures: the bench's
  `ring_freq(band, vmid)` repeats the band search's last run at every point (ring_b7_vmid at ss
  400, ring_b1_vmid at ff 320). One ring run less a point, about 79 CPU-s over nine. It also
  writes `runs_cpu.csv` (name, kind, CPU-s, repeat) after every run and logs the cost by kind.
- *The ISF run settles 30 ns, not 60* (`measure.ISF_T0`; 217 ns instead of 247). On the saved
  run at ss 400 (`tests/cases/model/isf_unkicked_ss400.json`, the zeros of the unkicked ring at
  30–65 ns) the ISF arithmetic reads as much phase out of the unkicked ring for kicks at 35–44 ns
  as at 46–58 ns (up to 1.15 and 1.62 mrad): waiting to 60 ns bought nothing
  (`tests/test_isf_settle.py`, with a ring still settling that it refuses). About 14 CPU-s at
  each 400 MHz point.
- Not taken: the two gain runs in one ngspice process (a run's parse is under 0.3 s; its
  operating point, most of the 2.6 s, is made again for each transient); fewer kicks (24 stay, the kit
  notes' 20–50); the detector's 60 ns (52 would do: under 1 CPU-s).

**The tuning curves added at ss 400** (`measure.tuning_curves`, the data of the committed plot,
then run by the sign-off run at ss 400, now by `make model` alone): every band at vctrl 1.2, 1.0 and 0.8 V, one ngspice run a band
with vctrl stepped down a staircase: the first plateau 22 ns from `.ic` (as `ring_freq`), each
step 1 ns and then a 30 ns hold (the regulator slews about 20 mV/ns and creeps; at 0.8 V band 7
is within 0.2 % only about 33 ns after its step), then a count window. Band 0 counts three of its
cycles at ss (10, 15, 30 ns at 318, 212 and 106 MHz); each band above counts 3.2 cycles of the
band below (slower, so at least three of its own), with the step 50 a cycle of its fastest point
as the two bands below guess it (40 ps in bands 0–1, then 32, 27, 24, 21, 19, 17 ps); a band under
50 steps a cycle is run again finer, and a count window whose halves differ by more than 0.5 %
is refused. On a saved run with every plateau held 40 ns longer (bands 0 and 7,
`tests/cases/model/tuning_zeros_ss.json`) the committed windows read within 0.05 % of the
settled plateau, and band 7's shortest windows within 0.2 % (`tests/test_tuning.py`). Three
points a band, 138.7 CPU-s for the eight (13.5–20.6 a band) at ss 400 under signoff; the bench
of 5 points a band by `ring_freq` that drew the committed plot takes 40 runs, about 352 CPU-s.
Band 7 at 1.0 V reads 761.06 MHz against `ring_freq`'s 760.829 at the same point (+0.03 %).

**After** (`signoff sim ... model --corner ss --at rate=400 -j 1 --out
build/work/cost/after2_model_ss400` at 97574ce; ff 320 at e2481d3, the same code for
that point), from `runs_cpu.csv`:

| point | ring runs | ISF | tuning | in all (cpu_seconds) | before |
|---|---|---|---|---|---|
| ss 400 | 8 (+1 answered), 66.2 | 92.7 | 138.7 (8 runs) | 306.99 | 200.04 |
| ff 320 | 8 (+1 answered), 83.9 | | | 87.05 | 89.48 |

The machine's load moves a ring run by ±20 % (7.4–13.4 CPU-s in these runs), so the counts are
the measure: nine points ≈ 8 × 9 × 8.8 + 9 × 1.2 + 3 × (98.8 + 1.3 + 6.4) + 138.7 + 9 × 2 ≈ 1121
CPU-s, **18.7 CPU-minutes** against the share of 20, the tuning curves included; the fault the
same (its ss 400 runs them too). Without the curves, 16.4.

Measured, the nine points after: `signoff sim signoff/foyl.toml model --corner tt,ss,ff -j 1
--out build/work/cost/after_model_all` at 9e307bb (15:57–16:18 UTC, load 6–8 on 8 cores): the runs'
`cpu_seconds` add to 1197.4 CPU-s, **19.96 CPU-minutes** (time(1) of the whole command 1203.0,
20.05), at the share's 20: tt 68.3 / 69.2 / 194.9, ss 81.0 / 70.7 / 338.0, ff 80.9 / 69.6 /
224.7 CPU-s at 320 / 360 / 400; 7–8 ring runs a point (64.1–86.2 CPU-s), the ISF 111.4–124.3
(92.7 in the lighter run above), the tuning curves 150.3 (138.7). Every row met: bandwidth
1.922–2.686 MHz, margin 60.44–63.15°, lock 17.86–18.06 µs, jitter 6.88 / 8.78 / 9.08 ps at ff /
tt / ss 400. The fault's nine points cost about as much; the margin under 20 is the load's.

Figures before and after, the decks the same but for their folders' paths, the ISF's (its window) and
the ring .noise's (its bias points are read from the ISF run's wave before the first kick):

| point | bw_mhz | pm_deg | lock_us | jitter_ps | ring's share (ps) |
|---|---|---|---|---|---|
| ss 400 before / after | 2.68568 / 2.68568 | 60.7223 / 60.7223 | 17.8615 / 17.8615 | 9.19684 / **9.08023** | 3.67957 / 3.37754 |
| ff 320 before / after | 1.92202 / 1.92202 | 60.4429 / 60.4429 | 18.064 / 18.064 | | |

Every printed figure is the same to the digit but the jitter, which moved −1.3 % (the ring's
share −8 %) with the ISF's kicks 30 ns earlier. Cause: the reading's floor. The unkicked ring's
period alternates cycle by cycle (1249.17 / 1249.33 ps at ss 400: the divider's ÷2 load), and
the kick's line through four zeros and its three zeros after read 0.0–1.6 mrad from a ring that
was never kicked, against 5 mrad from the largest kick (9.9 mrad/fC at 0.5 fC); the 24 kicks'
readings moved by up to 2.3 mrad between the runs. The ring's share is known to about ±10 %
until the reading is mended (pending `model-isf-floor`).

In CI run S (81ead66, the cores full, KLU on the bench's decks) the nine points took 13.9
CPU-minutes (0.7-4.0 a point, ss 400 with its tuning curves the most), under the share of 20
(docs/design/cost.md, CI's cost (CI run S)); jitter_ps read 9.05668 at ss 400.

## Limits of the model

- The pulse limit is in the loop bench's model (measured in its run) but not yet in the model
  bench: `foyl.py model` does not call `measure.pfd_limit`, so lock_us (start-up steps 3 and 5,
  acquisition on pulses of the limit) is still the unlimited detector's. The start-up model
  counts a cycle the limit ends as late once the limit is given (tests/test_model_startup.py).
- The limit is a hard clip; at ss the 1 ns step sits on a soft knee (−892 ps against −942 ps).

- The ISF is measured at op and taken for every node of its side; on's is op's half a cycle on.
- Flicker upconverts through mean_x(Γ'·√S_fl): a node's noise is taken as one source whose
  strength follows the cycle. Where the pull-up and pull-down that carry it are different devices,
  their flicker is not correlated, and the estimate is low by what their cancellation hides.
- The pump's noise is its held-on noise times the detector's on-time share (its reset pulse:
  233 / 375 / 292 ps at ff / ss / tt 400, run M's logs); the ring's pull-in from vmid in step 3
  uses the gain at the lock point.
- The close of step 5 starts from a phase the sequencer's alignment bounds; the model takes the
  worst of three.
