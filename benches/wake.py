"""Foyl wake bench: I and Q back from standby within the sequencer's bias and preset waits."""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import foyl  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

# The codes the sequencer keeps through standby: the loop bench's picks at 400 MHz in CI run Q
# (73a695f), band search at vmid and the trim rule on transistors; the pump code goes with them.
KEPT = {("tt", 400): (5, 8, 0), ("ss", 400): (7, 11, 1), ("ff", 400): (2, 6, 1)}
T_PD = 20e-9             # pd falls here, from the standby operating point
T_WAIT = 2.0e-6          # rtl/foyl_pkg.sv: T_BIAS + T_PRESET, 80 reference cycles
STEP = 25e-12            # the loop bench's largest step (benches/foyl.py STEP)
DUTY_TOL = 2.0           # %, the duty rows' 50 +- 2
QUAD_TOL = 3.0           # deg, the quadrature row
N_HELD = 40              # cycles (100 ns at 400 MHz) in a row inside the limits: "first back"
NODES = ["iclk", "qclk", "vreg", "vctrl"]


def deck(band, trim, icode, rate, t_stop):
    """The analog top in standby until T_PD, then the sequencer's BIAS and PRESET levels
    (rtl/foyl_seq.sv): pd 0, preset 1, the pump and detector off, psdiv held, outputs gated;
    the codes kept. The reference keeps running, as in the standby bench."""
    pd = f"PWL(0 {{vdd}} {T_PD:.6g} {{vdd}} {T_PD + 50e-12:.6g} 0)"
    pre = f"PWL(0 0 {T_PD:.6g} 0 {T_PD + 50e-12:.6g} {{vdd}})"
    src = foyl.logic_sources(band, trim, rate, icode,
                             {"pd": pd, "preset": pre, "en_o": 0, "sel_tap": 0})
    save = " ".join(f"v(xtop.{n})" if n in ("iclk", "qclk") else f"v({n})" for n in NODES)
    return f"""
Vvdd vdd 0 {{vdd}}
Vref ref 0 pulse(0 {{vdd}} 0.5n 200p 200p 12.3n 25n)
Ven en_cp 0 0
Vrst rst_div 0 {{vdd}}
{src}
{foyl.TOP}
.include {spice.ROOT / 'benches/strobe_route.spice'}
Xri clk_i_n clk_i 0 strobe_route
Xrq clk_q_n clk_q 0 strobe_route
.options method=trap gminsteps=0
.tran {STEP * 1e12:.0f}p {t_stop:.6g} 0 {STEP * 1e12:.0f}p
.save {save}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat {save}
.endc
"""


def cycles(t, vi, vq, vdd):
    """Each whole I cycle (rising edge to rising edge at vdd/2) after pd's fall: its start and
    end, I's and Q's duty in it (%), and Q's next rising edge after I's against 90 deg."""
    half = vdd / 2
    ri = waves.crossings(t, vi, half, True)
    fi = waves.crossings(t, vi, half, False)
    rq = waves.crossings(t, vq, half, True)
    fq = waves.crossings(t, vq, half, False)
    out = []
    for a, b in zip(ri[:-1], ri[1:]):
        if a < T_PD:
            continue
        p = b - a
        f1 = fi[(fi > a) & (fi < b)]
        q1 = rq[(rq > a) & (rq < b + p)]
        if len(f1) != 1 or len(q1) == 0:
            out.append((a, b, np.nan, np.nan, np.nan))
            continue
        q = q1[0]
        fqn = fq[(fq > q) & (fq < q + 1.5 * p)]
        qnext = rq[rq > q]
        duty_i = (f1[0] - a) / p * 100
        duty_q = ((fqn[0] - q) / (qnext[0] - q) * 100 if len(fqn) and len(qnext)
                  and fqn[0] < qnext[0] else np.nan)
        quad = (q - a) / p * 360.0 - 90.0
        out.append((a, b, duty_i, duty_q, quad))
    return out


def inside(r):
    return abs(r[2] - 50) <= DUTY_TOL and abs(r[3] - 50) <= DUTY_TOL and abs(r[4]) <= QUAD_TOL


