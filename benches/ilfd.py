#!/usr/bin/env python3
"""ilfd bench: the quadrature divider with both converters as load, its tails driven by an ideal
complementary pair with the ring's swing (0..vreg) and edge rate, at the vreg where the ring makes
twice the target.

Steps: (1) vreg and edge from model/measure.py (lock_vctrl) when it exists, else vreg = 1.0 V and
60 ps edges (printed as vreg_from_ring = 0); (2) every code's lock test at exactly the target
(for the swing over the locking codes), the code picked by the sequencer's rule (model/trim.py);
(3) at the picked code the injection is moved down and up by bisection until lock is lost;
(4) free-running frequency of every code with the tail gates held at the DC level that gives the
driven mean tail current; (5) m (the input-pair tail current at 2f over its mean) and the fit of
wp, wz to the opened stage's .ac response, with the latch active and with the cross-coupled pair's
gates held at the output common mode, and m/SL, SL = 2/(wp + wz), of Tedesco et al., section 2.2,
printed beside the simulated lock range. The ring's vreg and edge come from model/measure.py;
duty comes from model/waves.py's interpolated crossings.

A lock test: over W = 32 reference cycles after settling, the I output's count equals the
injection's half-frequency count within 1 and the phase of I against the injection drifts less
than a quarter turn (no full turn, with margin). Figures are printed as 'name = number'.
"""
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
from trim import trim_pick  # noqa: E402
import waves  # noqa: E402

FREF = 40e6
W = 32                 # reference cycles in a lock window
SETTLE = 150e-9        # settling before the window
SPAN_PCT = 40.0        # the lock search looks this far out
RESOLUTION_PCT = 0.6   # bisection stops at this step
PARALLEL = 3           # ngspice processes at once (the machine allows 3 a worker)


