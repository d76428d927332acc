"""Foyl's loop and model command bench (make loop, make model)."""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402
import waves  # noqa: E402

FREF = 40e6
TREF = 1 / FREF
T_LOOP = 2.5e-6          # the whole run (R13)
T_SETTLE = 2.5e-6        # the settling run
N_SHORT = 10             # reference cycles of the short transistor run (R19, R24)
T_PRE = 60e-9            # ring and divider settle with the pump off and psdiv held
STEP_NS = 1.0            # the reference phase step
K_LOCK = 4               # reference cycles in lock before the step: the pump's enable settles;
                         # the rest is judged over the last K_LOCK cycles before the step
K_REST = 8               # the ten cycles' deck: reference cycles before its step. The first four
                         # with the detector pulsing settle the I path (the converter's delay fell
                         # 546 -> 540 ps after psdiv's release and came back to 541.5 by 140 ns,
                         # tt 320) and the loop's reply to it (docs/failures.md, loop bench item 19)
LOCK_PS = 50.0           # R18: fb within 50 ps of ref in each of the last ten cycles
N_LAST = 10
W = 32                   # reference cycles in a count window (foyl_pkg)
T_TRIM_SET = 100e-9      # a trim test: settling, then the window in which I is judged
T_TRIM_WIN = 200e-9      # 80 I cycles at 400 MHz: one count is 1.25 %, a beat of 1.25 MHz shows
ILFD_LOCK_FIT = 0.12     # the settling run's divider: the least lock range its rows allow
WHOLE_AT = ("tt", 400)   # the whole transistor run in CI (the power row's point, R24)
STEP = 25e-12            # the transistor loop's largest step: at 50 ps its first cycle read
                         # +617 ps for -707 (tt 400, docs/failures.md, loop bench item 9)
# The settling run: its psdiv, tap and converters are XSPICE views, for which ngspice cuts trtol
# from 7 to 1 on every device of the deck; xtrtol=7 gives the transistor blocks the tolerance of
# the whole deck. Its ring and divider are phase integrators, so their frequency does not hang
# on the step; lock is judged on it (R24), and the row's pe on the ten cycles.
SETTLE_STEP = 50e-12
SETTLE_OPTIONS = "xtrtol=7"
# The ten cycles' runs (the free run, the two probes and the ten cycles): at STEP the ring's
# period at ff 400 jittered by about 0.2 ps from cycle to cycle and the filter's charge with it,
# 2.57 ps a cycle of fb - ref; at 15 ps that point rested at 0.27. The ten cycles' CPU: 1.13
# times at ff 400 alone, 1.4 times in CI (docs/failures.md, loop bench items 21-22)
REST_STEP = 15e-12
# At rest (R38): the ring within 80 ppm of its target at the lock vctrl (80 ppm of a reference
# period is 2 ps), and the ten cycles start from the settling run's filter state; fb - ref may
# move at most REST_PS a cycle over the cycles before the step, else the step is not from rest.
LOCK_TOL = 80e-6
LOCK_RUNS = 8
REST_PS = 2.0
V1 = "xtop.xlpf.nz"      # the filter's integrating capacitor C1 (R1 to vctrl)
# From the settling run's state the pump is enabled at the operating point with the detector's
# two flip-flops reset there (PFD_RESET; up and dn low until the first edges and both pulsing
# after them, which every such deck checks): enabled in the run, at 2 ns before the first edges
# or at 5 ns, it put 2.7-3.6 mV on vctrl and rang the ring by +-6000 ppm, +200 still at 100 ns;
# enabled at the operating point without the reset, the detector's flip-flops sat metastable
# there and never pulsed at tt 320, tt 360 and ss 320 (docs/failures.md, loop bench items 16-17).
PFD_RESET = ".ic v(xtop.xpfd.qu)=0 v(xtop.xpfd.qd)=0"
T_PRE_REST = 85e-9       # psdiv's release in these decks: with the nodes below started at their
                         # running values, 85 ns left tt 320 1.89 ps a cycle from rest (R42's runs)
EDGE_HALF = 25e-12       # the reference's edge is 50 ps: it crosses vdd/2 25 ps after its start
OFF_GUESS = 35e-12       # the probe's first guess of up - dn less fb - ref (27-42 ps, R38's runs)
# At the deck's operating point the ring is stopped, and nodes that average the running ring sit
# away from their running values (R42): the divider's tail-gate buffers vbi, vbq (AC-coupled to
# the tail gates: at vreg, against about vreg/2 running, so vgi starts 18 mV low and returns with
# tau ~ 50 ns) and each converter's duty averages va, vab (at the slicer's trip, 0.868 V against
# 0.934 running at ff 320, tau ~ 130 ns). Each starts by .ic at its running value: first guessed
# as half the rail of the wave it averages (vbi, vbq: vreg; va, vab: vdd; 50 % duty), then the
# free run's mean over the reference period before fb's first edge of the node (vbi, vbq: driven
# by their buffers) or of the output that its RC averages (va: out, vab: o2a; the RC carries no
# DC current). The guesses came within 16 mV of the means at tt and ff and within 42 mV at ss,
# where the buffers' duty is skewed (vbi; 3.5 % of it reaches the tail gate and has decayed to a
# quarter by the free run's count, tau 50 ns); runs at the six two-run points, docs/design/model.md.
REST_NODES = (("vbi", "xtop.xilfd.vbi", "xtop.xilfd.vbi"), ("vbq", "xtop.xilfd.vbq", "xtop.xilfd.vbq"),
              ("va_i", "xtop.xci.va", "xtop.iclk"), ("vab_i", "xtop.xci.vab", "xtop.xci.o2a"),
              ("va_q", "xtop.xcq.va", "xtop.qclk"), ("vab_q", "xtop.xcq.vab", "xtop.xcq.o2a"))
T_FREQ0 = 60e-9          # the free run counts the ring's cycles from here to fb's first edge (30 ns,
                         # 20 cycles at 640 MHz): with the nodes above at their running values the
                         # ring still creeps (regulator), so the count is as late as the run allows:
                         # tt 320 +354 ppm over 60-90 ns against +334 over 100-120 ns, ss 320 +1991
                         # against +1953, ff 320 +277 against +263
SLOPE_GUESS = 1.2        # d(up - dn)/d(fb - ref) for the second probe's place (1.16-1.22, R42);
SLOPE_RANGE = (0.5, 2.0) # the slope itself is the two probes' secant, refused outside this range
PROBE_SEP = 15e-12       # the second probe at least this far from the first, so that a ps of
                         # up - dn moves the secant's slope by under 0.07 (0.74 at 7 ps, ff 320)


COST = {}                # CPU-s by step of the bench (cost_mark), printed as cpu_<step>_s
_COST_AT = [0.0]


def cost_mark(step):
    """The CPU seconds (this process and its ngspice runs) since the last mark, booked to step."""
    now = spice.cpu_seconds()
    COST[step] = COST.get(step, 0.0) + now - _COST_AT[0]
    _COST_AT[0] = now


def log(msg):
    """A progress line; under signoff it goes to stderr so it is never read as a figure."""
    print(f"[loop] {msg}", file=sys.stderr if spice.under_signoff() else sys.stdout, flush=True)


def swallow(rate):
    """S of the pulse-swallow divider: I clock = (8 + S) x 40 MHz."""
    s = round(rate * 1e6 / FREF) - 8
    if s not in (0, 1, 2):
        raise SystemExit(f"rate {rate} MHz has no swallow count")
    return s


def cp_code(rate, band):
    """Pump current code {i1,i0} from the foyl_pkg table by rate and band."""
    import startup
    return startup.cp_table(startup.read_pkg())[(swallow(rate), band)]


# ---- measurements on edge times and waveforms (known-answer tests: tests/test_loop_judge.py) ----

def per_cycle_error(t, up, dn, level, ref_edges):
    """Phase error per reference cycle (R7): up width - dn width within half a reference
    period either side of each ref edge but the last."""
    pe = []
    for tr in ref_edges[:-1]:
        a, b = tr - TREF / 2, tr + TREF / 2
        pe.append(waves.high_time(t, up, level, a, b) - waves.high_time(t, dn, level, a, b))
    return np.array(pe)


def edge_error_per_cycle(ref_edges, fb_edges):
    """The true phase error per reference cycle, fb - ref edge times: the model's own measure
    (model/loop.py edge_error), so the two sides of model_agreement's edge figure are one."""
    import loop
    return loop.edge_error(ref_edges, fb_edges)


def pulses_per_cycle(pulse_edges, ref_edges):
    """Rising edges of a detector output within half a reference period of each ref edge
    but the last."""
    pulse_edges = np.asarray(pulse_edges, float)
    return np.array([np.count_nonzero((pulse_edges >= tr - TREF / 2) & (pulse_edges < tr + TREF / 2))
                     for tr in ref_edges[:-1]])


