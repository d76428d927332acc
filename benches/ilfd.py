# ilfd bench: the injection-locked divider with its converters, at the ring's point, trimmed by the sequencer's rule
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from spice import Sim, SimError  # noqa: E402
from trim import trim_pick, lock_test  # noqa: E402
import waves  # noqa: E402

SETTLE = 60e-9         # injection locking settles within a few tens of ns (lock bandwidth tens of MHz)
WINDOW = 200e-9        # the picked code's run: 64-80 I cycles for quadrature, duty and the tail current
TEST_WINDOW = 100e-9   # a lock test's window: a beat of 10 MHz or more slips a turn within it; past an
                       # edge e (fraction of the target f) the beat f sqrt(2 e d) hides only within
                       # d = (10 MHz)^2 / (2 e f^2): under the search's 0.3125 % for e over 15.6 % at
                       # 320 MHz and 10 % at 400 (beat after Adler's equation, as section 2.2 uses it)
FREE_STOP = 110e-9     # free-running run: 30 ns for the kick to grow, 80 ns (>= 10 cycles) to count
FREE_FROM = 30e-9
UNIT_PCT = 0.3125      # the edge search's grid, 40 % / 128: the old search's last bracket
STEP_UNITS = 16        # the bracket's step from the first test (5 %), then halved down to one unit
LIMIT_PCT = {-1: 95.0, 1: 300.0}   # no divider locks this far out; a lock there fails the run
PHASES = 12            # injection phases of the opened stage (section 2.2's angle), 30 degrees of 2f apart
PARALLEL = 2           # ngspice processes at once (this bench's share of the machine)
RING_LEAVES = ["bias", "reg", "ring", "tap", "ilfd", "cml2cmos"]
PAIR_GATES = {"qn": "xn", "qp": "xp"}   # stage I's input pair: gates on stage Q's outputs, sources on tii


class BenchError(RuntimeError):
    """A figure the bench could not compute: it prints nothing for it and exits non-zero."""


def out(line):
    """Print one 'name = number' figure; a figure that is not a finite number fails the run."""
    name, value = (x.strip() for x in line.split("=", 1))
    if not math.isfinite(float(value)):
        raise BenchError(f"{name} could not be computed")
    print(line, flush=True)


def ilfd_subckt(text):
    sub = re.search(r"^\.subckt ilfd .*?^\.ends", text, re.S | re.M | re.I)
    if not sub:
        raise BenchError("no .subckt ilfd in the netlist")
    return sub.group(0)


def input_pair(sub):
    """Stage I's input pair in the divider's netlist, schematic or extracted (where each finger is
    a device of its own, named by the extractor): every MOS whose gate is qn or qp and whose drain
    or source is tii. Returns (name, drain, gate, source, model) a finger; both gates must be there."""
    fingers = []
    for line in sub.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0][0] in "Xx" or "fet" not in f[5].lower():
            continue
        name, d, g, s_, model = f[0], f[1].lower(), f[2].lower(), f[3].lower(), f[5]
        if g in PAIR_GATES and "tii" in (d, s_):
            fingers.append((name, d, g, s_, model))
    if {x[2] for x in fingers} != set(PAIR_GATES):
        raise BenchError("stage I's input pair (gates qn and qp, sources on tii) not found in the divider's netlist")
    return fingers


def tail_probes(sub):
    """The input pair's drain currents to save, with their weights in the tail current. The
    extractor writes a finger's drain and source in either order; the kit's BSIM4 reports id in its
    own forward sense (from the higher node to tii) whichever order, so each counts +1 (the eight
    fingers of the first extracted layout, both orders, read equal)."""
    return [(f"@m.xd.{n.lower()}.m{m.lower()}[id]", 1.0) for n, d, g, s_, m in input_pair(sub)]


def complete_netlist(sim, cells):
    """Under a configuration that lists the divider alone, add the leaves it needs from build/netlist."""
    text = Path(sim.netlist).read_text()
    have = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    extra = []
    for c in cells:
        if c in have:
            continue
        f = ROOT / "build/netlist" / f"{c}.spice"
        if not f.exists():
            if c == "tap":        # measure.circuit loads the ring with the tap's gates instead
                continue
            raise BenchError(f"leaf {c} is neither in {sim.netlist} nor in build/netlist (make netlists)")
        extra.append(f.read_text())
    if extra:
        out = sim.dir / "cells_all.spice"
        out.write_text(text + "\n" + "\n".join(extra) + "\n")
        sim.netlist = str(out)


