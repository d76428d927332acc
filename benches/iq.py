#!/usr/bin/env python3
"""iq bench: quadrature and duty of the I and Q clocks at the far ends of the strobe routes."""
import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import foyl  # noqa: E402  divider_locked (the trim test), swallow
import measure  # noqa: E402  circuit, band_search, lock_vctrl
import spice  # noqa: E402
import trim  # noqa: E402  the sequencer's trim rule
import waves  # noqa: E402

FREF = 40e6
STEP = 20e-12          # 50 steps a ring cycle at 1 GHz, as the ring and trim runs use
# The ring starts from its .ic kick and the regulator settles within ~20 ns (model/measure.py);
# the slowest node after that is the tap's AC-coupled input (7 x 7 um MIM into a W 0.35 L 70
# xhigh_po feedback resistor, tau ~40 ns); psdiv is released once iclk runs. After 120 ns the
# worst-cycle error wanders by about +-0.04 deg up to 250 ns; starting the tap's input settled
# did not settle the error sooner (docs/design/iq.md, Cost).
T_RST = 30e-9          # psdiv held in reset while the ring and divider start (as the loop does)
T_SETTLE = 120e-9
# One reference period holds the whole repeating pattern of the bench: psdiv's divide by 8 + S
# and the 40 MHz reference into the obufs both repeat every 25 ns, so each I cycle's place in
# that pattern is seen once; more cycles would repeat the same edges (no noise in the run).
T_WIN = 1.0 / FREF
TAP_PHASES = (0, 1)    # the tap's divide-by-two starts with its output node low, then high
# A guess of the lowest and highest codes that lock (the trim sweep's at tt 400, no mismatch:
# docs/design/iq.md); it only orders the trim runs (TrimTests), never decides a code.
EDGE_GUESS = (3, 15)
GUESS_RUNS = 3         # runs a side may spend following the guess before it asks as the rule does


class MeasureError(RuntimeError):
    """A figure that cannot be computed from the waveforms: the run fails, it never prints nan."""


def log(msg):
    print(f"[iq] {msg}", file=sys.stderr if spice.under_signoff() else sys.stdout, flush=True)


# ---- measurements on edge times and waveforms -------------------------------------------------

def quad_errors(i_edges, q_edges):
    """Q - I - 90 deg at each whole I cycle: the one Q rising edge inside it, over that cycle."""
    i_edges, q_edges = np.asarray(i_edges, float), np.asarray(q_edges, float)
    if len(i_edges) < 2:
        raise MeasureError(f"{len(i_edges)} I edges: no whole I cycle to measure")
    err = []
    for a, b in zip(i_edges[:-1], i_edges[1:]):
        q = q_edges[(q_edges > a) & (q_edges <= b)]
        if len(q) != 1:
            raise MeasureError(f"{len(q)} Q edges in the I cycle at {a * 1e9:.3f} ns (one expected)")
        err.append((q[0] - a) / (b - a) * 360.0 - 90.0)
    return np.array(err)


def quad_err_deg(i_edges, q_edges):
    """Worst |Q - I - 90 deg| over the whole I cycles given."""
    return float(np.max(np.abs(quad_errors(i_edges, q_edges))))


def duty_pct(t, v, level, t_from, t_to):
    """Duty in % over whole periods (model/waves.py's duty), raising where it cannot be read."""
    d = waves.duty(t, v, level, t_from, t_to)
    if not math.isfinite(d):
        raise MeasureError("duty: the clock has no two whole periods with one fall in each")
    return d


def worse(a, b):
    """The worse of two runs' figures (the tap's two starting phases)."""
    return {"quad_err_deg": max(a["quad_err_deg"], b["quad_err_deg"]),
            "duty_min_pct": min(a["duty_min_pct"], b["duty_min_pct"]),
            "duty_max_pct": max(a["duty_max_pct"], b["duty_max_pct"])}


def ring_cycles_per_i(i_edges, ring_edges):
    """Ring rising edges inside each I cycle: 2 in every cycle when the divider is locked."""
    i_edges, ring_edges = np.asarray(i_edges), np.asarray(ring_edges)
    return np.array([np.count_nonzero((ring_edges > a) & (ring_edges <= b))
                     for a, b in zip(i_edges[:-1], i_edges[1:])])