def judge_lock(ref_edges, fb_edges, up_edges, dn_edges, tol=LOCK_PS * 1e-12, n_last=N_LAST):
    """Lock from edge times (R18): fb within tol of ref in each of the last n_last cycles,
    equal ref and fb edge counts over those cycles, and the detector's reset pulse on both
    up and dn in every cycle of the run (a dead detector or an open pump never passes).

    ref_edges, fb_edges, up_edges, dn_edges: rising-edge times (s). Returns a dict.
    """
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    for name, e in (("ref", ref_edges), ("fb", fb_edges), ("up", up_edges), ("dn", dn_edges)):
        if not np.all(np.isfinite(np.asarray(e, float))):
            raise ValueError(f"judge_lock: {name} edges are not finite")
    if len(ref_edges) < n_last + 1:
        raise ValueError(f"judge_lock: {len(ref_edges)} ref edges, {n_last + 1} needed")
    last = ref_edges[-(n_last + 1):-1]
    err = []
    for tr in last:
        near = fb_edges[np.abs(fb_edges - tr) < TREF / 2]
        err.append(float(np.min(np.abs(near - tr))) if len(near) else float("inf"))
    err = np.array(err)
    a, b = last[0] - TREF / 2, last[-1] + TREF / 2
    n_ref = int(np.count_nonzero((ref_edges >= a) & (ref_edges < b)))
    n_fb = int(np.count_nonzero((fb_edges >= a) & (fb_edges < b)))
    up_n = pulses_per_cycle(up_edges, ref_edges)
    dn_n = pulses_per_cycle(dn_edges, ref_edges)
    no_pulse = int(np.count_nonzero((up_n == 0) | (dn_n == 0)))
    locked = int(bool(np.all(err < tol)) and n_ref == n_fb == n_last and no_pulse == 0)
    return {"locked": locked, "fb_err_max_ps": float(np.max(err) * 1e12), "n_ref": n_ref,
            "n_fb": n_fb, "cycles_without_pulse": no_pulse}


def quad_err_deg(ri, rq, t_i):
    """Worst |Q - I - 90 deg| over the I edges, Q's next rising edge after each I edge."""
    ri, rq = np.asarray(ri, float), np.asarray(rq, float)
    if len(ri) < 3 or len(rq) < 3 or not t_i > 0:
        raise ValueError("quadrature: fewer than three edges on I or Q")
    d = [(rq[rq > e][0] - e) / t_i * 360.0 for e in ri if np.any(rq > e)]
    return float(np.max(np.abs(np.array(d) % 360.0 - 90.0)))


def correction_sign(ee, pe):
    """1 when the loop corrects a phase step the right way, judged on the true phase error per
    cycle, ee = fb - ref edge times: from the first cycle on it moves against the first
    cycle's error (fb is pulled toward ref), in the second cycle and in the last; and the
    detector's first output, pe = up - dn width, has the first error's sign.

    Not on pe alone: the detector ends its pulses at its limit (R21, 0.5-0.9 ns net), so after
    a 1 ns step pe sits at the limit for cycles while the edges close in. A slipped cycle (no
    fb edge near ref, nan) or a dead first cycle (pe 0) is no correction: 0. vctrl itself is
    no witness: a 1 ns step puts 20 fC on 45 pF, under its ripple."""
    ee = np.asarray(ee, float)
    pe = np.asarray(pe, float)
    if len(ee) < 3 or len(pe) < 1 or not np.all(np.isfinite(pe)):
        raise ValueError("correction_sign: too few cycles, or a non-finite pulse width")
    if not np.isfinite(ee[0]) or ee[0] == 0:
        raise ValueError("correction_sign: no step in the first cycle's edges")
    if not np.all(np.isfinite(ee)) or pe[0] * ee[0] <= 0:
        return 0
    return int((ee[1] - ee[0]) * ee[0] < 0 and (ee[-1] - ee[0]) * ee[0] < 0)


# ---- the codes, picked on the ring and the divider alone (R1, R25) ----

def logic_sources(band, trim, rate, icode, extra=None):
    """DC sources for the codes the logic would set (CMOS at vdd)."""
    s = swallow(rate)
    bits = {"b0": band & 1, "b1": band >> 1 & 1, "b2": band >> 2 & 1,
            "t0": trim & 1, "t1": trim >> 1 & 1, "t2": trim >> 2 & 1, "t3": trim >> 3 & 1,
            "i0": icode & 1, "i1": icode >> 1 & 1, "s0": s & 1, "s1": s >> 1 & 1,
            "pd": 0, "preset": 0, "sel_tap": 0, "byp": 0, "en_o": 1}
    bits.update(extra or {})
    lines = []
    for name, v in bits.items():
        if isinstance(v, str):
            lines.append(f"V{name} {name} 0 {v}")
        else:
            lines.append(f"V{name} {name} 0 {'{vdd}' if v else 0}")
    return "\n".join(lines)


TOP = ("Xtop ref pd en_cp preset i0 i1 b0 b1 b2 t0 t1 t2 t3 sel_tap s0 s1 rst_div byp en_o "
       "clk_i_n clk_q_n fb late miss q0 q1 tap_o vctrl vreg vdd 0 foyl_analog")


def trim_circuit(sim, band, vctrl, code):
    """The ring trim test's circuit: bias, reg, ring at the band and vctrl, the divider at this
    code with both converters and the tap (benches/measure.py's circuit), the ring kicked."""
    import measure
    return measure.circuit(sim, band, vctrl, True, code) + [f".ic v(op)=0 v(on)={sim.cond['vdd']}"]


def ring_edges(t, op):
    """The ring's rising edges at the middle of its swing after the trim test's settling (on a
    run stopped early, the swing of the part run); none where the run ends before it."""
    m = t > T_TRIM_SET
    if not np.any(m):
        return np.array([])
    return waves.crossings(t, op, 0.5 * (np.max(op[m]) + np.min(op[m])))


def trim_verdict(out, inj):
    """The lock test (model/trim.py) of I's edges out against the injection's edges inj over
    the window after T_TRIM_SET: a divider with under three I edges there does not run."""
    import trim
    t_to = inj[-1]
    if np.count_nonzero((out >= T_TRIM_SET) & (out <= t_to)) < 3:
        return False, {"f_i_mhz": 0.0}          # the divider does not run at this code
    ok, info = trim.lock_test(out, inj, T_TRIM_SET, t_to)
    return ok, {"f_i_mhz": info["f_out_hz"] / 1e6, "drift_turns": info["drift_turns"]}


def divider_locked(sim, band, vctrl, code, rate, tag):
    """One trim test on the ring and divider alone, vctrl held as the held filter holds it.

    Bias, reg, ring, the divider at this code, both converters and the tap on transistors
    (trim_circuit). I is judged against the ring over T_TRIM_WIN after T_TRIM_SET by the
    divider's lock test (model/trim.py): count within one and no quadrant turn, so a
    free-running divider near the target does not match (S2).
    """
    body = "\n".join(trim_circuit(sim, band, vctrl, code)) + f"""
.options method=trap
.tran 20p {T_TRIM_SET + T_TRIM_WIN:.4g} 0 20p
.save v(op) v(ip) v(in)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat v(op) v(ip) v(in)
echo "done = 1"
.endc
"""
    sim.run(tag, body, levels=())
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", ["op", "ip", "in"])
    t = w["time"]
    inj = ring_edges(t, w["op"])
    if len(inj) < 10 or inj[0] > T_TRIM_SET:
        raise spice.SimError(f"{tag}: the ring gave too few edges in the trim test")
    return trim_verdict(waves.crossings(t, w["ip"] - w["in"], 0.0), inj)


# The matching trim codes' ends with the drawn divider at CI's points: a guess for trim.Guessed,
# which runs the guessed ends instead of the rule's inner questions. The two-run points' ends are
# those the loop bench's own trim runs found under `signoff sim` with 039fc4e's blocks (ff 320 0-9, ff 400
# 2-11, ss 320 5-11, ss 400 7-15, tt 320 1-8, tt 360 3-9: 39 runs with the guesses before, 27 with
# these), and each the same in CI run AD; tt 400 from CI run AD's whole run (4-12, where the guess
# of run K's 2-8 took 10 runs). A wrong guess costs runs, never the answer (model/trim.py).
TRIM_GUESS = {("tt", 320): (1, 8), ("tt", 360): (3, 9), ("tt", 400): (4, 12),
              ("ss", 320): (5, 11), ("ss", 400): (7, 15), ("ff", 320): (0, 9), ("ff", 400): (2, 11)}


def pick_codes(sim, rate, band=None, code=None):
    """Band search at vmid, the lock vctrl (lock on the tap), then the trim rule with the
    filter held there: the sequencer's steps 2 to 4 on transistors, ring and divider alone.
    Returns band, the lock point, the code, the rule's tests and the runs they took."""
    import measure
    import trim
    if band is None:
        band = measure.band_search(sim, rate)
        log(f"band search at vmid: band {band}")
    else:
        log(f"band {band} (override)")
    lk = measure.lock_vctrl(sim, band, rate, tol=LOCK_TOL, runs=LOCK_RUNS)
    cost_mark("band_lock")
    log(f"lock on the tap: vctrl {lk['vctrl']:.5f} V, vreg {lk['vreg']:.4f} V, "
        f"ring {lk['f_mhz']:.3f} MHz")

    def run(c):
        ok, info = divider_locked(sim, band, lk["vctrl"], c, rate, f"trim{c}")
        log(f"trim code {c}: {'locked' if ok else 'not locked'} (I {info['f_i_mhz']:.1f} MHz)")
        return ok

    tests = trim.Guessed(run, TRIM_GUESS.get((sim.cond["corner"], rate), (None, None)))
    tested = []
    if code is not None:
        log(f"trim code {code} (override)")
    else:
        code, tested = trim.trim_pick(tests)
    cost_mark("trim")
    return band, lk, code, len(tested), len(tests.ok)


# ---- the loop runs ----

def ref_source(t_ref0, t_stop, k_pre=K_LOCK):
    """The reference: rising edges at t_ref0 + k T for k_pre cycles, then STEP_NS later from
    the step on (edges of 50 ps, high for half a period)."""
    pts, k = ["0 0"], 0
    while True:
        t = t_ref0 + k * TREF + (STEP_NS * 1e-9 if k >= k_pre else 0.0)
        if t > t_stop:
            break
        pts += [f"{t:.6e} 0", f"{t + 50e-12:.6e} {{vdd}}", f"{t + TREF / 2:.6e} {{vdd}}",
                f"{t + TREF / 2 + 50e-12:.6e} 0"]
        k += 1
    return "PWL(" + " ".join(pts) + ")"