def first_back(rows, n=N_HELD):
    """From pd's fall to the start of the first n cycles in a row inside the limits, or None."""
    run = 0
    for k, r in enumerate(rows):
        run = run + 1 if inside(r) else 0
        if run == n:
            return rows[k - n + 1][0] - T_PD
    return None


def judge(rows, t_end):
    """The wake time: from pd's fall to the end of the last cycle outside 50 +- 2 % (I or Q) or
    3 deg of quadrature; None when the last whole cycle before t_end is itself outside."""
    bad = [r for r in rows if not inside(r)]
    if not rows or rows[-1] in bad or rows[-1][1] < t_end - 10e-9:
        return None
    return (bad[-1][1] if bad else rows[0][0]) - T_PD


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", default="400")
    ap.add_argument("--work", default=None, help="work folder (default build/work/wake/CORNER)")
    ap.add_argument("--t-stop", type=float, default=T_PD + T_WAIT, help="run length, s")
    a = ap.parse_args()
    rate = foyl.check_point(a.corner, a.rate)
    if (a.corner, rate) not in KEPT:
        raise SystemExit(f"no kept codes for {a.corner} {rate}: the loop bench's picks are "
                         f"known at {', '.join(f'{c} {r}' for c, r in KEPT)}")
    band, trim, icode = KEPT[(a.corner, rate)]
    work = Path(a.work or spice.ROOT / "build/work/wake" / a.corner)
    sim = spice.Sim(work, a.corner, rate)
    foyl.note_run(work, f"python3 benches/wake.py --corner {a.corner} --rate {rate}")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.run("wake", deck(band, trim, icode, rate, a.t_stop))
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    w = waves.read_wrdata(work / "wake.dat", NODES)
    vdd = sim.cond["vdd"]
    rows = cycles(w["time"], w["iclk"], w["qclk"], vdd)
    with open(work / "cycles.csv", "w") as f:
        f.write("start_ns,end_ns,duty_i_pct,duty_q_pct,quad_err_deg\n")
        for r in rows:
            f.write(f"{r[0]*1e9:.4f},{r[1]*1e9:.4f},{r[2]:.3f},{r[3]:.3f},{r[4]:.3f}\n")
    t_wake = judge(rows, a.t_stop)
    last = [r for r in rows if r[0] > a.t_stop - 100e-9]
    print(f"wake {a.corner} {rate}: band {band}, trim {trim}, pump code {icode}; "
          f"judged at the converters' outputs; {len(rows)} I cycles after pd fell")
    vr = np.interp(T_PD + T_WAIT, w["time"], w["vreg"]) if w["time"][-1] >= T_PD + T_WAIT else np.nan
    print(f"wake_vreg_end_v = {vr:.4f}")
    if last:
        arr = np.array([r[2:] for r in last])
        print(f"wake_duty_i_last_pct = {np.nanmean(arr[:, 0]):.3f}")
        print(f"wake_duty_q_last_pct = {np.nanmean(arr[:, 1]):.3f}")
        print(f"wake_quad_err_last_deg = {np.nanmean(arr[:, 2]):.3f}")
    print(f"wake_cpu_s = {cpu:.1f}")
    t_first = first_back(rows)
    if t_first is not None:
        print(f"wake_first_us = {t_first * 1e6:.4f}")
    else:
        print(f"wake: never {N_HELD} cycles in a row inside 50 +- 2 % and 3 deg; no wake_first_us")
    vc = np.interp(a.t_stop, w["time"], w["vctrl"])
    print(f"wake_vctrl_end_v = {vc:.4f}")
    if t_wake is None:
        print("wake: I and Q not back within 50 +- 2 % and 3 deg by the run's end; no wake_us")
        return 1
    print(f"wake_us = {t_wake * 1e6:.4f}")
    print(f"wake_wait_us = {T_WAIT * 1e6:.1f}")
    return 0 if t_wake <= T_WAIT else 1


if __name__ == "__main__":
    sys.exit(main())