def tap_phase_turns(i_edges, tap_edges):
    """Mean place of the tap's rising edges in the I cycle, in turns (0..1)."""
    i_edges, tap_edges = np.asarray(i_edges), np.asarray(tap_edges)
    ph = []
    for e in tap_edges:
        k = np.searchsorted(i_edges, e) - 1
        if 0 <= k < len(i_edges) - 1:
            ph.append((e - i_edges[k]) / (i_edges[k + 1] - i_edges[k]))
    if not ph:
        raise MeasureError("no tap edge inside a whole I cycle")
    z = np.mean(np.exp(2j * np.pi * np.array(ph)))        # circular mean
    return float(np.angle(z) / (2 * np.pi) % 1.0)


def judge(w, vdd, rate, t_from, t_to):
    """Figures of one run from its waveforms at the far ends of the routes."""
    t, half = w["time"], vdd / 2
    m = (t >= t_from) & (t <= t_to)
    ri = waves.crossings(t[m], w["clk_i"][m], half)
    rq = waves.crossings(t[m], w["clk_q"][m], half)
    mid = 0.5 * (np.max(w["op"][m]) + np.min(w["op"][m]))
    ring = waves.crossings(t[m], w["op"][m], mid)
    n = ring_cycles_per_i(ri, ring)
    if len(n) < 2 or np.any(n != 2):
        raise MeasureError(f"the divider is not locked to the ring in the window "
                           f"(ring edges per I cycle: {n.tolist()})")
    f_i = 1e-6 / waves.mean_period(ri)
    if not abs(f_i / rate - 1) < 0.005:        # lock_vctrl holds the ring within 0.2 %
        raise MeasureError(f"I runs at {f_i:.2f} MHz, not at {rate} MHz: the ring is off its point")
    di = duty_pct(t, w["clk_i"], half, t_from, t_to)
    dq = duty_pct(t, w["clk_q"], half, t_from, t_to)
    tap = waves.crossings(t[m], w["tap_o"][m], half)
    err = quad_errors(ri, rq)
    return {"quad_err_deg": float(np.max(np.abs(err))), "quad_mean_deg": float(np.mean(err)),
            "duty_i_pct": di, "duty_q_pct": dq,
            "duty_min_pct": min(di, dq), "duty_max_pct": max(di, dq),
            "tap_phase": tap_phase_turns(ri, tap), "f_i_mhz": f_i,
            # the tap against the ring's first edge of the window, which both starts share
            "tap_ring": tap_phase_turns(ring[0] + np.arange(len(ri) + 2) / (f_i * 1e6), tap)}


# ---- the circuit ------------------------------------------------------------------------------

def circuit(sim, band, vctrl, code, rate, ref_delay=5e-9):
    """measure.circuit (bias, reg, ring, ilfd, both converters, tap) with psdiv, both obufs and
    their strobe routes appended after it.

    Appended, not interleaved: the kit's mismatch is drawn device by device in netlist order from
    the run's seed, so the blocks that the band, vctrl and trim runs hold keep the same mismatch
    here as there (a run with every block appended gives the same .op to nine digits).
    """
    lines = measure.circuit(sim, band, vctrl, True, code)
    need = {"Cpsd iclk vss 3f", "Cqdum qclk vss 3f"}
    if not need <= set(lines) or not any(l.startswith("Xtap ") for l in lines):
        raise spice.SimError("measure.circuit no longer holds the tap and psdiv's stand-in load")
    lines = [l for l in lines if l not in need]
    s = foyl.swallow(rate)
    vdd = sim.cond["vdd"]
    lines += [
        "Cqdum qclk vss 2f",                       # Q's dummy: psdiv's iclk input, 1.9 fF
        f"Vref ref 0 PULSE(0 {vdd} {ref_delay:.5g} 100p 100p 12.4n 25n)",   # 40 MHz, obufs' bypass
        "Vsel sel_tap 0 0",                        # psdiv counts the I clock
        f"Vs0 s0 0 {vdd if s & 1 else 0}", f"Vs1 s1 0 {vdd if s & 2 else 0}",
        f"Vrst rst_div 0 PWL(0 {vdd} {T_RST:.4g} {vdd} {T_RST + 50e-12:.4g} 0)",
        "Vbyp byp 0 0", f"Ven en_o 0 {vdd}",
        "Xps iclk tap_o sel_tap s0 s1 rst_div fb vdd vss psdiv",
        "Xoi iclk ref byp en_o clk_i_n vdd vss obuf",
        "Xoq qclk ref byp en_o clk_q_n vdd vss obuf",
        "Xri clk_i_n clk_i vss strobe_route",
        "Xrq clk_q_n clk_q vss strobe_route",
        "Cw_ref ref vss 42f", "Cw_fb fb vss 21f",   # netlist/foyl_analog.spice's wire loads
    ]
    return lines