def initial_filter(lk, start=None):
    """The deck's .ic: vctrl at the lock point, or the settling run's filter state (vctrl and
    C1's voltage, to 0.1 uV: 80 ppm of the ring is about 40 uV of vctrl)."""
    if start is None:
        return f".ic v(vctrl)={lk['vctrl']:.5f}"
    for k in ("vctrl", "v1"):
        if not np.isfinite(start.get(k, np.nan)):
            raise spice.SimError(f"the settling run's filter state has no {k}")
    ic = f".ic v(vctrl)={start['vctrl']:.7f} v({V1})={start['v1']:.7f}"
    nodes = start.get("nodes") or {}
    for name, node, _src in REST_NODES:
        if name in nodes:
            if not np.isfinite(nodes[name]):
                raise spice.SimError(f"the running value of {node} is not finite")
            ic += f"\n.ic v({node})={nodes[name]:.6f}"
    return ic


def loop_deck(band, trim, lk, rate, icode, t_ref0, t_stop, save, tail, step=STEP, options="",
              start=None, t_en=None, t_pre=T_PRE, k_pre=K_LOCK):
    """The whole deck: codes as DC sources, psdiv released at T_PRE, the pump and detector
    enabled 2 ns before the first fb edge (or at t_en; 0: at the operating point, the detector
    reset there by PFD_RESET), the
    reference from t_ref0 (ref_source); step is the
    largest time step, options go on the .options line; the filter from start (initial_filter)."""
    ref = ref_source(t_ref0, t_stop, k_pre) if t_ref0 is not None else "0"
    if t_en is None:
        t_en = (t_ref0 - 2e-9) if t_ref0 is not None else t_stop
    en = "{vdd}" if t_en == 0 else f"PWL(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {{vdd}})"
    reset = PFD_RESET if t_en == 0 else ""
    return f"""
Vvdd vdd 0 {{vdd}}
Vref ref 0 {ref}
Ven en_cp 0 {en}
Vrst rst_div 0 PWL(0 {{vdd}} {t_pre:.6g} {{vdd}} {t_pre + 50e-12:.6g} 0)
{logic_sources(band, trim, rate, icode)}
{TOP}
.include {spice.ROOT / 'benches/strobe_route.spice'}
Xri clk_i_n clk_i 0 strobe_route
Xrq clk_q_n clk_q 0 strobe_route
{initial_filter(lk, start)}
{reset}
.options method=trap{' ' + options if options else ''}
.tran {step * 1e12:.0f}p {t_stop:.6g} 0 {step * 1e12:.0f}p
.save {save}
.control
set num_threads=1
run
{tail}
.endc
"""


def first_fb(sim, band, trim, lk, rate, icode, netlist=None, tag="align", step=STEP, options=""):
    """When psdiv's first fb edge falls after its release: the same deck up to T_PRE + 15 ns
    with the reference and the pump still off, so the main run's fb edge falls at the same time."""
    t_stop = T_PRE + 15e-9
    tail = f"""set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat v(fb)
echo "done = 1"
"""
    sim.run(tag, loop_deck(band, trim, lk, rate, icode, None, t_stop, "v(fb)", tail, step, options),
            netlist=netlist)
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", ["fb"])
    e = waves.crossings(w["time"], w["fb"], sim.cond["vdd"] / 2)
    e = e[e > T_PRE]
    if not len(e):
        raise spice.SimError(f"{tag}: psdiv gave no fb edge within 15 ns of its release")
    return float(e[0])


def running_values(t, w, t_fb):
    """The running value of each of REST_NODES: the mean of its source's wave (w[name]) over the
    reference period before fb's first edge t_fb. Raises where a node is missing or not finite,
    or the period is not inside the run."""
    if not (t[0] <= t_fb - TREF and t_fb <= t[-1]):
        raise spice.SimError(f"running values: the period before fb's edge at {t_fb * 1e9:.2f} ns "
                             f"is not inside the run")
    out = {}
    for name, node, src in REST_NODES:
        if name not in w:
            raise spice.SimError(f"running values: {src} was not saved")
        v = np.asarray(w[name], float)
        m = (t >= t_fb - TREF) & (t <= t_fb)
        if np.count_nonzero(m) < 20 or not np.all(np.isfinite(v[m])):
            raise spice.SimError(f"running values: {src} has too few or non-finite points")
        out[name] = waves.mean_over(t, v, t_fb - TREF, t_fb)
    return out


def ring_frequency(t, d, t_from):
    """The ring's frequency (Hz) from the rising zero crossings of d = op - on after t_from, over
    whole cycles (least squares on the edges). Raises on fewer than 20 cycles."""
    e = waves.crossings(t, d, 0.0)
    e = e[e >= t_from]
    if len(e) < 21:
        raise spice.SimError(f"ring frequency: {len(e)} edges after {t_from * 1e9:.0f} ns, 21 needed")
    return 1.0 / waves.mean_period(e)


def secant(x1, y1, x2, y2, what):
    """dy/dx between two probes (s, s): refused where a figure is not finite or the probes are
    under PROBE_SEP / 2 apart in x."""
    if not np.all(np.isfinite([x1, y1, x2, y2])):
        raise spice.SimError(f"{what}: a probe's figure is not finite")
    if abs(x2 - x1) < PROBE_SEP / 2:
        raise spice.SimError(f"{what}: the probes at {x1 * 1e12:.2f} and {x2 * 1e12:.2f} ps are "
                             f"too close for a secant")
    return (y2 - y1) / (x2 - x1)


def rest_pulse(pe1, dq1, pe2, dq2, icp):
    """The transistors' rest: the up - dn (s) at which a cycle leaves no charge on the filter,
    from two probes' first cycles (up - dn, charge), and the charge's slope on up - dn (A), which
    follows the pump's current (19-25 uA at tt and ss 320 and 400 and tt 360; 42-48 uA at ff 320
    and 400 against its 21, not traced): refused outside a quarter to four times icp, or with
    the probes too close."""
    gain = secant(pe1, dq1, pe2, dq2, "rest pulse")
    if not 0.25 * icp < gain < 4 * icp:
        raise spice.SimError(f"rest pulse: the charge moves {gain * 1e6:.2f} uA with up - dn, "
                             f"against the pump's {icp * 1e6:.2f}")
    return float(pe1 - dq1 / gain), float(gain)


def probe_slope(ee1, pe1, ee2, pe2, lo=SLOPE_RANGE[0], hi=SLOPE_RANGE[1]):
    """d(up - dn)/d(fb - ref) from two probes' first cycles (s, s): their secant. Raises where
    the probes are too close for it (under PROBE_SEP / 2 apart) or it falls outside (lo, hi)."""
    k = secant(ee1, pe1, ee2, pe2, "probe slope")
    if not lo < k < hi:
        raise spice.SimError(f"probe slope: {k:.3f} outside {lo}-{hi}")
    return float(k)


REST_VECS = "v(fb) v(xtop.op) v(xtop.on) v(vctrl) v(" + V1 + ") v(xtop.up) v(xtop.dn) " + " ".join(
    f"v({src})" for _n, _node, src in REST_NODES)
REST_NAMES = ["fb", "op", "on", "vctrl", "v1", "up", "dn"] + [n for n, _node, _src in REST_NODES]


def detector_idle(t, up, dn, level, t_to):
    """True when the detector's up and dn stay low from the operating point to t_to (the first
    ref or fb edge): the pump enabled at the operating point with its detector idle."""
    m = t < t_to
    return bool(np.count_nonzero(m) > 1 and np.max(up[m]) < level and np.max(dn[m]) < level)


def rest_run(sim, band, trim, lk, rate, icode, start, tag, t_stop=None, t_ref0=None):
    """One short run of the ten cycles' deck from start (filter and REST_NODES' .ic), the pump
    enabled at the operating point, psdiv released at T_PRE_REST: with the reference off up to
    t_stop (default 15 ns after the release), or with its first edge at t_ref0 up to 0.5 ns
    before its second. Returns the waves (REST_NAMES, and ref with a reference) and fb's first edge after
    the release (nan where the run ends before it). Raises where the detector was not idle up to
    the first ref or fb edge."""
    if t_ref0 is not None:
        t_stop = t_ref0 + TREF - 0.5e-9
    elif t_stop is None:
        t_stop = T_PRE_REST + 15e-9
    vecs, names = REST_VECS, list(REST_NAMES)
    if t_ref0 is not None:
        vecs += " v(ref)"
        names += ["ref"]
    tail = f"""set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat {vecs}
echo "done = 1"
"""
    sim.run(tag, loop_deck(band, trim, lk, rate, icode, t_ref0, t_stop, vecs, tail, step=REST_STEP,
                           start=start, t_en=0, t_pre=T_PRE_REST))
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", names)
    h = sim.cond["vdd"] / 2
    fb = waves.crossings(w["time"], w["fb"], h)
    fb = fb[fb > T_PRE_REST]
    t_fb = float(fb[0]) if len(fb) else float("nan")
    t_first = min([x for x in (t_fb, t_ref0) if x is not None and np.isfinite(x)] or [t_stop])
    if not detector_idle(w["time"], w["up"], w["dn"], h, t_first):
        raise spice.SimError(f"{tag}: the detector was not idle before the first edges (up or dn "
                             f"high from the operating point)")
    return w, t_fb


def guessed_values(vreg, vdd):
    """REST_NODES' first guesses: a rail-to-rail wave of 50 % duty averages to half its rail,
    vreg for the divider's tail-gate buffers and vdd for the converters' outputs."""
    rail = {"vbi": vreg, "vbq": vreg, "va_i": vdd, "vab_i": vdd, "va_q": vdd, "vab_q": vdd}
    return {n: rail[n] / 2 for n, _node, _src in REST_NODES}