class Bench:
    def __init__(self, sim, rate, vreg, edge_ps):
        self.sim, self.rate, self.vreg, self.edge = sim, rate, vreg, edge_ps * 1e-12
        self.vdd = sim.cond["vdd"]
        self.ftarget = rate * 1e6          # the I clock's target; the ring runs at twice it
        self.tail = tail_probes(ilfd_subckt(Path(sim.netlist).read_text()))

    def circuit(self, code, fin):
        """The divider and both converters; fin None: tail gates held (AC-coupled: any DC level)."""
        vdd, vr, e = self.vdd, self.vreg, self.edge
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        if fin:
            per = 1.0 / fin
            drive = (f"Vip injp 0 pulse(0 {vr} 0 {e} {e} {per/2 - e} {per})\n"
                     f"Vin injn 0 pulse({vr} 0 0 {e} {e} {per/2 - e} {per})")
        else:
            drive = f"Vip injp 0 0\nVin injn 0 {vr}"     # the buffers static
        return f"""
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Vreg vreg 0 {vr}
{bits}
{drive}
Iib vbs ibd 10u
Iic vbs ibi 10u
Iiq vbs ibq 10u
Xd injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd
Xci ip in iclk ibi vdd 0 cml2cmos
Xcq qp qn qclk ibq vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cqp qp 0 8f
Cqn qn 0 8f
Cic iclk 0 25f
Ciq qclk 0 25f
Ikick ip in pulse(0 100u 0.5n 0.1n 0.1n 0.5n 1)
"""

    def tran(self, name, code, fin, t_stop, save, step):
        cols = " ".join(save)
        # trtol=1: with the default 7 a lock run at ss 400 (code 7, +25 %) stopped on "timestep too
        # small" at a corner of the drive's edge; a tighter truncation-error bound costs about 1.5x
        body = self.circuit(code, fin) + f"""
.options method=trap trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {cols} i(vreg) i(vdd)
tran {step:.4g} {t_stop:.4g} 0 {step:.4g}
meas tran ivreg avg i(vreg) from={t_stop / 2:.4g} to={t_stop:.4g}
meas tran ivdd avg i(vdd) from={t_stop / 2:.4g} to={t_stop:.4g}
print -ivreg
print -ivdd
wrdata {name}.txt {cols}
.endc
"""
        self.sim.run(name, body, levels=())
        d = np.loadtxt(self.sim.dir / f"{name}.txt", skiprows=1)
        if d.ndim != 2 or d.shape[0] < 10 or not np.all(np.isfinite(d)):
            raise BenchError(f"{name}: no waveform")
        log = (self.sim.dir / f"{name}.log").read_text()
        cur = {k: float(v) for k, v in re.findall(r"^-(ivreg|ivdd)\s*=\s*(\S+)", log, re.M)}
        if set(cur) != {"ivreg", "ivdd"}:
            raise BenchError(f"{name}: no supply currents in the log")
        # wrdata with wr_singlescale: one time column, then one column a vector
        return d[:, 0], {s: d[:, i + 1] for i, s in enumerate(save)}, cur

    def lock_run(self, name, code, fin, full=False):
        """One lock test at injection frequency fin (model/trim.py's lock_test on edge times);
        full: the picked code's run, over WINDOW with the outputs, converters and tail saved."""
        if full:
            save = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(injp)", "v(iclk)", "v(qclk)"] + [p for p, _ in self.tail]
        else:
            save = ["v(ip)", "v(in)", "v(injp)"]
        t_stop = SETTLE + (WINDOW if full else TEST_WINDOW)
        t, v, cur = self.tran(name, code, fin, t_stop, save, 1.0 / fin / 50)
        vi = v["v(ip)"] - v["v(in)"]
        out = waves.crossings(t, vi, 0.0, True)
        inj = waves.crossings(t, v["v(injp)"], self.vreg / 2, True)
        m = t >= SETTLE
        t_to = inj[-1]                                # the window ends on the last injection edge
        if np.count_nonzero(out >= SETTLE) < 3:       # a dead divider: not locked (no edges to judge)
            ok, info = False, {"drift_turns": float("inf"), "n_out": int(np.count_nonzero(out >= SETTLE))}
        else:
            ok, info = lock_test(out, inj, SETTLE, t_to)
        info["swing_mv"] = 1e3 * (vi[m].max() - vi[m].min()) / 2
        info["t"], info["v"], info["cur"] = t, v, cur
        return ok, info

    def free_running(self, code):
        """Free-running frequency and swing of one code: tails at their DC bias, a kick at 0.5 ns."""
        t, v, cur = self.tran(f"free{code}", code, None, FREE_STOP, ["v(ip)", "v(in)"], 20e-12)
        vi = v["v(ip)"] - v["v(in)"]
        m = t >= FREE_FROM
        e = waves.crossings(t[m], vi[m], 0.0, True)
        swing = (vi[m].max() - vi[m].min()) / 2
        if len(e) < 6 or swing < 0.02:
            raise BenchError(f"code {code} does not free-run ({len(e)} edges, swing {1e3 * swing:.1f} mV)")
        return 1.0 / waves.mean_period(e), 1e3 * swing

    def edge_search(self, code, sign, guess):
        """How far the injection moves from the target, one way, with the divider still locked."""
        def locked(pct):
            tag = f"edge_{'lo' if sign < 0 else 'hi'}_{pct:.3f}".replace(".", "p")
            return self.lock_run(tag, code, 2 * self.ftarget * (1 + sign * pct / 100))[0]
        return search_edge(locked, guess, limit=LIMIT_PCT[sign])

    def stage_ac(self, code):
        """Small-signal T(jw) of stage I at the balanced point, the ring opened before its input
        pair (driven at stage Q's output common mode), tails at their DC bias."""
        sub, vdd = self.open_stage(), self.vdd
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        body = f"""
{sub}
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Vreg vreg 0 {self.vreg}
{bits}
Vip injp 0 0
Vin injn 0 {self.vreg}
Iib vbs ibd 10u
Iic vbs ibi 10u
Bx xp 0 V=v(cmx) - 0.5*v(ac1)
By xn 0 V=v(cmx) + 0.5*v(ac1)
Vac ac1 0 dc 0 ac 1
Bcm cmx 0 V=0.5*(v(qp)+v(qn))
Xd xn xp injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd_open
Xci ip in iclk ibi vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cic iclk 0 25f
.control
set num_threads=1
set wr_singlescale
ac dec 20 1e7 2e10
let h = v(ip) - v(in)
wrdata stage_ac.txt real(h) imag(h)
.endc
"""
        self.sim.run("stage_ac", body, levels=())
        a = np.loadtxt(self.sim.dir / "stage_ac.txt")
        f, h = a[:, 0], a[:, 1] + 1j * a[:, 2]
        sel = (f > 0.1 * self.ftarget) & (f < 5 * self.ftarget)
        return fit_stage(2 * np.pi * f[sel], h[sel])

    def open_stage(self):
        """The divider with stage I opened before its input pair: each finger's gate on xn or xp."""
        return open_stage(ilfd_subckt(Path(self.sim.netlist).read_text()))

    def stage_large(self, code, amp, cm, f0, tag, theta=None):
        """T(jw) of stage I at the ring's own amplitude (describing function): stage I opened, its
        input pair driven by a sine of the differential amplitude amp of stage Q's outputs about
        their common mode cm, at one frequency; returns the fundamental of ip - in over amp.
        theta None: the ring's drive held (tails at their DC bias); else the ring's drive at 2 f0,
        delayed by theta (radians of 2 f0) against the sine, after SETTLE for the AC coupling."""
        sub, vdd, vr, e = self.open_stage(), self.vdd, self.vreg, self.edge
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        per = 1.0 / f0
        if theta is None:
            t_stop = 14 * per
            drive = f"Vip injp 0 0\nVin injn 0 {vr}"
        else:
            t_stop = SETTLE + 8 * per
            pi2, d = per / 2, (theta / (2 * math.pi)) * per / 2
            drive = (f"Vip injp 0 pulse(0 {vr} {d:.5g} {e} {e} {pi2/2 - e} {pi2})\n"
                     f"Vin injn 0 pulse({vr} 0 {d:.5g} {e} {e} {pi2/2 - e} {pi2})")
        body = f"""
{sub}
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Vreg vreg 0 {self.vreg}
{bits}
{drive}
Iib vbs ibd 10u
Iic vbs ibi 10u
Vx xn 0 sin({cm} {amp / 2} {f0})
Vy xp 0 sin({cm} {-amp / 2} {f0})
Xd xn xp injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd_open
Xci ip in iclk ibi vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cic iclk 0 25f
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(ip) v(in)
tran {per / 100:.4g} {t_stop:.4g} 0 {per / 100:.4g}
wrdata {tag}.txt v(ip) v(in)
.endc
"""
        self.sim.run(tag, body, levels=())
        a = np.loadtxt(self.sim.dir / f"{tag}.txt")
        t, vo = a[:, 0], a[:, 1] - a[:, 2]
        tu = np.linspace(t_stop - 6 * per, t_stop, 1201)[:-1]
        vu = np.interp(tu, t, vo)
        # input xn - xp = amp sin(w t) = amp Im(e^{jwt}): the phasor of the output over that of the input
        c_out = 2 * np.mean(vu * np.exp(-2j * np.pi * f0 * tu))
        c_in = amp * (-1j)
        return c_out / c_in