SAVED = ["op", "clk_i", "clk_q", "tap_o"]
# The reference runs free against the ring here, so its phase is arbitrary. At some breakpoints
# (a reference edge, the stop time) trap integration of the whole deck stops with 'timestep too
# small' (tt, no mismatch: at the 117.5 ns edge, and at the stop with the reference held; gear
# runs through). Such a run is repeated with the reference moved by 137 ps, at most twice.
REF_RETRIES = 2


def iq_run(sim, band, lk, code, rate, phase, tag, kick=1):
    """One run of the bench with the tap started in one phase; returns judge()'s figures."""
    for k in range(REF_RETRIES + 1):
        try:
            fig = _iq_run(sim, band, lk, code, rate, phase, tag, 5e-9 + k * 137e-12, kick)
            fig["ref_retries"] = k
            return fig
        except spice.SimError:
            log_text = (sim.dir / f"{tag}.log").read_text(errors="replace").lower()
            if "timestep too small" not in log_text or k == REF_RETRIES:
                raise
            log(f"{tag}: timestep too small; the reference moved by {(k + 1) * 137} ps")


def _iq_run(sim, band, lk, code, rate, phase, tag, ref_delay, kick):
    vdd, vctrl, vr = sim.cond["vdd"], lk["vctrl"], lk["vreg"]
    v_ip, v_in = (vr - 0.15, vr - 0.25) if kick > 0 else (vr - 0.25, vr - 0.15)
    t_stop = T_SETTLE + T_WIN
    body = "\n".join(circuit(sim, band, vctrl, code, rate, ref_delay)) + f"""
* the ring's kick; a 0.1 V kick on I, so the divider's start does not rest on the tap's
* kickback at its balanced point; the tap's start
.ic v(op)=0 v(on)={vdd} v(ip)={v_ip:.4f} v(in)={v_in:.4f} v(qp)={vr - 0.2:.4f}
+ v(qn)={vr - 0.2:.4f} v(xtap.t)={vdd if phase else 0}
.options method=trap
.tran {STEP:.4g} {t_stop:.4g} {T_SETTLE - 2e-9:.4g} {STEP:.4g}
.save {' '.join(f'v({s})' for s in SAVED)}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat {' '.join(f'v({s})' for s in SAVED)}
echo "done = 1"
.endc
"""
    sim.run(tag, body, levels=("benches/strobe_route.spice",))
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", SAVED)
    return judge(w, vdd, rate, T_SETTLE, t_stop)


def turns_apart(a, b):
    return abs((a - b + 0.5) % 1.0 - 0.5)


def both_phases(sim, band, lk, code, rate, pool, tag):
    """The run in both starting phases of the tap; the figures of each and the worse of them.

    The tap's .ic must move its edges by half an I cycle against the ring, else its start was not
    set and the run fails. Near a lock edge the divider can settle into the tap's phase whichever
    way it was kicked, so both starts give one relative phase; then a third run kicks the divider
    the other way. phases_seen says how many relative phases of tap and I the runs met.
    """
    runs = list(pool.map(lambda p: iq_run(sim, band, lk, code, rate, p, f"{tag}_tap{p}"),
                         TAP_PHASES))
    if abs(turns_apart(runs[0]["tap_ring"], runs[1]["tap_ring"]) - 0.5) > 0.2:
        raise MeasureError(f"{tag}: the tap's start was not set: its edges sit at "
                           f"{runs[0]['tap_ring']:.3f} and {runs[1]['tap_ring']:.3f} of an I cycle "
                           f"after the ring's edge in both runs")
    if turns_apart(runs[0]["tap_phase"], runs[1]["tap_phase"]) < 0.25:
        log(f"{tag}: I followed the tap's start; the divider kicked the other way")
        runs.append(iq_run(sim, band, lk, code, rate, 0, f"{tag}_tap0_kick", kick=-1))
    rel = [r["tap_phase"] for r in runs]
    seen = 1 + any(turns_apart(a, rel[0]) > 0.25 for a in rel[1:])
    fig = runs[0]
    for r in runs[1:]:
        fig = worse(fig, r)
    fig = dict(fig, phases_seen=seen)
    return runs, fig