def start_at_rest(sim, band, trim, lk, rate, icode, start, p, k_ring, tag):
    """The ten cycles' start from the settling run's state (R38, R42), in short runs of the deck
    with the pump enabled at the operating point: the free run, from the settled filter with the
    reference off and REST_NODES at their guessed running values (guessed_values, at the lock
    point's vreg), gives their running values before fb's first edge, and counts the transistor
    ring from T_FREQ0 to that edge: vctrl and C1 move by -df / (Kvco Kreg) (k_ring, Hz per volt of
    vctrl); its fb edge, moved by the ring's offset, is the probes' guess. Two probes, that deck
    with the running values and the reference's first edge placed before fb's, up to half a
    cycle after it, give the first cycle's fb - ref, up - dn and the charge the cycle leaves on
    the filter: the up - dn that leaves none is the transistors' rest (rest_pulse), and the
    secant of up - dn on fb - ref places the reference for it. The settling run's rest only
    guesses the probes' places: its behavioural blocks' rest was 2-17 ps off the transistors'
    (docs/failures.md, loop bench item 18).
    Returns (the deck's start: vctrl, v1, nodes, e_rest (fb - ref), t_fb1; figures)."""
    guess = guessed_values(lk["vreg"], sim.cond["vdd"])
    w, t_f = rest_run(sim, band, trim, lk, rate, icode, {**start, "nodes": guess}, tag + "_free")
    if not np.isfinite(t_f):
        raise spice.SimError(f"{tag}_free: psdiv gave no fb edge after its release")
    dn_up = waves.crossings(w["time"], w["dn"], sim.cond["vdd"] / 2)
    if not np.any(dn_up > t_f):
        raise spice.SimError(f"{tag}_free: the detector gave no dn after fb's first edge")
    nodes = running_values(w["time"], w, t_f)
    m = w["time"] <= t_f - 0.5e-9
    f_ring = ring_frequency(w["time"][m], (w["op"] - w["on"])[m], T_FREQ0)
    f_target = 2 * rate * 1e6
    off = f_ring / f_target - 1
    dv_ring = -(f_ring - f_target) / k_ring
    st2 = {**start, "vctrl": start["vctrl"] + dv_ring, "v1": start["v1"] + dv_ring, "nodes": nodes}
    h = sim.cond["vdd"] / 2

    def charge(w, t_to):
        """The filter's charge C1 v1 + C2 vctrl, each node's mean over the 3 ns before t_to (the
        ring's ripple on vctrl averages out over two of its periods)."""
        t = w["time"]
        return (p["c1"] * waves.mean_over(t, w["v1"], t_to - 3e-9, t_to)
                + p["c2"] * waves.mean_over(t, w["vctrl"], t_to - 3e-9, t_to))

    def probe(t_fb, e, name):
        """The probe with the reference's first edge e before fb's expected edge t_fb: fb's
        edge, fb - ref and up - dn of its first cycle, and the charge the cycle left on the
        filter (from 1 ns before its ref edge to 1 ns before the next: pulses and leakage)."""
        t_ref0 = t_fb - e - EDGE_HALF
        w, t_b = rest_run(sim, band, trim, lk, rate, icode, st2, name, t_ref0=t_ref0)
        ref = waves.crossings(w["time"], w["ref"], h)
        if not len(ref) or not np.isfinite(t_b):
            raise spice.SimError(f"{name}: no ref or fb edge")
        cyc = np.array([ref[0], ref[0] + TREF])
        for out in ("up", "dn"):
            if pulses_per_cycle(waves.crossings(w["time"], w[out], h), cyc)[0] != 1:
                raise spice.SimError(f"{name}: the detector's {out} did not pulse once in the "
                                     f"first cycle")
        pe = float(per_cycle_error(w["time"], w["up"], w["dn"], h, cyc)[0])
        dq = charge(w, ref[0] + TREF - 1e-9) - charge(w, ref[0] - 1e-9)
        return t_b, t_b - float(ref[0]), pe, dq

    # the first probe at the guess of the rest, on the free run's fb edge as the ring's offset
    # moves it (the ring's phase runs from the operating point); the divider may settle into its
    # other phase from an .ic a few uV apart (tt 320: fb 1.55 ns, one ring cycle, later): probe
    # again from the probe's own edge, once
    t_guess = t_f + off * t_f
    e_guess = start["pe_rest"] - OFF_GUESS
    t_b, ee1, pe1, dq1 = probe(t_guess, e_guess, tag + "_probe")
    n_probe = 1
    if abs(ee1 - e_guess) >= 0.2e-9:
        t_b, ee1, pe1, dq1 = probe(t_b, e_guess, tag + "_probe2")
        n_probe += 1
        if abs(ee1 - e_guess) >= 0.2e-9:
            raise spice.SimError(f"{tag}: fb's first edge moved {ee1 * 1e12:.0f} ps from the "
                                 f"probe's reference in two probes")
    # the second probe where the guessed slope puts the rest, at least PROBE_SEP away
    e2 = ee1 - (pe1 - start["pe_rest"]) / SLOPE_GUESS
    if abs(e2 - ee1) < PROBE_SEP:
        e2 = ee1 + (PROBE_SEP if e2 >= ee1 else -PROBE_SEP)
    t_b2, ee2, pe2, dq2 = probe(t_b, e2, tag + "_slope")
    n_probe += 1
    if abs(t_b2 - t_b) >= 0.2e-9:
        raise spice.SimError(f"{tag}: fb's first edge moved {(t_b2 - t_b) * 1e12:.0f} ps between "
                             f"the probes")
    slope = probe_slope(ee1, pe1, ee2, pe2)
    pe_rest, gain = rest_pulse(pe1, dq1, pe2, dq2, p["icp"])
    e_rest = ee2 + (pe_rest - pe2) / slope
    figs = {"ring_ppm_start": off * 1e6, "dv_ring_uv": dv_ring * 1e6,
            "probe_ee_ps": ee1 * 1e12, "probe_pe_ps": pe1 * 1e12, "probe_dq_fc": dq1 * 1e15,
            "probe2_ee_ps": ee2 * 1e12, "probe2_pe_ps": pe2 * 1e12, "probe2_dq_fc": dq2 * 1e15,
            "probe_slope": slope, "probe_icp_ua": gain * 1e6, "pe_rest_ps": pe_rest * 1e12,
            "fb_shift_ps": (t_b - t_guess) * 1e12, "probes": n_probe}
    figs |= {f"ic_{n}_v": v for n, v in nodes.items()}
    figs |= {f"ic_{n}_guess_err_mv": (guess[n] - v) * 1e3 for n, v in nodes.items()}
    return {**st2, "e_rest": e_rest, "t_fb1": t_b2}, figs


NAMES = ["ref", "fb", "clk_i", "clk_q", "vctrl", "vreg", "up", "dn", "late", "miss"]


def loop_run(sim, band, trim, lk, rate, icode, t_run, tag, netlist=None, step=STEP, options="",
             start=None, power_after_step=False, save_v1=False):
    """The deck from the lock vctrl (or from start, the settling run's filter state and rest,
    settle_state) with the reference on psdiv's first fb edge (start's e_rest before it): K_LOCK
    cycles in lock (K_REST from start), then the 1 ns phase step and t_run more; its alignment run alike (step,
    options, start). power_mw is the supply's mean over the run's last min(0.5 us, t_run / 2),
    or with power_after_step from the step's first ref edge to the end; save_v1 keeps C1's
    voltage too."""
    if start is None:
        t_fb1 = first_fb(sim, band, trim, lk, rate, icode, netlist, tag + "_align", step, options)
        t_ref0 = t_fb1
    else:                       # start_at_rest's edge and rest, the ref's crossing on it
        t_fb1 = start["t_fb1"]
        t_ref0 = start["t_fb1"] - start["e_rest"] - EDGE_HALF
    k_pre = K_REST if start is not None else K_LOCK
    t_stop = t_ref0 + k_pre * TREF + t_run
    t_pw = t_stop - step_edge(t_ref0, k_pre) if power_after_step else min(0.5e-6, t_run / 2)
    names = NAMES + (["v1"] if save_v1 else [])
    vecs = ("v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl) v(vreg) v(xtop.up) v(xtop.dn) v(late) v(miss)"
            + (f" v({V1})" if save_v1 else ""))
    save = ("v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl) v(vreg) v(xtop.up) v(xtop.dn) i(vvdd) "
            "v(late) v(miss)" + (f" v({V1})" if save_v1 else ""))
    tail = f"""meas tran ivdd avg i(vvdd) from={t_stop - t_pw:.6g} to={t_stop:.6g}
let p_mw = -ivdd * {sim.cond['vdd']} * 1000
echo "power_mw = $&p_mw"
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat {vecs}"""
    body = loop_deck(band, trim, lk, rate, icode, t_ref0, t_stop, save, tail, step, options,
                     start, t_en=0 if start is not None else None,
                     t_pre=T_PRE_REST if start is not None else T_PRE, k_pre=k_pre)
    t0 = spice.cpu_seconds()
    figs = sim.run(tag, body, netlist=netlist)
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", names)
    if start is not None and not detector_idle(w["time"], w["up"], w["dn"], sim.cond["vdd"] / 2,
                                               min(t_ref0, t_fb1) - 0.1e-9):
        raise spice.SimError(f"{tag}: the detector was not idle before the first edges")
    res = judge(w, rate, sim.cond["vdd"], t_ref0, t_stop, t_pw, k_pre)
    if "power_mw" not in figs:
        raise spice.SimError(f"{tag}: no power_mw in the run")
    res["power_mw"] = figs["power_mw"]
    res["t_ref0"], res["t_stop"] = t_ref0, t_stop
    res["cpu_s"] = spice.cpu_seconds() - t0
    return res, w