def search_edge(locked, guess, limit=300.0, unit=UNIT_PCT, step=STEP_UNITS):
    """The offset from the target (%, the target itself locked) where lock is lost, on a grid of
    unit: the first test at the grid point nearest guess, then steps of step units out while it
    locks (in while it does not) until a bracket, then bisection to one unit. Returns the largest
    offset seen locked, one unit under the least seen unlocked: with lock held up to the edge and
    lost past it, the grid point the old search (from 40 %, by 20 %, halved to 0.3125 %) returns.
    A lock at the limit is a range the search cannot end: it fails the run rather than print a
    clipped edge."""
    top = int(round(limit / unit))
    if not (math.isfinite(guess) and top >= 1):
        raise BenchError(f"edge search: no first test from guess {guess} under limit {limit}")
    lo, hi = 0, min(max(int(round(guess / unit)), 1), top)
    if locked(hi * unit):
        lo = hi
        while True:
            if lo >= top:
                raise BenchError(f"still locked {lo * unit:.1f} % from the target: the edge search cannot end")
            hi = min(lo + step, top)
            if not locked(hi * unit):
                break
            lo = hi
    else:
        while hi > 1:
            mid = max(hi - step, 0)
            if mid == 0 or locked(mid * unit):
                lo = mid
                break
            hi = mid
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if locked(mid * unit):
            lo = mid
        else:
            hi = mid
    return lo * unit