# ---- the ring's point and the trim code, as the sequencer finds them --------------------------

def ring_point(sim, rate):
    band = measure.band_search(sim, rate)
    lk = measure.lock_vctrl(sim, band, rate)
    log(f"band {band}; ring at {lk['f_mhz']:.1f} MHz with vctrl {lk['vctrl']:.4f} V "
        f"(vreg {lk['vreg']:.4f} V)")
    return band, lk


class TrimTests:
    """The trim rule's lock tests (foyl.divider_locked), asked by model/trim.py's rule, with
    answers the rule's own premise settles taken without a run.

    The rule takes the matching codes as one contiguous run (model/trim.py), and so does this:
    a code between two matching codes matches, and a code beyond a failing one, seen from a
    matching one, fails. Where a question is not settled so, a guess of the lock range's ends
    (EDGE_GUESS) picks the run: on the low side, for a code at or above the guessed lowest
    match, that guessed code; below it, the code just under the guess (the high side alike).
    A run that does not settle the question moves the guess one code the way the run showed,
    and after GUESS_RUNS such runs on a side, the code asked is run itself. The rule's answer,
    its questions and their number are what they would be with every question run; only the
    runs are fewer.
    """

    def __init__(self, sim, band, vctrl, rate, guess):
        self.sim, self.band, self.vctrl, self.rate = sim, band, vctrl, rate
        self.guess = {"low": guess[0], "high": guess[1]}
        self.spent = {"low": 0, "high": 0}
        self.ok = {}

    def run(self, code):
        ok, info = foyl.divider_locked(self.sim, self.band, self.vctrl, code, self.rate,
                                       f"trim{code}")
        log(f"trim code {code}: {'locked' if ok else 'not locked'} (I {info['f_i_mhz']:.1f} MHz)")
        self.ok[code] = ok
        return ok

    def known(self, code):
        """The answer for code if a run gave it or the contiguous run settles it, else None."""
        if code in self.ok:
            return self.ok[code]
        hits = [c for c, v in self.ok.items() if v]
        if not hits:
            return None
        lo, hi = min(hits), max(hits)
        if lo <= code <= hi:
            return True
        if any(not v and (code <= c < lo or hi < c <= code) for c, v in self.ok.items()):
            return False
        return None

    def __call__(self, code):
        k = self.known(code)
        while k is None:
            hits = [c for c, v in self.ok.items() if v]
            if not hits:               # the rule's outward search for its first match
                return self.run(code)
            side = "low" if code < min(hits) else "high"
            g, step = self.guess[side], (-1 if side == "low" else 1)
            if g is None or self.spent[side] >= GUESS_RUNS:
                return self.run(code)
            # the guessed end if it would settle the code asked, else the code just past it
            t = g if (code - g) * step <= 0 else g + step
            if t not in trim.CODES or self.known(t) is not None:
                return self.run(code)
            self.spent[side] += 1
            ok = self.run(t)
            if ok and t == g + step:   # the end lies further out than guessed
                self.guess[side] = g + step
            elif not ok and t == g:    # it lies further in
                self.guess[side] = g - step
            k = self.known(code)
        return k

    def locking(self):
        """Every code's answer, all settled once the rule has found both ends of the run."""
        ans = {c: self.known(c) for c in trim.CODES}
        for c in [c for c, v in ans.items() if v is None]:
            ans[c] = self.run(c)
        return [c for c in trim.CODES if ans[c]]


def mismatch_sample(sim, rate, pool):
    """One seed: band, vctrl and trim code found with this run's mismatch, then both tap phases."""
    band, lk = ring_point(sim, rate)
    tests = TrimTests(sim, band, lk["vctrl"], rate, EDGE_GUESS)
    code, tested = trim.trim_pick(tests)
    if code is None:
        raise MeasureError("no trim code locks the divider at the target")
    log(f"trim code {code} after {len(tested)} tests of the rule ({len(tests.ok)} runs)")
    runs, fig = both_phases(sim, band, lk, code, rate, pool, f"iq_c{code}")
    out = dict(fig)
    for p, r in zip(TAP_PHASES, runs):
        out[f"quad_err_deg_tap{p}"] = r["quad_err_deg"]
        out[f"quad_mean_deg_tap{p}"] = r["quad_mean_deg"]          # signed, for sigma
        out[f"duty_i_pct_tap{p}"] = r["duty_i_pct"]
        out[f"duty_q_pct_tap{p}"] = r["duty_q_pct"]
    out.update(band=band, vctrl=lk["vctrl"], trim_code=code, trim_tests=len(tested),
               trim_runs=len(tests.ok), ref_retries=sum(r["ref_retries"] for r in runs))
    return out