def step_edge(t_ref0, k_pre=K_LOCK):
    """The reference's first edge after the step (ref_source)."""
    return t_ref0 + k_pre * TREF + STEP_NS * 1e-9


def drift_per_cycle(ee_pre):
    """How far fb - ref moves a cycle over the cycles before the step (s): the largest change
    from one cycle to the next. Raises on fewer than three cycles or a slipped one (nan)."""
    e = np.asarray(ee_pre, float)
    if len(e) < 3 or not np.all(np.isfinite(e)):
        raise ValueError("drift: fewer than three cycles before the step, or one without fb")
    return float(np.max(np.abs(np.diff(e))))


def settle_state(w, res, n_last=N_LAST):
    """The settling run's state for the ten cycles (R38): vctrl and C1's voltage half a period
    after its last whole cycle's ref edge (the pump off), and fb - ref at rest, the mean over its
    last n_last cycles. Raises when the run holds no C1 voltage or too few cycles."""
    if "v1" not in w:
        raise spice.SimError("settling run: C1's voltage was not saved")
    ee = np.asarray(res["ee"], float)
    if len(ee) < n_last or not np.all(np.isfinite(ee[-n_last:])):
        raise spice.SimError("settling run: too few whole cycles at its end, or one slipped")
    # half a period after each of the last n_last whole cycles' ref edges (the pump off): the
    # behavioural psdiv's edges move by tens of ps from cycle to cycle, so the means
    t_s = res["ref_edges"][-(n_last + 1):-1] + TREF / 2
    if not (w["time"][0] <= t_s[0] and t_s[-1] <= w["time"][-1]):
        raise spice.SimError("settling run: its state's time is outside the run")
    pe = np.asarray(res["pe"], float)[-n_last:]
    return {"vctrl": float(np.mean(np.interp(t_s, w["time"], w["vctrl"]))),
            "v1": float(np.mean(np.interp(t_s, w["time"], w["v1"]))),
            "e_rest": float(np.mean(ee[-n_last:])), "pe_rest": float(np.mean(pe)),
            "t": float(t_s[-1]), "drift_s": drift_per_cycle(ee[-n_last:])}


def judge(w, rate, vdd, t_ref0, t_stop, t_meas, k_pre=K_LOCK):
    """Lock (R18), phase error per reference cycle, I frequency, quadrature and duty; the k_pre
    cycles before the step, and the drift over the last K_LOCK of them (R38)."""
    t = w["time"]
    half = vdd / 2
    ref_all = waves.crossings(t, w["ref"], half)
    ref_all = ref_all[ref_all >= t_ref0 - 1e-12]
    ref_edges = ref_all[k_pre:]                                       # from the step on
    fb_edges = waves.crossings(t, w["fb"], half)
    fb_edges = fb_edges[fb_edges >= t_ref0 - TREF / 2]
    pe = per_cycle_error(t, w["up"], w["dn"], half, ref_edges)
    ee = edge_error_per_cycle(ref_edges, fb_edges)
    # the cycles before the step: the loop's rest (R38), its edges' drift and its pulse
    pre = ref_all[:k_pre + 1]
    if len(pre) < k_pre + 1:
        raise spice.SimError("the run holds fewer ref edges than its cycles before the step")
    ee_pre = edge_error_per_cycle(pre, fb_edges)
    pe_pre = per_cycle_error(t, w["up"], w["dn"], half, pre)
    lock = judge_lock(ref_edges, fb_edges, waves.crossings(t, w["up"], half),
                      waves.crossings(t, w["dn"], half), n_last=min(N_LAST, len(ref_edges) - 1))
    t_from = t_stop - t_meas
    ri = waves.crossings(t, w["clk_i"], half)
    rq = waves.crossings(t, w["clk_q"], half)
    ri, rq = ri[ri > t_from], rq[rq > t_from]
    t_i = waves.mean_period(ri)
    if not np.isfinite(t_i):
        raise spice.SimError("the I clock has fewer than three edges at the run's end")
    return {**lock,
            "f_i_mhz": 1e-6 / t_i,
            "quad_err_deg": quad_err_deg(ri, rq, t_i),
            "duty_i_pct": waves.duty(t, w["clk_i"], half, t_from, t_stop),
            "duty_q_pct": waves.duty(t, w["clk_q"], half, t_from, t_stop),
            "pe_first_ps": float(pe[0] * 1e12),
            "pe_peak_ps": float(np.max(np.abs(pe)) * 1e12),
            "pe_last_ps": float(pe[-1] * 1e12),
            "late_at_end": int(np.max(w["late"][t > t_from]) > half),
            "vctrl_final": float(np.mean(w["vctrl"][t > t_from])),
            "vreg_final": float(np.mean(w["vreg"][t > t_from])),
            "pe": pe, "ee": ee, "ref_edges": ref_edges, "ee_pre": ee_pre, "pe_pre": pe_pre,
            "drift_ps": drift_per_cycle(ee_pre[-K_LOCK:]) * 1e12}


# ---- the settling run: the blocks at the ring's rate behavioural, fitted at this corner (R19) ----

# The ring, the divider and psdiv carry the loop's dynamics and are fitted below; the tap, the
# converters and the buffers only load or buffer them, and are taken as their views stand.
# pfd, cp, lpf, reg and bias stay on transistors.
BEHAV_FITTED = ("ring", "ilfd", "psdiv")
BEHAV_AS_IS = ("tap", "cml2cmos", "obuf")


def set_params(text, values):
    """The behavioural view's text with .param values replaced (each must be there)."""
    for k, v in values.items():
        text, n = re.subn(rf"(\b{k}\s*=\s*)[^\s]+", rf"\g<1>{v:.6g}", text, count=1)
        if n != 1:
            raise spice.SimError(f"behavioural view has no parameter {k}")
    return text


def drop_subckts(text, names):
    """The netlist without the .subckt ... .ends blocks of these cells."""
    out, skip = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt "):
            skip = low.split()[1] in names
        if not skip:
            out.append(line)
        if low.startswith(".ends"):
            skip = False
    return "\n".join(out) + "\n"


def ring_fit(rg, vdd):
    """The behavioural ring's band frequency, gain and switched capacitance from the ring's
    transistor runs at the lock point: f = f_band (1 + kv (vreg - 1)), I = ceff vreg f."""
    f_lock, vreg, kvco = rg["f_mhz"] * 1e6, rg["vreg"], rg["kvco"]
    f_band = f_lock - kvco * (vreg - 1.0)
    if not (f_band > 0 and kvco > 0):
        raise spice.SimError(f"ring fit: f_band {f_band:.4g} Hz, Kvco {kvco:.4g} Hz/V")
    return {"f_band": f_band, "kv": kvco / f_band, "ceff": rg["i_ring"] / (vreg * f_lock)}


def mixed_netlist(sim, band, code, rate, rg):
    """The leaf cells with the ring, ilfd and psdiv as their behavioural views, fitted to this
    corner: the ring to its transistor runs at the lock point; the divider free-running at
    the target at the picked code at the lock vreg, with the least lock range of its rows;
    psdiv counts 8 + S exactly (its bench's ratio rows). tap, cml2cmos and obuf as views."""
    fit = ring_fit(rg, sim.cond["vdd"])
    ring = (spice.ROOT / "behav/ring.spice").read_text()
    ring = set_params(ring, {f"ring_f{k}": fit["f_band"] for k in range(8)}
                      | {"ring_kv": fit["kv"], "ring_ceff": fit["ceff"]})
    ilfd = (spice.ROOT / "behav/ilfd.spice").read_text()
    step = float(re.search(r"ilfd_step\s*=\s*([^\s]+)", ilfd).group(1))
    kv = float(re.search(r"ilfd_kv\s*=\s*([^\s]+)", ilfd).group(1))
    fmin = rate * 1e6 / (step ** code * (1 + kv * (rg["vreg"] - 1.0)))
    ilfd = set_params(ilfd, {"ilfd_fmin": fmin, "ilfd_lock": ILFD_LOCK_FIT})
    cells = drop_subckts(Path(sim.netlist).read_text(), BEHAV_FITTED + BEHAV_AS_IS)
    views = [ring, ilfd] + [(spice.ROOT / f"behav/{c}.spice").read_text()
                            for c in ("psdiv",) + BEHAV_AS_IS]
    path = sim.dir / "cells_settle.spice"
    path.write_text(cells + "".join(views))
    return str(path), fit


# ---- the command ----

def note_run(workdir, what):
    """run.txt in a work folder outside signoff: the command and the commit it ran on (with
    '-dirty' for uncommitted changes), which make plots names in a plot's caption."""
    import subprocess
    g = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                       capture_output=True, text=True)
    at = g.stdout.strip() if g.returncode == 0 else "a tree outside git"
    (Path(workdir) / "run.txt").write_text(f"{what} on {at}\n")


def check_point(corner, rate):
    """The corner and rate of a run from the command line (make loop, make model, make ilfd):
    one the specification names, else a stop at once with the valid list. Returns the rate."""
    table = spice.corners()
    if corner not in table:
        raise SystemExit(f"unknown CORNER '{corner}': valid corners are {', '.join(table)}")
    try:
        mhz = int(str(rate))
    except ValueError:
        mhz = None
    if mhz not in spice.RATES:
        raise SystemExit(f"unknown RATE '{rate}': valid rates are "
                         f"{', '.join(map(str, spice.RATES))} (MHz)")
    return mhz


