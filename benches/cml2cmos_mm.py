# cml2cmos_mm bench: converters alone on an ideal divider output, with the kit's mismatch, one deck
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from spice import Sim, SimError, under_signoff, write_header  # noqa: E402
import waves  # noqa: E402

T_STOP = 110e-9        # the duty loop settles in about 30 ns from the deck's operating point
T_FROM = 70e-9         # judged window: 70-110 ns, 16 cycles at 400 MHz
STEP = 10e-12          # 250 steps a 400 MHz cycle


class BenchError(RuntimeError):
    """A figure the bench could not compute: it prints nothing for it and exits non-zero."""


def out(name, value, fmt="{:.4f}"):
    if not math.isfinite(value):
        raise BenchError(f"{name} could not be computed")
    print(f"{name} = {fmt.format(value)}", flush=True)


def edge_delays_deg(t, v, level, f, t_from, t_to, rising=True):
    """Delay of each output edge after the input's own crossing, in degrees of the input cycle.

    The input's differential is sin(2 pi f t): it rises through zero at k/f and falls at
    (k + 1/2)/f. Each output crossing of `level` in [t_from, t_to] is taken against the input
    crossing of the same sense just before it, so the figure lies in [0, 360).
    """
    e = waves.crossings(t, v, level, rising)
    e = e[(e >= t_from) & (e <= t_to)]
    if len(e) < 2:
        return np.array([])
    ref = 0.0 if rising else 0.5
    return 360.0 * np.mod(e * f - ref, 1.0)


def phasor(t, x, f, t_from, t_to):
    """Complex amplitude of the component of x at frequency f over whole periods in [t_from, t_to].

    x(t) = Re(X exp(j 2 pi f t)) + anything orthogonal over whole periods gives X. The samples
    need not be uniform (trapezoidal integration over the simulator's own time points).
    """
    n = math.floor((t_to - t_from) * f + 1e-9)
    if n < 1:
        return complex("nan")
    t_end = t_from + n / f
    m = (t >= t_from) & (t <= t_end)
    tt, xx = t[m], x[m]
    if tt.size < 8:
        return complex("nan")
    w = np.exp(-2j * np.pi * f * tt)
    return complex(2.0 * np.trapezoid(xx * w, tt) / (t_end - t_from))


def admittance(t, i_into, v_source, f, t_from, t_to):
    """Y = I/V at f of a node driven by a source whose current into the node is i_into."""
    v = phasor(t, v_source, f, t_from, t_to)
    i = phasor(t, i_into, f, t_from, t_to)
    if not (abs(v) > 0):
        return complex("nan")
    return i / v


def deck(n, f, cm, amp, cm2, cm2_deg, load, vdd, t_stop, step):
    lines = [f"Vcm c2 0 sin({cm} {cm2} {2 * f:.6g} 0 0 {cm2_deg})"]
    for k in range(n):
        lines += [f"Vp{k} ip{k} c2 sin(0 {amp / 2} {f:.6g})",
                  f"Vn{k} in{k} c2 sin(0 {-amp / 2} {f:.6g})",
                  f"Vdd{k} vd{k} 0 {vdd}",
                  f"Iib{k} vd{k} ib{k} 10u",
                  f"X{k} ip{k} in{k} o{k} ib{k} 0 vd{k} 0 cml2cmos",
                  f"Cl{k} o{k} 0 {load}"]
    cols = ["v(ip0)", "v(in0)", "v(c2)"]
    for k in range(n):
        cols += [f"v(o{k})", f"i(vp{k})", f"i(vn{k})", f"i(vdd{k})"]
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"save {' '.join(cols)}",
              f"tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
              f"wrdata conv.txt {' '.join(cols)}", ".endc"]
    return "\n".join(lines) + "\n", cols