def edge_guesses(f, code, low, high):
    """First tests of the edge search from the rule's own tests at the target: the highest
    matching code locks there and the one above it does not, so the picked code is taken to lock
    down to f[code]/f[high + 1] of the target (CI run H: from 0.8 % past the edge to 12 % inside
    it); the lowest matching code locks, so up to f[code]/f[low] (run H: 10 % past to 16 %
    inside). A guess sets only where the search starts, never what it returns. Returns the
    guesses below and above, in %."""
    f = np.asarray(f, dtype=float)
    below = 100 * (1 - f[code] / f[min(high + 1, 15)])
    above = 100 * (f[code] / f[low] - 1)
    return below, above


def trim_figures(f):
    """Span f[15]/f[0] and the largest and least step between adjacent codes (%), of the
    free-running frequencies f of codes 0..15, which must rise from code to code."""
    f = np.asarray(f, dtype=float)
    if f.shape != (16,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BenchError("free-running frequencies: 16 positive numbers expected")
    steps = 100 * (f[1:] / f[:-1] - 1)
    if np.any(steps <= 0):
        raise BenchError("the free-running frequency does not rise from code to code")
    return float(f[15] / f[0]), float(steps.max()), float(steps.min())


def open_stage(sub):
    """The ilfd subcircuit as ilfd_open, stage I's input pair gated from two new ports xn, xp."""
    names = {n for n, *_ in input_pair(sub)}
    lines = []
    for line in sub.splitlines():
        f = line.split()
        if f and f[0] in names:
            f[2] = PAIR_GATES[f[2].lower()]
            line = " ".join(f)
        lines.append(line)
    return re.sub(r"^\.subckt ilfd ", ".subckt ilfd_open xn xp ", "\n".join(lines), count=1, flags=re.I | re.M)


def fit_stage(w, h):
    """Least-squares T(jw) = T0 (1 - jw/wz)/(1 + jw/wp) (Tedesco et al., section 2.1, eq. 1):
    h (1 + jw/wp) = T0 - jw T0/wz is linear in T0, T0/wz and 1/wp. Returns T0, wp, wz and the rms
    relative error of the fitted T against h."""
    A = np.column_stack([np.ones_like(w), -1j * w, -1j * w * h])
    x, *_ = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([h.real, h.imag]), rcond=None)
    t0, a1, b1 = x
    wp, wz = 1.0 / b1, t0 / a1
    model = t0 * (1 - 1j * w / wz) / (1 + 1j * w / wp)
    err = float(np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2)))
    return float(t0), float(wp), float(wz), err