def print_figures(out):
    for k, v in out.items():
        if isinstance(v, float) and not np.isfinite(v):
            raise spice.SimError(f"loop: {k} is not finite")
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def with_limit(p, lim):
    """The model's parameters with the detector's pulse limit measured in this run."""
    return {**p, "pfd_lim_up": lim["lim_up"], "pfd_lim_dn": lim["lim_dn"]}


def switching_charge(p, pe_rest):
    """The pump's switching charge a cycle (C), from the transistors' own rest in the same run:
    at rest the pulse's charge Icp (up - dn) cancels it, q_sw = -Icp mean(up - dn) (docs/design/
    model.md, "The cause at ff"). pe_rest: up - dn (s) in cycles at rest."""
    pe_rest = np.asarray(pe_rest, float)
    if len(pe_rest) < 2 or not np.all(np.isfinite(pe_rest)):
        raise spice.SimError("switching charge: fewer than two finite cycles at rest")
    return float(-p["icp"] * np.mean(pe_rest))


def model_step(sim, rate, band, lk, icode, pe, lim, pe_rest, trim=8):
    """The model's phase error per cycle after the 1 ns step, from the blocks measured at this
    lock point (benches/measure.py loop_params), the detector's pulse limit measured in this
    run (lim, measure.pfd_limit) and the pump's switching charge from the run's cycles at rest
    (pe_rest, switching_charge), the ring's gain with the divider at trim code trim, against the transistors' pe: step_err_pct. Returns
    (step_err_pct, the model's pe, its fb - ref per cycle, the parameters with the limit, q_sw)."""
    import loop
    import measure
    p, blk = measure.loop_params(sim, rate, band, lk["vctrl"], icode=icode, trim=trim)
    q_sw = switching_charge(p, pe_rest)
    pe_model, ee_model = loop.step_error_per_cycle({**with_limit(p, lim), "q_sw": q_sw},
                                                   STEP_NS * 1e-9, len(pe), edges=True)
    return loop.step_err_pct(pe_model, pe), pe_model, ee_model, with_limit(p, lim), q_sw


def limit_figures(lim):
    """The pulse limit's figures as printed (ps)."""
    return {"pfd_tau_up_ps": lim["tau_up"] * 1e12, "pfd_tau_dn_ps": lim["tau_dn"] * 1e12,
            "pfd_reset_ps": lim["reset_up"] * 1e12, "pfd_lim_up_ps": lim["lim_up"] * 1e12,
            "pfd_lim_dn_ps": lim["lim_dn"] * 1e12, "pfd_pe_step_ps": lim["pe_step"] * 1e12}


def edge_figures(prefix, res, ee_model, p_lim):
    """For reading, not a row's figure: the true phase error's first and last cycles (ps), the
    model's difference from the transistors on it as a share of its peak, and step_err_pct
    again with the model started from the transistors' own first-cycle edge error in place of
    the 1 ns step (the bench's loop is not quite settled when the step comes)."""
    import loop
    ee = res["ee"]
    out = {}
    if np.all(np.isfinite(ee)):
        out[f"{prefix}ee_first_ps"] = float(ee[0] * 1e12)
        out[f"{prefix}ee_last_ps"] = float(ee[-1] * 1e12)
        out[f"{prefix}edge_err_pct"] = loop.step_err_pct(ee_model, ee)
        pe0 = loop.step_error_per_cycle(p_lim, -ee[0], len(res["pe"]))
        out[f"{prefix}step_err_from_ee0_pct"] = loop.step_err_pct(pe0, res["pe"])
    return out


def cmd_loop(args):
    t_wall = time.time()
    if spice.under_signoff():
        cond = spice.condition()
        corner, rate = cond["corner"], cond["rate"]
        workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
        whole = (corner, rate) == WHOLE_AT
    else:
        corner, rate = args.corner, check_point(args.corner, args.rate)
        workdir = spice.ROOT / "build/loop" / f"{corner}_{rate}"
        whole = not args.two_runs
    if args.view == "behav":
        return behav_loop(rate, corner)
    # outside signoff the divider is its drawn layout's extraction too (make layout), as in CI
    drawn = () if spice.under_signoff() else ("ilfd",)
    if spice.under_signoff():
        # The whole run is the sign-off run's longest (about 45 CPU-minutes), CI's critical path:
        # its ngspice runs take make test's slots first (rank -10), the loop's points next (-5),
        # ahead of every other run's (benches/slots.py); the OS priority follows where it can be
        # raised (root), and otherwise the run goes on at its own.
        import slots
        slots.rank = -10 if whole else -5
        try:
            os.setpriority(os.PRIO_PROCESS, 0, slots.rank)
        except (PermissionError, OSError):
            pass
    sim = spice.Sim(workdir, corner=corner, rate=rate, extracted=drawn)
    if not spice.under_signoff():
        note_run(workdir, f"make loop CORNER={corner} RATE={rate}"
                 + (" (python3 benches/foyl.py loop --two-runs)" if not whole else ""))
    log(f"corner {corner}, {sim.cond['vdd']} V, {sim.cond['temp']} C, rate {rate} MHz, "
        f"{'the whole transistor run' if whole else 'two runs (settling, ten cycles)'}")
    band, lk, code, n_tests, n_runs = pick_codes(sim, rate, args.band, args.trim)
    if code is None:
        log("no trim code locks the divider: calibration failure")
        print_figures({"locked": 0, "cal_fail": 1})
        return 0
    icode = cp_code(rate, band)
    log(f"trim picked: code {code} after {n_tests} tests of the rule ({n_runs} runs); "
        f"pump code {icode}")
    import measure
    lim = measure.pfd_limit(sim, icode, lk["vctrl"])
    cost_mark("pfd_limit")
    log(f"pulse limit (pfd, cp, lpf on transistors): up {lim['tau_up'] * 1e12:.0f} ps, "
        f"dn {lim['tau_dn'] * 1e12:.0f} ps, reset {lim['reset_up'] * 1e12:.0f} ps; "
        f"net up - dn limit +{lim['lim_up'] * 1e12:.0f} / -{lim['lim_dn'] * 1e12:.0f} ps")
    out = {"band": band, "trim_code": code, "cp_code": icode, "trim_tests": n_tests,
           "trim_runs": n_runs, "vctrl_lock": lk["vctrl"]} | limit_figures(lim)
    if whole:
        log(f"whole loop on transistors for {T_LOOP * 1e6:.1f} us ...")
        res, w = loop_run(sim, band, code, lk, rate, icode, T_LOOP, "loop")
        cost_mark("whole")
        log(f"transient done: {res['cpu_s']:.0f} CPU-s")
        # the switching charge from the run's own rest: its last ten cycles, 2.4 us after the step
        pe_rest = rest_pulses(w, res, sim.cond["vdd"])
        err, pe_model, ee_model, p_lim, q_sw = model_step(sim, rate, band, lk, icode, res["pe"],
                                                          lim, pe_rest, trim=code)
        out |= {"locked": res["locked"], "power_mw": res["power_mw"], "step_err_pct": err,
                "q_sw_fc": q_sw * 1e15, "pe_rest_ps": float(np.mean(pe_rest) * 1e12),
                "drift_ps": res["drift_ps"]}
        out |= edge_figures("", res, ee_model, p_lim)
        keep = ("fb_err_max_ps", "n_ref", "n_fb", "cycles_without_pulse", "f_i_mhz",
                "quad_err_deg", "duty_i_pct", "duty_q_pct", "pe_first_ps", "pe_peak_ps",
                "pe_last_ps", "late_at_end", "vctrl_final", "vreg_final")
        out |= {k: res[k] for k in keep}
    else:
        # the ring's runs with the divider at the picked code, whose load moves the ring's
        # frequency (R42: +537 ppm at ff 320 from code 8's fit)
        p, blk = measure.loop_params(sim, rate, band, lk["vctrl"], icode=icode, trim=code)
        cost_mark("blocks")
        cells, fit = mixed_netlist(sim, band, code, rate, blk["ring"])
        log(f"settling run: ring fitted at {fit['f_band'] / 1e6:.1f} MHz (vreg 1 V), "
            f"kv {fit['kv']:.3f} /V; {T_SETTLE * 1e6:.1f} us ...")
        st, w = loop_run(sim, band, code, lk, rate, icode, T_SETTLE, "settle", netlist=cells,
                         step=SETTLE_STEP, options=SETTLE_OPTIONS, save_v1=True)
        cost_mark("settle")
        settled = settle_state(w, st)
        save_settle_cycles(workdir / "settle_per_cycle.csv", w, st)
        log(f"settling run: locked {st['locked']}, {st['cpu_s']:.0f} CPU-s; at its end vctrl "
            f"{settled['vctrl']:.6f} V, C1 {settled['v1']:.6f} V, fb - ref {settled['e_rest'] * 1e12:.1f} ps, "
            f"up - dn {settled['pe_rest'] * 1e12:.1f} ps; ten cycles on transistors ...")
        # half a cycle more than ten, so the run holds eleven ref edges and ten whole cycles;
        # from the settling run's filter state, the reference its rest fb - ref before fb
        k_ring = p["kvco"] * blk["ring"]["kreg0"]
        start, figs_start = start_at_rest(sim, band, code, lk, rate, icode, settled, p, k_ring,
                                          "tencyc")
        log(f"start at rest: the ring {figs_start['ring_ppm_start']:+.0f} ppm at the settling "
            f"state, vctrl moved {figs_start['dv_ring_uv']:+.1f} uV; probes fb - ref "
            f"{figs_start['probe_ee_ps']:.1f} / {figs_start['probe2_ee_ps']:.1f} ps, up - dn "
            f"{figs_start['probe_pe_ps']:.1f} / {figs_start['probe2_pe_ps']:.1f} ps, slope "
            f"{figs_start['probe_slope']:.3f}; the reference {start['e_rest'] * 1e12:.1f} ps before fb")
        res, _ = loop_run(sim, band, code, lk, rate, icode, (N_SHORT + 0.5) * TREF, "tencyc",
                          step=REST_STEP, start=start, power_after_step=True)
        cost_mark("tencyc")
        # the sign on the edges (the true phase error), the detector pulsing on both outputs
        # in every one of the ten cycles (a dead detector or pump never passes)
        sign_ok = correction_sign(res["ee"], res["pe"])
        count_ok = int(res["n_ref"] == res["n_fb"] == N_SHORT)
        pulse_ok = int(res["cycles_without_pulse"] == 0)
        # at rest before the step (R38): fb - ref moves under REST_PS a cycle over the last
        # K_LOCK cycles before it; the switching charge from the same cycles' up - dn
        rest_ok = int(res["drift_ps"] < REST_PS)
        import loop
        q_sw = switching_charge(p, res["pe_pre"][-K_LOCK:])
        pe_model, ee_model = loop.step_error_per_cycle({**with_limit(p, lim), "q_sw": q_sw},
                                                       STEP_NS * 1e-9, len(res["pe"]), edges=True)
        err = loop.step_err_pct(pe_model, res["pe"])
        if not rest_ok:
            log(f"the ten cycles were not at rest before the step: fb - ref moved "
                f"{res['drift_ps']:.2f} ps a cycle (at most {REST_PS}); step_err_pct is not given")
        out |= {"locked": int(st["locked"] and sign_ok and count_ok and pulse_ok),
                ("step_err_pct" if rest_ok else "step_err_pct_not_at_rest"): err,
                # the supply over the ten cycles after the step (the step's ref edge to the end)
                "power_mw": res["power_mw"],
                "tencyc_drift_ps": res["drift_ps"], "tencyc_rest_ok": rest_ok,
                "settle_pe_rest_ps": settled["pe_rest"] * 1e12, **figs_start,
                "tencyc_e_start_ps": start["e_rest"] * 1e12,
                "q_sw_fc": q_sw * 1e15,
                "tencyc_pe_rest_ps": float(np.mean(res["pe_pre"][-K_LOCK:]) * 1e12),
                "tencyc_ee_rest_ps": float(np.mean(res["ee_pre"][-K_LOCK:]) * 1e12),
                "tencyc_drift_all_ps": drift_per_cycle(res["ee_pre"]) * 1e12,
                "settle_locked": st["locked"], "settle_fb_err_max_ps": st["fb_err_max_ps"],
                "settle_cycles_without_pulse": st["cycles_without_pulse"],
                "settle_f_i_mhz": st["f_i_mhz"], "settle_vctrl": settled["vctrl"],
                "settle_v1": settled["v1"], "settle_ee_rest_ps": settled["e_rest"] * 1e12,
                "settle_drift_ps": settled["drift_s"] * 1e12,
                "tencyc_count_ok": count_ok, "tencyc_sign_ok": sign_ok, "tencyc_pulse_ok": pulse_ok,
                "tencyc_pe_first_ps": res["pe_first_ps"], "tencyc_pe_last_ps": res["pe_last_ps"],
                "tencyc_quad_err_deg": res["quad_err_deg"]}
        out |= edge_figures("tencyc_", res, ee_model, with_limit(p, lim))
    cost_mark("model")
    out |= {f"cpu_{k}_s": round(v) for k, v in COST.items()}
    out["cpu_s"] = round(spice.cpu_seconds())
    print_figures(out)
    n = len(res["pe"])
    np.savetxt(workdir / "phase_error_per_cycle.csv",
               np.column_stack([res["ref_edges"][:n], res["pe"], np.asarray(pe_model)[:n],
                                res["ee"], np.asarray(ee_model)[:n]]),
               delimiter=",", header="ref_edge_s,transistors_up_minus_dn_s,model_up_minus_dn_s,"
               "transistors_fb_minus_ref_s,model_fb_minus_ref_s", comments="")
    if whole and not spice.under_signoff():
        png = workdir / f"lock_transient_{corner}_{rate}.png"
        plot_lock(w, res, png, corner, rate, pe_model,
                  run=(workdir / "run.txt").read_text().strip())
        log(f"lock: {'yes' if res['locked'] else 'NO'}; power {res['power_mw']:.2f} mW; "
            f"quadrature error {res['quad_err_deg']:.2f} deg; plot {png}")
    if not spice.under_signoff():
        log(f"wall time {(time.time() - t_wall) / 60:.1f} min, CPU {spice.cpu_seconds() / 60:.1f} min "
            f"(one core)")
    return 0