def judge(t, cols, n, f, vdd, cm2, t_from, t_to):
    """Per instance: duty, rising and falling delay (degrees), vdd power, input admittances."""
    res = []
    vcm = cols["v(c2)"]
    vp, vn = cols["v(ip0)"] - vcm, cols["v(in0)"] - vcm
    for k in range(n):
        o = cols[f"v(o{k})"]
        d = waves.duty(t, o, vdd / 2, t_from, t_to)
        dr = edge_delays_deg(t, o, vdd / 2, f, t_from, t_to, True)
        df = edge_delays_deg(t, o, vdd / 2, f, t_from, t_to, False)
        if not math.isfinite(d) or dr.size < 2 or df.size < 2:
            raise BenchError(f"instance {k}: the output does not toggle once a cycle in the window")
        if np.ptp(dr) > 90 or np.ptp(df) > 90:
            raise BenchError(f"instance {k}: edges wrap around the input cycle (delay spread "
                             f"{np.ptp(dr):.1f} deg)")
        m = (t >= t_from) & (t <= t_to)
        p = -float(np.trapezoid(cols[f"i(vdd{k})"][m], t[m])) / (t[m][-1] - t[m][0]) * vdd
        # a source's current flows into its + node: into the converter's input is -i(Vp)
        r = {"duty": d, "rise": float(dr.mean()), "fall": float(df.mean()),
             "power": p + 10e-6 * vdd,
             "y_p": admittance(t, -cols[f"i(vp{k})"], vp, f, t_from, t_to),
             "y_n": admittance(t, -cols[f"i(vn{k})"], vn, f, t_from, t_to)}
        if cm2 > 0:
            r["y2_p"] = admittance(t, -cols[f"i(vp{k})"], vcm, 2 * f, t_from, t_to)
            r["y2_n"] = admittance(t, -cols[f"i(vn{k})"], vcm, 2 * f, t_from, t_to)
        res.append(r)
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", type=float, default=400.0, help="MHz, the input's frequency")
    ap.add_argument("--n", type=int, default=30, help="instances, each its own mismatch draw")
    ap.add_argument("--seed", type=int, default=1, help="the run's seed; 0: no mismatch (one instance)")
    ap.add_argument("--cm", type=float, default=0.75, help="input common mode, V")
    ap.add_argument("--amp", type=float, default=0.256, help="differential peak, V")
    ap.add_argument("--cm2", type=float, default=0.0, help="peak of a common mode at twice the rate, V")
    ap.add_argument("--cm2-deg", type=float, default=0.0, help="its phase (sine), degrees")
    ap.add_argument("--load", default="25f")
    ap.add_argument("--netlist", help="a converter netlist in place of build/netlist's (designing)")
    ap.add_argument("--step", type=float, default=STEP, help="time step, s")
    ap.add_argument("--work", default=str(ROOT / "build/work/cml2cmos_mm"))
    a = ap.parse_args()
    if under_signoff():
        # the header carries the mismatch (or none) and the rate; a run without a seed is one
        # instance, so that 30 equal copies are never read as a spread of 0
        a.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        a.rate = float(os.environ.get("SIGNOFF_RATE") or a.rate)
        a.work = os.environ.get("SIGNOFF_DIR") or a.work
    n = 1 if a.seed == 0 else a.n
    f = a.rate * 1e6
    sim = Sim(a.work, a.corner, int(a.rate), cells=["cml2cmos"])
    if not under_signoff():
        sim.cond = write_header(sim.header, a.corner, int(a.rate), seed=str(a.seed) if a.seed else "")
    if a.netlist:
        sim.netlist = str(Path(a.netlist).resolve())
    vdd = sim.cond["vdd"]
    body, names = deck(n, f, a.cm, a.amp, a.cm2, a.cm2_deg, a.load, vdd, T_STOP, a.step)
    try:
        sim.run("conv", body, levels=())
        d = np.loadtxt(sim.dir / "conv.txt", skiprows=1)
        if d.ndim != 2 or d.shape[0] < 100 or not np.all(np.isfinite(d)):
            raise BenchError("no waveform")
        cols = {c: d[:, i + 1] for i, c in enumerate(names)}
        res = judge(d[:, 0], cols, n, f, vdd, a.cm2, T_FROM, T_STOP)
    except (SimError, BenchError) as e:
        print(f"cml2cmos_mm: {e}", file=sys.stderr)
        sys.exit(1)
    w = 2 * np.pi * f
    for k, r in enumerate(res):
        print(f"# {k}: duty {r['duty']:.3f} % rise {r['rise']:.3f} deg fall {r['fall']:.3f} deg "
              f"power {1e3 * r['power']:.4f} mW")
    duty = np.array([r["duty"] for r in res])
    rise = np.array([r["rise"] for r in res])
    fall = np.array([r["fall"] for r in res])
    sd = (lambda x: float(np.std(x, ddof=1))) if n > 1 else (lambda x: 0.0)
    out("instances", n, "{:.0f}")
    out("duty_mean_pct", float(duty.mean()))
    out("duty_sigma_pct", sd(duty))
    out("duty_min_pct", float(duty.min()))
    out("duty_max_pct", float(duty.max()))
    out("delay_mean_deg", float(rise.mean()))
    out("delay_sigma_deg", sd(rise))
    out("delay_fall_mean_deg", float(fall.mean()))
    out("delay_fall_sigma_deg", sd(fall))
    out("power_mw", 1e3 * float(np.mean([r["power"] for r in res])))
    for key, tag, ww in (("y_p", "inp", w), ("y_n", "inn", w), ("y2_p", "inp_2f", 2 * w),
                         ("y2_n", "inn_2f", 2 * w)):
        if key not in res[0]:
            continue
        y = np.array([r[key] for r in res])
        out(f"cin_{tag}_ff", 1e15 * float(np.mean(y.imag)) / ww)
        out(f"gin_{tag}_us", 1e6 * float(np.mean(y.real)))


if __name__ == "__main__":
    main()