def paper_m(v1, vs):
    """Section 2.2's injection strength on the opened stage: v1 the output phasor with the tails
    at their DC bias (V1), vs the phasors with the injection at equally spaced phases over one
    turn of 2f. The injection adds v2, which turns once as its phase turns once; m = |v2|/|V1|
    with |v2| the first harmonic of vs over the phase (either sense), and phi_max the largest
    phase the injection adds to V1, in degrees (Fig. 2: phi_max ~ m)."""
    vs = np.asarray(vs, dtype=complex)
    if vs.ndim != 1 or vs.size < 4 or not np.all(np.isfinite(vs)) or not np.isfinite(v1) or abs(v1) == 0:
        raise BenchError("opened stage: four or more finite phasors and a non-zero V1 expected")
    th = 2 * np.pi * np.arange(vs.size) / vs.size
    v2 = max(abs(np.mean(vs * np.exp(-1j * th))), abs(np.mean(vs * np.exp(1j * th))))
    phi = np.degrees(np.abs(np.angle(vs / v1)))
    return float(v2 / abs(v1)), float(phi.max())


def injection_ratio(t, i_tail, fin, cycles=10):
    """m = |i(2f)| / i(dc) of the input-pair tail over the last cycles of the injection, and the
    least tail current there (the tail never cut off)."""
    tu = np.linspace(t[-1] - cycles / fin, t[-1], 200 * cycles + 1)[:-1]
    iu = np.interp(tu, t, i_tail)
    dc = iu.mean()
    if not dc > 0:
        raise BenchError("no input-pair tail current")
    c = 2 * np.abs(np.mean(iu * np.exp(-2j * np.pi * fin * tu)))
    return float(c / dc), float(dc), float(iu.min())


def ring_point(sim, rate):
    """vreg and 10-90 % edge of the ring at twice the target, on transistors (benches/measure.py)."""
    import measure
    band = measure.band_search(sim, rate)
    lk = measure.lock_vctrl(sim, band, rate)
    per = 1e6 / float(lk["f_mhz"])          # ring period, ps
    edge = float(lk["edge_ps"]) % per       # measure.py may take the 90 % crossing of an earlier edge
    if not 0 < edge < per / 2:
        raise BenchError(f"ring edge {lk['edge_ps']} ps is not a rising edge of a {per:.0f} ps cycle")
    out(f"ring_band = {band}")
    return float(lk["vreg"]), edge