def rest_pulses(w, res, vdd, n_last=N_LAST):
    """up - dn (s) in the run's last n_last whole cycles: the whole run's rest, 2.4 us after
    its step."""
    edges = res["ref_edges"][-(n_last + 1):]
    if len(edges) < n_last + 1:
        raise spice.SimError("the run holds too few cycles at its end for its rest")
    return per_cycle_error(w["time"], w["up"], w["dn"], vdd / 2, edges)


def save_settle_cycles(path, w, res):
    """The settling run per cycle from the step on (small: for the settling run's length, a
    known-answer case in tests/cases/): ref edge, fb - ref, up - dn, vctrl and C1's voltage half
    a period after the edge."""
    n = len(res["ee"])
    t_mid = res["ref_edges"][:n] + TREF / 2
    np.savetxt(path, np.column_stack([res["ref_edges"][:n], res["ee"], res["pe"],
                                      np.interp(t_mid, w["time"], w["vctrl"]),
                                      np.interp(t_mid, w["time"], w["v1"])]),
               delimiter=",", header="ref_edge_s,fb_minus_ref_s,up_minus_dn_s,vctrl_v,v1_v",
               comments="")


def plot_lock(w, res, path, corner, rate, pe_model=None, run="make loop"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    t = w["time"] * 1e6
    ax[0].plot(t, w["vctrl"], label="vctrl")
    ax[0].plot(t, w["vreg"], label="vreg")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="best")
    ax[0].set_title(f"Foyl loop on transistors, {corner}, {rate} MHz ({run})", fontsize=9)
    n = len(res["pe"])
    ax[1].plot(res["ref_edges"][:n] * 1e6, res["pe"] * 1e12, ".-", label="transistors")
    if pe_model is not None:
        ax[1].plot(res["ref_edges"][:n] * 1e6, np.asarray(pe_model)[:n] * 1e12, "--",
                   label="model (model/loop.py)")
        ax[1].legend(loc="best")
    ax[1].axhline(LOCK_PS, ls=":", c="k")
    ax[1].axhline(-LOCK_PS, ls=":", c="k")
    ax[1].set_ylabel("phase error per cycle (ps)")
    ax[1].set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


BEHAV_FIGURES = ("locked", "f_i_mhz", "quad_err_deg", "duty_i_pct", "lock_us",
                 "phase_err_last10_ps", "vctrl_v", "power_mw")


def behav_figures(text):
    """The behavioural deck's figures, from its closing echo lines (not the measure lines of its
    per-cycle loop); each must be there once and be a number."""
    out = {}
    for line in text.splitlines():
        m = spice.FIGURE.match(line)
        if m and m.group(1) in BEHAV_FIGURES:
            if m.group(1) in out:
                raise spice.SimError(f"behavioural loop: {m.group(1)} printed twice")
            out[m.group(1)] = float(m.group(2))
    missing = [k for k in BEHAV_FIGURES if k not in out]
    if missing:
        raise spice.SimError(f"behavioural loop: no {', '.join(missing)} in its output")
    return {k: out[k] for k in BEHAV_FIGURES}


def behav_loop(rate, corner):
    """The behavioural loop (behav/ views, benches/loop_behav.sp): no kit models, ~40 s. The
    views have no corners: it runs at the deck's vdd (1.8 V) and 27 C whatever CORNER says."""
    import subprocess
    work = spice.ROOT / "build/loop_behav"
    work.mkdir(parents=True, exist_ok=True)
    print(f"behavioural loop at {rate} MHz (benches/loop_behav.sp): the views have no corners, "
          f"so CORNER ({corner}) is ignored; 1.8 V, 27 C")
    p = subprocess.run(["ngspice", "-b", "-D", f"rate={rate}", "benches/loop_behav.sp"],
                       cwd=spice.ROOT, capture_output=True, text=True)
    log_path = work / f"run_{rate}.log"
    log_path.write_text(p.stdout + p.stderr)
    if p.returncode:
        raise SystemExit(f"behavioural loop failed (ngspice exit {p.returncode}): see {log_path}")
    try:
        figs = behav_figures(p.stdout)
    except spice.SimError as e:
        raise SystemExit(f"{e}: see {log_path}")
    print_figures(figs | {"locked": int(figs["locked"])})
    return 0


def model_workdir(args):
    """Corner, rate and work folder of a model run, under signoff or from the command line."""
    if spice.under_signoff():
        cond = spice.condition()
        return cond["corner"], cond["rate"], Path(os.environ.get("SIGNOFF_DIR", "."))
    rate = check_point(args.corner, args.rate)
    return args.corner, rate, spice.ROOT / "build/model" / f"{args.corner}_{rate}"