def trim_sweep(sim, rate, pool):
    """No mismatch: every code that locks at the target, with the tap started in one phase.

    The trim rows ask whether the trim moves quadrature or duty, code against code; the tap's two
    starts are the mismatch run's question (S5), and one start here halves the sweep's cost.
    The locking codes are the one contiguous run whose ends the trim rule finds (TrimTests);
    each of them is then run on the whole circuit, whose judge refuses a divider not locked."""
    band, lk = ring_point(sim, rate)
    tests = TrimTests(sim, band, lk["vctrl"], rate, EDGE_GUESS)
    picked, tested = trim.trim_pick(tests)
    codes = tests.locking()
    if picked is None or not codes:
        raise MeasureError("no trim code locks the divider at the target")
    log(f"codes {min(codes)}-{max(codes)} lock; the rule picks {picked} after {len(tested)} "
        f"tests ({len(tests.ok)} runs)")
    figs, retries = {}, 0
    for c, fig in zip(codes, pool.map(lambda c: iq_run(sim, band, lk, c, rate, TAP_PHASES[0],
                                                         f"iq_c{c}_tap{TAP_PHASES[0]}"), codes)):
        figs[c] = fig
        retries += fig["ref_retries"]
        log(f"code {c}: quadrature error {figs[c]['quad_err_deg']:.3f} deg, duty "
            f"{figs[c]['duty_min_pct']:.2f}-{figs[c]['duty_max_pct']:.2f} %")
    worst_q = max(codes, key=lambda c: figs[c]["quad_err_deg"])
    dev = {c: max(abs(figs[c]["duty_min_pct"] - 50), abs(figs[c]["duty_max_pct"] - 50)) for c in codes}
    worst_d = max(codes, key=lambda c: dev[c])
    return {"trim_quad_err_deg": figs[worst_q]["quad_err_deg"],
            "trim_duty_err_pct": dev[worst_d],
            "trim_codes_locked": len(codes), "trim_code_lowest": min(codes),
            "trim_code_highest": max(codes), "trim_quad_worst_code": worst_q,
            "trim_duty_worst_code": worst_d, "trim_code": picked,
            "quad_err_deg_picked": figs[picked]["quad_err_deg"],
            "duty_min_pct_picked": figs[picked]["duty_min_pct"],
            "duty_max_pct_picked": figs[picked]["duty_max_pct"],
            "trim_runs": len(tests.ok), "band": band, "vctrl": lk["vctrl"],
            "ref_retries": retries}


# ---- the command ------------------------------------------------------------------------------

def bench(args):
    if spice.under_signoff():
        cond = spice.condition()
        corner, rate, seed = cond["corner"], cond["rate"], cond["seed"]
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        corner, rate, seed = args.corner, args.rate, args.seed
        work = Path(args.work) if args.work else (
            ROOT / "build/work/iq" / f"{corner}_{rate}" / (f"seed{seed}" if seed else "nominal"))
    if rate not in spice.RATES:
        raise SystemExit(f"unknown rate {rate}: valid rates are {', '.join(map(str, spice.RATES))}")
    sim = spice.Sim(work, corner=corner, rate=rate,
                    cells=["bias", "reg", "ring", "ilfd", "cml2cmos", "tap", "psdiv", "obuf"])
    if seed and not spice.under_signoff():      # signoff's header carries its own seed
        sim.cond = spice.write_header(sim.header, corner, rate, seed=str(seed))
    t0, c0 = time.time(), spice.cpu_seconds()
    log(f"corner {corner}, {sim.cond['vdd']} V, {sim.cond['temp']} C, rate {rate} MHz, "
        f"{'seed ' + str(seed) if seed else 'no mismatch'}")
    # one ngspice at a time under signoff, which counts a command bench's run as one core;
    # outside it two for the sweep's codes (seeds run side by side)
    jobs = args.jobs or (1 if seed or spice.under_signoff() else 2)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        out = mismatch_sample(sim, rate, pool) if seed else trim_sweep(sim, rate, pool)
    out["sims"] = sim.runs
    out["cpu_min"] = (spice.cpu_seconds() - c0) / 60
    out["wall_min"] = (time.time() - t0) / 60
    for k, v in out.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise MeasureError(f"{k} could not be computed")
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    return 0