def main():
    ap = argparse.ArgumentParser(description="ilfd bench")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--vreg", type=float, default=None, help="skip the ring: this vreg, 370 ps edges")
    ap.add_argument("--no-fit", action="store_true")
    ap.add_argument("--extracted", action="store_true", help="the drawn divider (build/extracted/ilfd_merged.spice)")
    ap.add_argument("--work", default=None, help="work folder (default build/work/ilfd/CORNER_RATE)")
    args = ap.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = Path(args.work).resolve() if args.work else ROOT / "build/work/ilfd" / f"{args.corner}_{args.rate}"
    sim = Sim(work, corner=args.corner, rate=args.rate,
              cells=[c for c in RING_LEAVES if (ROOT / "build/netlist" / f"{c}.spice").exists()],
              extracted=("ilfd",) if args.extracted else ())
    complete_netlist(sim, RING_LEAVES)
    rate = sim.cond["rate"]
    if args.vreg is not None:
        vreg, edge = args.vreg, 370.0
    else:
        vreg, edge = ring_point(sim, rate)
    out(f"vreg_v = {vreg:.4f}")
    out(f"edge_ps = {edge:.1f}")
    b = Bench(sim, rate, vreg, edge)
    ft = 2 * b.ftarget

    # free-running frequency and swing of every code (tails at their DC bias)
    with ThreadPoolExecutor(PARALLEL) as ex:
        free = list(ex.map(b.free_running, range(16)))
    ff = [f for f, _ in free]
    for c in range(16):
        out(f"f_free_{c}_mhz = {ff[c] / 1e6:.1f}")
    for c in range(16):
        out(f"swing_free_{c}_mv = {free[c][1]:.1f}")
    span, step_max, step_min = trim_figures(ff)
    out(f"trim_span = {span:.3f}")
    out(f"trim_step_max_pct = {step_max:.2f}")
    out(f"trim_step_min_pct = {step_min:.2f}")

    # the sequencer's rule at exactly the target (model/trim.py)
    tests = {}

    def matches(c):
        tests[c] = b.lock_run(f"code{c}", c, ft)
        return tests[c][0]
    code, tested = trim_pick(matches)
    out(f"codes_tested = {len(tested)}")
    if code is None:
        raise BenchError("calibration failed: no trim code locks at the target")
    out(f"picked_code = {code}")
    matching = sorted(c for c in tests if tests[c][0])
    run = range(min(matching), max(matching) + 1)
    out(f"codes_matching_low = {min(matching)}")
    out(f"codes_matching_high = {max(matching)}")
    out(f"swing_min_mv = {min(free[c][1] for c in run):.1f}")
    ok, info = b.lock_run(f"picked{code}", code, ft, full=True)
    if not ok:
        raise BenchError(f"the picked code {code} does not lock at the target")
    t, v, cur = info["t"], info["v"], info["cur"]
    out(f"swing_picked_mv = {info['swing_mv']:.1f}")
    out(f"drift_picked_turns = {info['drift_turns']:.4f}")
    m_tail, idc, imin = injection_ratio(t, sum(k * v[p] for p, k in b.tail), ft)
    out(f"m_tail = {m_tail:.3f}")
    out(f"itail_dc_ua = {1e6 * idc:.1f}")
    out(f"itail_min_ua = {1e6 * imin:.1f}")
    out(f"itail_min_pct = {100 * imin / idc:.1f}")
    out(f"ilfd_power_mw = {1e3 * (cur['ivreg'] + 10e-6) * b.vdd:.3f}")
    out(f"conv_power_mw = {1e3 * (cur['ivdd'] + 10e-6) * b.vdd / 2:.3f}")
    sel = t >= SETTLE
    ei = waves.crossings(t[sel], (v["v(ip)"] - v["v(in)"])[sel], 0.0, True)
    eq = waves.crossings(t[sel], (v["v(qp)"] - v["v(qn)"])[sel], 0.0, True)
    tout = 1.0 / b.ftarget
    lag = np.array([((eq[eq > x][0] - x) / tout) % 1.0 for x in ei[:-1] if np.any(eq > x)])
    if lag.size < 3:
        raise BenchError("too few Q edges after I edges for the quadrature")
    out(f"quad_deg = {360 * float(np.median(lag)):.2f}")
    for tag, node in (("i", "v(iclk)"), ("q", "v(qclk)")):
        d = waves.duty(t, v[node], b.vdd / 2, SETTLE, t[-1])
        if not math.isfinite(d):
            raise BenchError(f"no duty on {node}")
        out(f"duty_{tag}_pct = {d:.2f}")

    # Tedesco et al., section 2.2: m = v2/V1 on stage I opened at the locked amplitude (stage Q's
    # swing in the locked run at the target), driven at the target, the injection stepped round
    vq = (v["v(qp)"] - v["v(qn)"])[sel]
    amp = (vq.max() - vq.min()) / 2
    cm = float(np.mean(0.5 * (v["v(qp)"] + v["v(qn)"])[sel]))
    thetas = [2 * math.pi * k / PHASES for k in range(PHASES)]
    with ThreadPoolExecutor(PARALLEL) as ex:
        hs = list(ex.map(lambda a: b.stage_large(code, amp, cm, b.ftarget, f"stage_inj{a[0]}", a[1]),
                         enumerate([None] + thetas)))
    m, phi_max = paper_m(hs[0], hs[1:])
    out(f"m_paper = {m:.3f}")
    out(f"phi_max_deg = {phi_max:.1f}")
    out(f"quad_gain = {(1 + m) / m:.2f}")

    guess = dict(zip((-1, 1), edge_guesses(ff, code, min(matching), max(matching))))
    with ThreadPoolExecutor(PARALLEL) as ex:
        below, above = ex.map(lambda s: b.edge_search(code, s, guess[s]), (-1, 1))
    out(f"lock_below_pct = {below:.2f}")
    out(f"lock_above_pct = {above:.2f}")
    lock_total = below + above
    if not lock_total > 0:
        raise BenchError("no lock range at the picked code")
    out(f"trim_step_over_lock = {step_max / lock_total:.3f}")

    if args.no_fit:
        return 0
    # Tedesco et al., sections 2.1-2.2: T(jw) = T0 (1 - jw/wz)/(1 + jw/wp), w0 = sqrt(wp wz),
    # lock range dw = m/SL, SL = 2/(wp + wz)
    t0s, wps, wzs, errs = b.stage_ac(code)
    out(f"ac_t0 = {t0s:.3f}")
    out(f"ac_fp_mhz = {wps / 2 / math.pi / 1e6:.1f}")
    out(f"ac_fz_mhz = {wzs / 2 / math.pi / 1e6:.1f}")
    out(f"ac_fit_err = {errs:.3f}")
    # at the ring's own amplitude (amp, cm above)
    f0 = ff[code]
    fs = [f0 * k for k in (0.7, 0.85, 1.0, 1.2, 1.4)]    # about w0, where SL is taken
    with ThreadPoolExecutor(PARALLEL) as ex:
        hs = list(ex.map(lambda a: b.stage_large(code, amp, cm, a[1], f"stage_ls{a[0]}"), enumerate(fs)))
    t0, wp, wz, err = fit_stage(2 * np.pi * np.array(fs), np.array(hs))
    out(f"ls_amp_mv = {1e3 * amp:.1f}")
    out(f"ls_t0 = {t0:.3f}")
    out(f"ls_fp_mhz = {wp / 2 / math.pi / 1e6:.1f}")
    out(f"ls_fz_mhz = {wz / 2 / math.pi / 1e6:.1f}")
    out(f"ls_fit_err = {err:.3f}")
    if not (wp > 0 and wz > 0):
        raise BenchError("the large-signal fit gives a pole or zero that is not positive")
    w0 = math.sqrt(wp * wz)
    sl = 2.0 / (wp + wz)
    # the stage's own phase slope about f0 at the ring's amplitude, against the fit's SL
    ph = np.unwrap(np.angle(np.array(hs)))
    sl_meas = -(ph[3] - ph[1]) / (2 * math.pi * (fs[3] - fs[1]))
    wt = 2 * math.pi * b.ftarget
    out(f"ls_f0_mhz = {w0 / 2 / math.pi / 1e6:.1f}")
    out(f"f_free_picked_mhz = {f0 / 1e6:.1f}")
    out(f"sl_fit_ns = {1e9 * sl:.4f}")
    out(f"sl_meas_ns = {1e9 * sl_meas:.4f}")
    out(f"lock_pred_pct = {100 * m / sl / wt:.1f}")
    out(f"lock_pred_meas_pct = {100 * m / sl_meas / wt:.1f}")
    out(f"lock_pred_phi_pct = {100 * math.radians(phi_max) / sl_meas / wt:.1f}")
    out(f"lock_sim_pct = {lock_total / 2:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, BenchError, ValueError) as e:
        print(f"ilfd bench failed: {e}", file=sys.stderr)
        sys.exit(2)