def out_jitter(temp_c, vdd, f_i):
    """Edge jitter of the divider, converters and buffers, and of pfd and psdiv (s rms): kT/C
    estimates at their switching nodes, not simulated. The divider's output is a sine of
    0.15 V amplitude at f_i (a 0.3 V differential swing) on the 8 fF of its route plus 5 fF of
    gates; a converter's CMOS edge is vdd over 60 ps on 22 fF; the buffer drives the strobe
    route's 350 fF at vdd over 100 ps; pfd and psdiv are four CMOS nodes of 10 fF at 60 ps."""
    import noise
    ilfd = noise.ktc_jitter(temp_c, [13e-15], 2 * np.pi * f_i * 0.15)
    conv = noise.ktc_jitter(temp_c, [22e-15], vdd / 60e-12)
    obuf = noise.ktc_jitter(temp_c, [350e-15, 20e-15], vdd / 100e-12)
    fb = noise.ktc_jitter(temp_c, [10e-15] * 4, vdd / 60e-12)
    return float(np.sqrt(ilfd ** 2 + conv ** 2 + obuf ** 2)), fb


def cmd_model(args):
    """The model bench: block figures on transistors at this corner, then the loop model."""
    import loop
    import measure
    import noise
    import startup
    import runcost
    corner, rate, workdir = model_workdir(args)
    sim = runcost.CountedSim(workdir, corner=corner, rate=rate,    # ring_freq at vmid repeats
                             csv=workdir / "runs_cpu.csv")
    if not spice.under_signoff():
        note_run(workdir, f"make model CORNER={corner} RATE={rate}")
    cond = sim.cond
    pkg = startup.read_pkg()
    log(f"model: corner {corner}, {cond['vdd']} V, {cond['temp']} C, rate {rate} MHz")
    band = measure.band_search(sim, rate)
    lk = measure.lock_vctrl(sim, band, rate)
    f_vmid = measure.ring_freq(sim, band, None)["f_mhz"]
    log(f"band {band}; lock vctrl {lk['vctrl']:.4f} V; ring at vmid {f_vmid:.1f} MHz")
    p, blk = measure.loop_params(sim, rate, band, lk["vctrl"], icode=cp_code(rate, band),
                                 reg_loads=[0.3e-3, 3e-3])
    np.savez(workdir / "loop_params.npz", **p)       # for the cp_i table and the fault check
    fc, pm = loop.bandwidth_margin(p)
    out = {"bw_mhz": fc / 1e6, "pm_deg": pm}
    f_i = rate * 1e6
    # start-up: the worst of three phases at the close (psdiv's first fb three I cycles after
    # its release, and either end of the detector's range)
    phases = [3 / f_i, loop.TREF / 2 - 1e-9, -(loop.TREF / 2 - 1e-9)]
    runs = [startup.lock_time(p, pkg, (f_vmid - 2 * rate) * 1e6, ph) for ph in phases]
    st = max(runs, key=lambda r: r["total"])
    out["lock_us"] = st["total"] * 1e6
    do_noise = args.noise or rate == 400        # the jitter row is ss 400; tt and ff beside it
    if do_noise:
        rows, f, parts = jitter_table(sim, band, lk, p, blk, cond, f_i)
        out["jitter_ps"] = rows["total"] * 1e12
    figs = {"band": band, "cp_code": blk["icode"], "vctrl_lock": lk["vctrl"],
            "vreg_lock": blk["ring"]["vreg"], "ring_mhz": blk["ring"]["f_mhz"],
            "kvco_mhz_per_v": p["kvco"] / 1e6, "kreg0": blk["ring"]["kreg0"],
            "icp_ua": p["icp"] * 1e6, "cp_mismatch_pct": blk["pump"]["mismatch_pct"],
            "r_kohm": p["r"] / 1e3, "c1_pf": p["c1"] * 1e12, "c2_pf": p["c2"] * 1e12,
            "i_ring_ma": blk["ring"]["i_ring"] * 1e3}
    for tag, r in zip(("lock", "lo", "hi"), blk["reg"]):
        rfc, rpm = measure.reg_loop_gain(r["f"], r["h"])
        figs[f"reg_fc_mhz_{tag}"] = rfc / 1e6
        figs[f"reg_pm_deg_{tag}"] = rpm
    for k, v in st.items():
        figs["t_" + k.replace(" ", "_").replace("+", "_") + "_us"] = v * 1e6
    if do_noise:
        for k, v in rows.items():
            if k != "total":
                figs["jit_" + k.replace(" ", "_").replace("+", "_") + "_ps"] = v * 1e12
    for k, v in {**out, **figs}.items():
        if not np.isfinite(v):
            raise spice.SimError(f"model: {k} is not finite")
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if do_noise:       # for make plots: the phase noise by source, redrawn from this run
        names = list(parts)
        np.savez(workdir / "noise_by_source.npz", f=f, names=np.array(names),
                 parts=np.array([parts[k] for k in names]),
                 rows=np.array([rows[k] for k in names + ["total"]]))
        print("\njitter by source (I clock, 10 kHz-20 MHz, ps rms):", file=sys.stderr)
        for k, v in rows.items():
            print(f"  {k:16s} {v * 1e12:7.2f}", file=sys.stderr)
    # the tuning curves, when plots are asked for (make model; make plots draws the committed
    # one from make model at ss 400): every band at TUNE_VCTRL, in one ngspice process. No row
    # reads them, so the sign-off run leaves them out.
    tune = None
    if args.plots:
        tune = measure.tuning_curves(sim)
        write_tuning(workdir / "tuning_curves.csv", tune)
        # run: a note of where the curves were measured, which make plots' caption carries
        np.savez(workdir / "tuning_curves.npz", **tune,
                 run=np.array(f"the model bench at {corner} {rate} MHz, {sim.cond['vdd']} V, "
                              f"{sim.cond['temp']:g} C"))
    if args.plots:
        plot_dir = Path(args.plots)
        if do_noise:
            noise.plot(f, parts, rows, plot_dir / "phase_noise_by_source.png", corner, rate,
                       run=(workdir / "run.txt").read_text().strip())
        measure.plot_tuning(tune, plot_dir / "tuning_curves.png", corner,
                            run=(workdir / "run.txt").read_text().strip())
        log(f"plots in {plot_dir}")
    for k, (n, rep, c) in sim.by_kind().items():
        log(f"cost: {k}: {n} runs{f' (+{rep} repeats answered)' if rep else ''}, {c:.1f} CPU-s")
    log(f"{sim.runs} transistor runs, {spice.cpu_seconds():.0f} CPU-s in all")
    return 0


def write_tuning(path, tune):
    """The tuning curves as CSV: band, vctrl_v, f_mhz, vreg_v, step_ps (the transient's largest
    step), one row a band and point."""
    rows = ["band,vctrl_v,f_mhz,vreg_v,step_ps"]
    for i, b in enumerate(tune["bands"]):
        for j, v in enumerate(tune["vctrl"]):
            rows.append(f"{int(b)},{v:.4f},{tune['f_mhz'][i, j]:.4f},{tune['vreg'][i, j]:.5f},"
                        f"{int(tune['step_ps'][i])}")
    Path(path).write_text("\n".join(rows) + "\n")


def jitter_table(sim, band, lk, p, blk, cond, f_i):
    """The noise of every source at this lock point, through its transfer function."""
    import loop
    import measure
    import noise
    isf = measure.ring_isf(sim, band, lk["vctrl"], blk["ring"]["f_mhz"])
    rn = measure.ring_noise(sim, band, lk["vctrl"], isf["wave"])
    t_on = measure.pfd_reset(sim)
    f = np.logspace(np.log10(noise.F_LO), np.log10(noise.F_HI), 400)
    out_j, fb_j = out_jitter(cond["temp"], cond["vdd"], f_i)
    cp = blk["pump"]
    src = {"ring": noise.ring_sphi(f, isf["x"], isf["dphi_per_fc"] * 1e15, rn["x"], rn["s_op"],
                                   rn["s_on"], rn["f"]),
           "reg_v": noise.loglog(f, blk["reg"][0]["fn"], blk["reg"][0]["s_v"]),
           "lpf_v": noise.loglog(f, blk["lpf"]["f"], blk["lpf"]["s_v"]),
           "cp_i": noise.loglog(f, cp["f"], cp["s_up"] + cp["s_dn"]),
           "cp_duty": t_on / loop.TREF, "ref_dbc": noise.REF_FLOOR_DBC,
           "fb_jit_s": fb_j, "out_jit_s": out_j}
    log(f"ring ISF: {len(isf['x'])} kicks, |dphi/dq| up to "
        f"{np.max(np.abs(isf['dphi_per_fc'])) * 1e3:.1f} mrad/fC; detector reset {t_on * 1e12:.0f} ps")
    return noise.table(p, src, f)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    lp = sub.add_parser("loop", help="the whole loop on transistors")
    lp.add_argument("--corner", default="tt")
    lp.add_argument("--rate", default="400")
    lp.add_argument("--view", default="tran", choices=["tran", "behav"])
    lp.add_argument("--band", type=int, default=None,
                    help="override the band (as the register override does): no band search")
    lp.add_argument("--trim", type=int, default=None,
                    help="override the trim code: no trim search")
    lp.add_argument("--two-runs", action="store_true",
                    help="the settling run and the ten transistor cycles (CI's way off tt 400)")
    mp = sub.add_parser("model", help="block figures on transistors and the loop model")
    mp.add_argument("--corner", default="tt")
    mp.add_argument("--rate", default="400")
    mp.add_argument("--noise", action="store_true",
                    help="the noise estimate at any rate (always at 400 MHz)")
    mp.add_argument("--plots", default=None, help="draw the model's plots into this folder")
    pp = sub.add_parser("point", help="check a corner and rate as the other commands do")
    pp.add_argument("--corner", default="tt")
    pp.add_argument("--rate", default="400")
    args = ap.parse_args()
    if args.cmd == "point":
        check_point(args.corner, args.rate)
        return 0
    try:
        if args.cmd == "model":
            return cmd_model(args)
        return cmd_loop(args)
    except spice.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