class Bench:
    def __init__(self, sim, rate, vreg, edge_ps):
        self.sim, self.rate, self.vreg, self.edge = sim, rate, vreg, edge_ps * 1e-12
        self.vdd = sim.cond["vdd"]
        self.ftarget = rate * 1e6

    def deck(self, code, fin, tstop, veq=None, extra="", save=("ip", "in", "qp", "qn", "iclk", "qclk"),
             out="w.txt"):
        """The divider, both converters and the drive; veq set: tails held at DC (free-running)."""
        vdd, vr, e = self.vdd, self.vreg, self.edge
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        if veq is None:
            per = 1.0 / fin
            drive = (f"Vip injp 0 pulse(0 {vr} 0 {e} {e} {per/2 - e} {per})\n"
                     f"Vin injn 0 pulse({vr} 0 0 {e} {e} {per/2 - e} {per})")
        else:
            drive = f"Vip injp 0 {veq}\nVin injn 0 {veq}"
        step = min(1.0 / fin, 1.0 / (2 * self.ftarget)) / 50
        return f"""
Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}
{bits}
{drive}
Iib vdd ibd 10u
Iic vdd ibi 10u
Iiq vdd ibq 10u
Xd injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd
Xci ip in iclk ibi vdd 0 cml2cmos
Xcq qp qn qclk ibq vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cqp qp 0 8f
Cqn qn 0 8f
Cic iclk 0 25f
Ciq qclk 0 25f
{extra}
.ic v(ip)={vr*0.95} v(in)={vr*0.75}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic
wrdata {out} {' '.join('v(%s)' % s for s in save)}
meas tran ivreg avg i(vreg) from={tstop/2:.4g} to={tstop:.4g}
meas tran ivdd avg i(vdd) from={tstop/2:.4g} to={tstop:.4g}
print -ivreg
print -ivdd
.endc
"""

    def lock_test(self, name, code, fin):
        """One lock test at injection frequency fin; returns dict(locked, swing_mv, ...)."""
        win = W / FREF
        tstop = SETTLE + win
        out = f"{name}.txt"
        self.sim.run(name, self.deck(code, fin, tstop, out=out), levels=())
        d = waves.read_wrdata(self.sim.dir / out, ["ip", "in", "qp", "qn", "iclk", "qclk"])
        t = d["time"]
        vd = d["ip"] - d["in"]
        m = t >= SETTLE
        edges = waves.crossings(t[m], vd[m], 0.0, True)
        expect = win * fin / 2
        fout = fin / 2
        drift = waves.phase_drift_turns(edges, 1.0 / fout) if len(edges) > 2 else float("inf")
        locked = abs(len(edges) - expect) <= 1 and drift < 0.25
        swing = 1e3 * (vd[m].max() - vd[m].min()) / 2
        res = dict(locked=locked, swing_mv=swing, edges=len(edges), expect=expect, drift=drift)
        if locked:
            # quadrature of the divider and the converters' output, for the notes
            eq = waves.crossings(t[m], (d["qp"] - d["qn"])[m], 0.0, True)
            ci = waves.crossings(t[m], d["iclk"][m], self.vdd / 2, True)
            res["quad_deg"] = float(np.median(((eq[:len(edges)][:, None] - edges[None, :]) / (1 / fout)
                                               % 1.0).min(axis=1)) * 360) if len(eq) else float("nan")
            res["iclk_edges"] = len(ci)
            res["duty_i_pct"] = waves.duty(t, d["iclk"], self.vdd / 2, SETTLE, SETTLE + win)
            res["duty_q_pct"] = waves.duty(t, d["qclk"], self.vdd / 2, SETTLE, SETTLE + win)
        return res

    def edge_search(self, code, sign, pool_tag):
        """Bisect the injection frequency away from the target until lock is lost; in %."""
        lo, hi = 0.0, SPAN_PCT
        r = self.lock_test(f"edge{pool_tag}_{hi:.2f}", code, 2 * self.ftarget * (1 + sign * hi / 100))
        if r["locked"]:
            return hi
        while hi - lo > RESOLUTION_PCT:
            mid = (lo + hi) / 2
            r = self.lock_test(f"edge{pool_tag}_{mid:.2f}", code, 2 * self.ftarget * (1 + sign * mid / 100))
            if r["locked"]:
                lo = mid
            else:
                hi = mid
        return lo

    def free_running(self, code, veq):
        tstop = 200e-9
        name = f"free{code}"
        self.sim.run(name, self.deck(code, 2 * self.ftarget, tstop, veq=veq, out=f"{name}.txt",
                                     save=("ip", "in")), levels=())
        d = waves.read_wrdata(self.sim.dir / f"{name}.txt", ["ip", "in"])
        t, vd = d["time"], d["ip"] - d["in"]
        m = t >= tstop / 2
        e = waves.crossings(t[m], vd[m], 0.0, True)
        if len(e) < 4 or (vd[m].max() - vd[m].min()) < 0.02:
            return float("nan")   # no oscillation
        return 1.0 / waves.mean_period(e)

    def tail_veq(self, code):
        """DC level on the tail gates whose tail current equals the driven mean (free-running bias)."""
        fin = 2 * self.ftarget
        vr = self.vreg
        body = self.deck(code, fin, 100e-9, out="veq_tran.txt", save=("ip",))
        self.sim.run("veq_tran", body, levels=())
        driven = float(re.search(r"-ivreg\s*=\s*(\S+)", (self.sim.dir / "veq_tran.log").read_text()).group(1))
        dc = self.deck(code, fin, 1e-9, veq=0.0, out="veq_dc.txt", save=("ip",))
        dc = re.sub(r"\.control.*\.endc", f""".control
set num_threads=1
dc Vip 0 {vr} 0.005 Vin 0 {vr} {vr}
let ir = -i(vreg)
wrdata veq_dc.txt ir
.endc""", dc, flags=re.S).replace("Vin injn 0 0.0", "Vin injn 0 0.0")
        # sweep both tails together: tie injn to injp for the DC sweep
        dc = dc.replace("Vin injn 0 0.0", "Vin injn injp 0")
        dc = dc.replace(f"dc Vip 0 {vr} 0.005 Vin 0 {vr} {vr}", f"dc Vip 0 {vr} 0.005")
        self.sim.run("veq_dc", dc, levels=())
        a = np.loadtxt(self.sim.dir / "veq_dc.txt", skiprows=1)
        v, i = a[:, 0], a[:, 1]
        return float(np.interp(driven, i, v)), driven

    def injection_ratio(self, code):
        """m = |i(2f)| / i(dc) of the input-pair tail (M5I), locked at the target."""
        fin = 2 * self.ftarget
        tstop = SETTLE + 20 / fin
        extra = ".save @m.xd.xm5i.msky130_fd_pr__nfet_01v8[id] i(vreg) i(vdd) v(ip)"
        body = self.deck(code, fin, tstop, extra=extra, out="m.txt", save=("ip",))
        body = body.replace("wrdata m.txt v(ip)", "wrdata m.txt @m.xd.xm5i.msky130_fd_pr__nfet_01v8[id]")
        self.sim.run("inj_ratio", body, levels=())
        a = np.loadtxt(self.sim.dir / "m.txt", skiprows=1)
        t, i = a[:, 0], a[:, 1]
        per = 1 / fin
        t0 = tstop - 10 * per
        tu = np.linspace(t0, tstop, 2001)[:-1]
        iu = np.interp(tu, t, i)
        dcv = iu.mean()
        c = 2 * np.abs(np.mean(iu * np.exp(-2j * np.pi * fin * tu)))
        return float(c / dcv), float(dcv)

    def stage_fit(self, code, veq, hold_latch=False):
        """Open the ring before stage I (its input pair driven from outside at the common mode of
        stage Q's outputs) and fit T(jw) = T0 (1 - jw/wz)/(1 + jw/wp) to the .ac response of
        stage I, with the tails held at veq. hold_latch: the cross-coupled pair's gates sit at the
        common mode of stage I's outputs, so it keeps its DC current but gives no small-signal
        negative conductance (wp is then the load's 1/RC with all the stage's capacitance)."""
        net = Path(self.sim.netlist).read_text()
        sub = re.search(r"^\.subckt ilfd .*?^\.ends", net, re.S | re.M | re.I).group(0)
        sub = sub.replace(".subckt ilfd ", ".subckt ilfd_open xn xp ", 1)
        sub = re.sub(r"^(XM1I \S+) qn ", r"\1 xn ", sub, flags=re.M)
        sub = re.sub(r"^(XM2I \S+) qp ", r"\1 xp ", sub, flags=re.M)
        if hold_latch:
            sub = re.sub(r"^(XM3I \S+) ip ", r"\1 chi ", sub, flags=re.M)
            sub = re.sub(r"^(XM4I \S+) in ", r"\1 chi ", sub, flags=re.M)
            sub = sub.replace("\n.ends", "\nBch chi 0 V=0.5*(v(ip)+v(in))\n.ends")
        vdd, vr = self.vdd, self.vreg
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        name = "stage_ac_held" if hold_latch else "stage_ac"
        body = f"""
{sub}
Vreg vreg 0 {vr}
{bits}
Vip injp 0 {veq}
Vin injn 0 {veq}
Iib vdd ibd 10u
Vdd vdd 0 {vdd}
Bx xp 0 V=v(cmx) - 0.5*v(ac1)
By xn 0 V=v(cmx) + 0.5*v(ac1)
Vac ac1 0 dc 0 ac 1
Bcm cmx 0 V=0.5*(v(qp)+v(qn))
Xd xn xp injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd_open
Xci ip in iclk ibd2 vdd 0 cml2cmos
Iib2 vdd ibd2 10u
Cip ip 0 8f
Cin in 0 8f
.options method=trap
.control
set num_threads=1
ac dec 40 1e7 1e11
let h = v(ip) - v(in)
wrdata {name}.txt real(h) imag(h)
.endc
"""
        self.sim.run(name, body, levels=())
        a = np.loadtxt(self.sim.dir / f"{name}.txt", skiprows=1)
        f, h = a[:, 0], a[:, 1] + 1j * a[:, 3] if a.shape[1] > 3 else a[:, 1] + 1j * a[:, 2]
        w = 2 * np.pi * f
        # linear least squares: h (1 + jw/wp) = T0 - jw T0/wz  ->  h = T0 - jw (T0/wz) - jw h / wp
        sel = f < 5 * self.ftarget
        A = np.column_stack([np.ones(sel.sum()), -1j * w[sel], -1j * w[sel] * h[sel]])
        AA = np.vstack([A.real, A.imag])
        bb = np.concatenate([h[sel].real, h[sel].imag])
        x, *_ = np.linalg.lstsq(AA, bb, rcond=None)
        t0, a1, b1 = x
        wp, wz = 1 / b1, t0 / a1
        return float(t0), float(wp), float(wz)