def mc(args):
    """The fixed-seed run outside signoff: seeds 1..N, args.parallel at a time, one ngspice each."""
    seeds = list(range(1, args.mc + 1))
    base = ROOT / "build/work/iq" / f"{args.corner}_{args.rate}"

    def one(seed):
        d = base / f"seed{seed}"
        d.mkdir(parents=True, exist_ok=True)
        cmd = [sys.executable, str(Path(__file__).resolve()), "--corner", args.corner,
               "--rate", str(args.rate), "--seed", str(seed), "--jobs", "1", "--work", str(d)]
        p = subprocess.run(cmd, capture_output=True, text=True, env={
            k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
        (d / "bench.log").write_text(p.stdout + p.stderr)
        figs = {m.group(1): float(m.group(2)) for m in map(spice.FIGURE.match, p.stdout.splitlines())
                if m}
        ok = p.returncode == 0 and all(k in figs for k in ("quad_err_deg", "duty_min_pct",
                                                            "duty_max_pct"))
        print(f"seed {seed}: " + (f"quad_err_deg {figs['quad_err_deg']:.3f}, duty "
                                  f"{figs['duty_min_pct']:.2f}-{figs['duty_max_pct']:.2f} %, "
                                  f"code {figs.get('trim_code', -1):.0f}, "
                                  f"{figs.get('cpu_min', 0):.1f} CPU-min"
                                  if ok else f"FAILED (see {d / 'bench.log'})"), flush=True)
        return figs if ok else None

    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        res = list(pool.map(one, seeds))
    good = [r for r in res if r]
    if good:
        q = np.array([r["quad_err_deg"] for r in good])
        dlo = np.array([r["duty_min_pct"] for r in good])
        dhi = np.array([r["duty_max_pct"] for r in good])
        # sigma over the seeds of the signed error and of each clock's duty, in each tap phase
        sq = np.array([[r[f"quad_mean_deg_tap{p}"] for p in TAP_PHASES] for r in good])
        sd = np.array([[r[f"duty_{c}_pct_tap{p}"] for c in "iq" for p in TAP_PHASES]
                       for r in good])
        print(f"seeds_run = {len(good)}")
        print(f"quad_err_deg = {q.max():.6g}")
        print(f"duty_min_pct = {dlo.min():.6g}")
        print(f"duty_max_pct = {dhi.max():.6g}")
        if len(good) > 1:
            print(f"quad_sigma_deg = {np.max(sq.std(axis=0, ddof=1)):.6g}")
            print(f"duty_sigma_pct = {np.max(sd.std(axis=0, ddof=1)):.6g}")
        print(f"cpu_min_per_seed = {np.mean([r['cpu_min'] for r in good]):.6g}")
    failed = [s for s, r in zip(seeds, res) if r is None]
    if failed:
        print(f"seeds failed: {' '.join(map(str, failed))}", file=sys.stderr)
        return 1
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--seed", type=int, default=0, help="mismatch seed (0: none, the trim sweep)")
    ap.add_argument("--mc", type=int, default=0, help="run seeds 1..MC and print the worst")
    ap.add_argument("--parallel", type=int, default=2, help="seeds at once with --mc")
    ap.add_argument("--jobs", type=int, default=0, help="ngspice runs at once within a run")
    ap.add_argument("--work", default=None)
    args = ap.parse_args()
    if not spice.under_signoff() and args.corner not in spice.corners():
        raise SystemExit(f"unknown corner '{args.corner}': valid corners are "
                         f"{', '.join(spice.corners())}")
    if not spice.under_signoff() and args.rate not in spice.RATES:
        raise SystemExit(f"unknown rate {args.rate}: valid rates are "
                         f"{', '.join(map(str, spice.RATES))} (MHz)")
    try:
        return mc(args) if args.mc else bench(args)
    except (spice.SimError, MeasureError) as e:
        print(f"iq bench failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