def ring_point(sim, rate):
    """vreg and 10-90 % edge of the ring at twice the target, on transistors (model/measure.py)."""
    import measure
    band = measure.band_search(sim, rate)
    lk = measure.lock_vctrl(sim, band, rate)
    edge = float(lk["edge_ps"])
    per = 1e6 / float(lk["f_mhz"])          # ring period, ps
    if not 0 < edge < per / 2:
        raise SimError(f"ring edge {edge:.1f} ps is not a rising edge of a {per:.0f} ps cycle")
    print(f"ring_band = {band}")
    return float(lk["vreg"]), edge, 1


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--vreg", type=float, default=None, help="override the ring's vreg")
    ap.add_argument("--no-fit", action="store_true")
    ap.add_argument("--work", default=None, help="work folder (default build/work/ilfd/CORNER_RATE)")
    args = ap.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = Path(args.work).resolve() if args.work else ROOT / "build/work/ilfd" / f"{args.corner}_{args.rate}"
    cells = ["bias", "reg", "ring", "tap", "ilfd", "cml2cmos"]
    if not os.environ.get("SIGNOFF_HEADER"):
        have = [c for c in cells if (ROOT / "build/netlist" / f"{c}.spice").exists()]
        cells = have if "ilfd" in have and "cml2cmos" in have else ["ilfd", "cml2cmos"]
    sim = Sim(work, corner=args.corner, rate=args.rate, cells=cells)
    rate = sim.cond["rate"]
    if args.vreg is not None:
        vreg, edge, from_ring = args.vreg, 60.0, 0
    else:
        vreg, edge, from_ring = ring_point(sim, rate)
    b = Bench(sim, rate, vreg, edge)
    ft = 2 * b.ftarget

    # every code at exactly the target: locking codes and their swing
    with ThreadPoolExecutor(PARALLEL) as ex:
        tests = list(ex.map(lambda c: b.lock_test(f"code{c}", c, ft), range(16)))
    used = []
    code, tested = trim_pick(lambda c: used.append(c) or tests[c]["locked"])
    locking = [c for c in range(16) if tests[c]["locked"]]
    print(f"vreg_v = {vreg:.4f}")
    print(f"edge_ps = {edge:.1f}")
    print(f"vreg_from_ring = {from_ring}")
    print(f"codes_locking = {len(locking)}")
    print(f"codes_tested = {len(tested)}")
    if code is None:
        print("picked_code = -1")
        print("lock_below_pct = 0")
        print("lock_above_pct = 0")
        print("calibration failed: no trim code locks at the target", file=sys.stderr)
        return 1
    print(f"picked_code = {code}")
    print(f"swing_min_mv = {min(tests[c]['swing_mv'] for c in locking):.1f}")
    t = tests[code]
    print(f"quad_deg = {t.get('quad_deg', float('nan')):.2f}")
    print(f"duty_i_pct = {t.get('duty_i_pct', float('nan')):.2f}")
    print(f"duty_q_pct = {t.get('duty_q_pct', float('nan')):.2f}")
    ivreg = float(re.search(r"-ivreg\s*=\s*(\S+)", (sim.dir / f"code{code}.log").read_text()).group(1))
    ivdd = float(re.search(r"-ivdd\s*=\s*(\S+)", (sim.dir / f"code{code}.log").read_text()).group(1))
    print(f"ilfd_power_mw = {1e3 * ivreg * b.vdd:.3f}")
    print(f"conv_power_mw = {1e3 * ivdd * b.vdd / 2:.3f}")

    with ThreadPoolExecutor(PARALLEL) as ex:
        below, above = ex.map(lambda s: b.edge_search(code, s, "lo" if s < 0 else "hi"), (-1, 1))
    print(f"lock_below_pct = {below:.2f}")
    print(f"lock_above_pct = {above:.2f}")

    veq, idrv = b.tail_veq(code)
    with ThreadPoolExecutor(PARALLEL) as ex:
        ff = list(ex.map(lambda c: b.free_running(c, veq), range(16)))
    print(f"tail_veq_v = {veq:.4f}")
    print(f"f_free_code0_mhz = {ff[0] / 1e6:.1f}")
    print(f"f_free_code15_mhz = {ff[15] / 1e6:.1f}")
    print(f"f_free_picked_mhz = {ff[code] / 1e6:.1f}")
    print(f"trim_span = {ff[0] / ff[15]:.3f}" if ff[0] > ff[15] else f"trim_span = {ff[15] / ff[0]:.3f}")
    steps = [abs(ff[c + 1] / ff[c] - 1) * 100 for c in range(15)]
    print(f"trim_step_max_pct = {max(steps):.2f}")
    for c in range(16):
        print(f"f_free_{c}_mhz = {ff[c] / 1e6:.1f}")
        print(f"swing_{c}_mv = {tests[c]['swing_mv']:.1f}")
        print(f"locks_{c} = {int(tests[c]['locked'])}")

    if not args.no_fit:
        # Tedesco et al., section 2.2: lock range dw = m/SL, SL = 2/(wp + wz), w0 = sqrt(wp wz)
        m, idc = b.injection_ratio(code)
        t0, wp, wz = b.stage_fit(code, veq)
        t0h, wph, wzh = b.stage_fit(code, veq, hold_latch=True)
        w0 = 2 * math.pi * ff[code]
        print(f"m = {m:.3f}")
        print(f"fit_t0 = {t0:.3f}")
        print(f"fit_fp_mhz = {wp / 2 / math.pi / 1e6:.1f}")
        print(f"fit_fz_mhz = {wz / 2 / math.pi / 1e6:.1f}")
        print(f"held_t0 = {t0h:.3f}")
        print(f"held_fp_mhz = {wph / 2 / math.pi / 1e6:.1f}")
        print(f"held_fz_mhz = {wzh / 2 / math.pi / 1e6:.1f}")
        ok = t0 > 0 and wp > 0 and wz > 0
        print(f"fit_ok = {int(ok)}")
        if ok:
            print(f"w0_fit_mhz = {math.sqrt(wp * wz) / 2 / math.pi / 1e6:.1f}")
            print(f"lock_pred_pct = {100 * (m * (wp + wz) / 2) / (2 * math.pi * b.ftarget):.1f}")
        else:
            print("stage fit with the latch active: wp < 0 (the latch's negative conductance "
                  "exceeds the load's at the balanced point)", file=sys.stderr)
        if wph > 0 and wzh > 0:
            # section 2.2 with the held stage's pole and zero: w0 = sqrt(wp wz), dw = m/SL
            print(f"held_f0_mhz = {math.sqrt(wph * wzh) / 2 / math.pi / 1e6:.1f}")
            print(f"held_m_over_sl_pct = {100 * (m * (wph + wzh) / 2) / (2 * math.pi * b.ftarget):.1f}")
        print(f"f_free_sim_mhz = {w0 / 2 / math.pi / 1e6:.1f}")
        print(f"lock_sim_pct = {(below + above) / 2:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        sys.exit(2)
