#!/usr/bin/env python3
"""Foyl's command bench and the `make loop` job.

    python3 model/foyl.py loop [--corner tt] [--rate 400] [--view tran|behav]

`loop` runs the whole PLL on transistors at one corner and rate, the way the start-up
sequencer brings it up (architecture, Start-up; design review R1 and R13):
  1. band search at vctrl = vmid (3 counts + 1),
  2. lock on the tap: the vctrl where the ring makes exactly twice the target,
  3. divider trim with the filter held at that vctrl: the trim rule of model/trim.py, a code
     matching when the divider is locked to the ring (count agrees and the quadrant of I
     against the injection makes no full turn: issue 4, case 2),
  4. the whole transistor deck for 2.5 us from vctrl preset at the lock value, with a 1 ns
     reference phase step at the start: prints locked, power_mw, quad_err_deg, the picked
     codes and the phase error per reference cycle (up width - dn width).
Under signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) it prints figures for the
`loop` bench; outside (make loop) it writes its own header and prints the same, with a line
for each stage, and draws the lock transient.
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

FREF = 40e6
T_LOOP = 2.5e-6          # the loop run (R13)
T_PRE = 60e-9            # ring and divider settle with the pump off and psdiv held
STEP_NS = 1.0            # the reference phase step at the start
LOCK_PS = 50.0           # locked: phase error under 50 ps over the last 10 reference cycles
W = 32                   # reference cycles in a count window (foyl_pkg)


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
    """Pump current code {i1,i0} from the foyl_pkg table by rate and band (first cut: 1x)."""
    return 1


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


def divider_locked(sim, band, vctrl, code, rate, tag):
    """One trim test: ring held at vctrl (the filter held), divider at this code.

    Bias, reg, ring, the divider, both converters and the tap on transistors, wired as the
    top wires them (model/measure.py's circuit); vctrl is held by a source, as the held
    filter holds it with the pump tristated. The test looks at I against the ring over
    W_TEST after T_SET of settling. A code matches when I runs at half the ring within one
    count of the window and its phase against the injection drifts by less than a quarter
    turn (no quadrant turn), so a free-running divider near the target does not match
    (issue 4, case 2).
    """
    import measure
    t_set, t_win = 150e-9, 400e-9
    body = "\n".join(measure.circuit(sim, band, vctrl, True, code)) + f"""
.ic v(op)=0 v(on)={sim.cond['vdd']}
.options method=trap
.tran 20p {t_set + t_win:.4g} 0 20p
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
    m = t > t_set
    mid = 0.5 * (np.max(w["op"][m]) + np.min(w["op"][m]))
    ring = waves.crossings(t[m], w["op"][m], mid)
    i_edges = waves.crossings(t[m], w["ip"][m] - w["in"][m], 0.0)
    if len(ring) < 10 or len(i_edges) < 5:
        return False, {"f_i_mhz": 0.0}
    t_ring = waves.mean_period(ring)
    t_i = waves.mean_period(i_edges)
    n_win = t_win / (2 * t_ring)          # I cycles the window should hold
    drift = waves.phase_drift_turns(i_edges, 2 * t_ring)
    ok = abs(t_i / (2 * t_ring) - 1) * n_win < 1.0 and drift < 0.25
    return ok, {"f_i_mhz": 1e-6 / t_i, "drift_turns": drift}


def loop_deck(band, trim, lk, rate, icode, t_ref0, t_stop, save, tail):
    """The whole transistor deck: codes as DC sources, psdiv released at T_PRE, the pump
    and detector enabled 2 ns before the first fb edge, the reference starting at t_ref0."""
    ref = (f"PULSE(0 {{vdd}} {t_ref0:.6g} 50p 50p 12.45n 25n)" if t_ref0 is not None else "0")
    t_en = (t_ref0 - STEP_NS * 1e-9 - 2e-9) if t_ref0 is not None else t_stop
    return f"""
Vvdd vdd 0 {{vdd}}
Vref ref 0 {ref}
Ven en_cp 0 PWL(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {{vdd}})
Vrst rst_div 0 PWL(0 {{vdd}} {T_PRE:.6g} {{vdd}} {T_PRE + 50e-12:.6g} 0)
{logic_sources(band, trim, rate, icode)}
{TOP}
.include {spice.ROOT / 'benches/strobe_route.spice'}
Xri clk_i_n clk_i 0 strobe_route
Xrq clk_q_n clk_q 0 strobe_route
.ic v(vctrl)={lk['vctrl']:.5f}
.options method=trap
.tran 25p {t_stop:.6g} 0 25p
.save {save}
.control
set num_threads=1
run
{tail}
.endc
"""


def first_fb(sim, band, trim, lk, rate, icode):
    """When psdiv's first fb edge falls after its release (a short run of the same deck).

    The same deck up to T_PRE + 15 ns, with the reference and pump still off, so the main
    run's fb edge falls at the same time; the main run puts the reference STEP_NS after it.
    """
    t_stop = T_PRE + 15e-9
    tail = f"""set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/align.dat v(fb)
echo "done = 1"
"""
    sim.run("align", loop_deck(band, trim, lk, rate, icode, None, t_stop, "v(fb)", tail))
    w = waves.read_wrdata(sim.dir / "align.dat", ["fb"])
    e = waves.crossings(w["time"], w["fb"], sim.cond["vdd"] / 2)
    e = e[e > T_PRE]
    if not len(e):
        raise spice.SimError("align: psdiv gave no fb edge within 15 ns of its release")
    return float(e[0])


def loop_run(sim, band, trim, lk, rate, icode, tag="loop"):
    """The whole transistor deck for 2.5 us from the lock vctrl, 1 ns reference step.

    psdiv is released at T_PRE; the reference's first edge comes STEP_NS after psdiv's first
    fb edge (found by first_fb), so the loop starts with the reference 1 ns late and pulls
    it in.
    """
    t_fb1 = first_fb(sim, band, trim, lk, rate, icode)
    t_ref0 = t_fb1 + STEP_NS * 1e-9
    t_stop = t_ref0 + T_LOOP
    save = ("v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl) v(vreg) v(xtop.up) v(xtop.dn) i(vvdd) "
            "v(late) v(miss)")
    tail = f"""meas tran ivdd avg i(vvdd) from={t_stop - 0.5e-6:.6g} to={t_stop:.6g}
let p_mw = -ivdd * {sim.cond['vdd']} * 1000
echo "power_mw = $&p_mw"
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl) v(vreg) v(xtop.up) v(xtop.dn) v(late) v(miss)"""
    body = loop_deck(band, trim, lk, rate, icode, t_ref0, t_stop, save, tail)
    t0 = time.time()
    figs = sim.run(tag, body)
    names = ["ref", "fb", "clk_i", "clk_q", "vctrl", "vreg", "up", "dn", "late", "miss"]
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", names)
    res = judge(w, rate, sim.cond["vdd"], t_ref0, t_stop)
    res["power_mw"] = figs["power_mw"]
    res["cpu_s"] = time.time() - t0
    return res, w


def judge(w, rate, vdd, t_ref0, t_stop):
    """Lock, phase error per reference cycle, quadrature and duty from the loop's waveforms."""
    t = w["time"]
    half = vdd / 2
    ref_edges = waves.crossings(t, w["ref"], half)
    ref_edges = ref_edges[ref_edges >= t_ref0 - 1e-12]
    # phase error per reference cycle: up width - dn width in a window around each ref edge
    pe = []
    tref = 1 / FREF
    for tr in ref_edges[:-1]:
        a, b = tr - tref / 2, tr + tref / 2
        pe.append(waves.high_time(t, w["up"], half, a, b) - waves.high_time(t, w["dn"], half, a, b))
    pe = np.array(pe)
    last = pe[-10:]
    # I clock at the far end of its route: frequency and quadrature over the last 0.5 us
    t_from = t_stop - 0.5e-6
    ri = waves.crossings(t, w["clk_i"], half)
    rq = waves.crossings(t, w["clk_q"], half)
    ri, rq = ri[ri > t_from], rq[rq > t_from]
    t_i = waves.mean_period(ri)
    f_i = 1e-6 / t_i if np.isfinite(t_i) else 0.0
    f_ok = abs(f_i / rate - 1) < 1e-3
    quad = float("nan")
    if len(ri) > 3 and len(rq) > 3:
        d = []
        for e in ri:
            nxt = rq[rq > e]
            if len(nxt):
                d.append((nxt[0] - e) / t_i * 360.0)
        quad = float(np.max(np.abs(np.array(d) % 360.0 - 90.0)))
    locked = int(len(last) == 10 and np.all(np.abs(last) < LOCK_PS * 1e-12) and f_ok)
    return {
        "locked": locked,
        "f_i_mhz": f_i,
        "quad_err_deg": quad,
        "duty_i_pct": waves.duty(t, w["clk_i"], half, t_from, t_stop),
        "duty_q_pct": waves.duty(t, w["clk_q"], half, t_from, t_stop),
        "pe_first_ps": float(pe[0] * 1e12) if len(pe) else float("nan"),
        "pe_peak_ps": float(np.max(np.abs(pe)) * 1e12) if len(pe) else float("nan"),
        "pe_last_max_ps": float(np.max(np.abs(last)) * 1e12) if len(last) else float("nan"),
        "late_seen": int(np.max(w["late"][t > t_stop - 0.5e-6]) > half),
        "vctrl_final": float(np.mean(w["vctrl"][t > t_from])),
        "vreg_final": float(np.mean(w["vreg"][t > t_from])),
        "pe": pe,
        "ref_edges": ref_edges,
    }


def plot_lock(w, res, path, corner, rate):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    t = w["time"] * 1e6
    ax[0].plot(t, w["vctrl"], label="vctrl")
    ax[0].plot(t, w["vreg"], label="vreg")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="best")
    ax[0].set_title(f"Foyl loop on transistors, {corner}, {rate} MHz (model/foyl.py loop)")
    n = len(res["pe"])
    ax[1].plot(res["ref_edges"][:n] * 1e6, res["pe"] * 1e12, ".-")
    ax[1].axhline(LOCK_PS, ls=":", c="k")
    ax[1].axhline(-LOCK_PS, ls=":", c="k")
    ax[1].set_ylabel("phase error per cycle (ps)")
    ax[1].set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def cmd_loop(args):
    table = spice.corners()
    if spice.under_signoff():
        cond = spice.condition()
        corner, rate = cond["corner"], cond["rate"]
        workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        corner, rate = args.corner, args.rate
        if corner not in table:
            raise SystemExit(f"unknown CORNER '{corner}': valid corners are {', '.join(table)}")
        if rate not in spice.RATES:
            raise SystemExit(f"unknown RATE '{rate}': valid rates are "
                             f"{', '.join(map(str, spice.RATES))} (MHz)")
        workdir = spice.ROOT / "build/loop" / f"{corner}_{rate}"
    if args.view == "behav":
        return behav_loop(rate)
    import measure
    import trim
    sim = spice.Sim(workdir, corner=corner, rate=rate)
    t0 = time.time()
    log(f"corner {corner}, {sim.cond['vdd']} V, {sim.cond['temp']} C, rate {rate} MHz")
    band = getattr(args, "band", None)
    if band is None:
        band = measure.band_search(sim, rate)
        log(f"band search at vmid: band {band}")
    else:
        log(f"band {band} (override)")
    lk = measure.lock_vctrl(sim, band, rate)
    log(f"lock on the tap: vctrl {lk['vctrl']:.4f} V, vreg {lk['vreg']:.4f} V, "
        f"ring {lk['f_mhz']:.1f} MHz")
    tests = {}

    def matches(code):
        ok, info = divider_locked(sim, band, lk["vctrl"], code, rate, f"trim{code}")
        tests[code] = (ok, info)
        log(f"trim code {code}: {'locked' if ok else 'not locked'} "
            f"(I {info['f_i_mhz']:.1f} MHz)")
        return ok

    if getattr(args, "trim", None) is not None:
        code = args.trim
        log(f"trim code {code} (override)")
    else:
        code, _ = trim.trim_pick(matches)
    if code is None:
        log("no trim code locks the divider: calibration failure")
        print("locked = 0")
        print("cal_fail = 1")
        return 0
    log(f"trim picked: code {code} after {len(tests)} tests")
    icode = cp_code(rate, band)
    log(f"whole loop on transistors for {T_LOOP * 1e6:.1f} us (pump code {icode}) ...")
    res, w = loop_run(sim, band, code, lk, rate, icode)
    log(f"transient done in {res['cpu_s']:.0f} s")
    np.savetxt(workdir / "phase_error_per_cycle.csv",
               np.column_stack([res["ref_edges"][:len(res["pe"])], res["pe"]]),
               delimiter=",", header="ref_edge_s,up_minus_dn_s", comments="")
    out = {"locked": res["locked"], "power_mw": res["power_mw"],
           "quad_err_deg": res["quad_err_deg"], "f_i_mhz": res["f_i_mhz"],
           "duty_i_pct": res["duty_i_pct"], "duty_q_pct": res["duty_q_pct"],
           "band": band, "trim_code": code, "cp_code": icode,
           "trim_tests": len(tests), "vctrl_lock": lk["vctrl"],
           "vctrl_final": res["vctrl_final"], "vreg_final": res["vreg_final"],
           "pe_first_ps": res["pe_first_ps"], "pe_peak_ps": res["pe_peak_ps"],
           "pe_last_max_ps": res["pe_last_max_ps"], "late_at_end": res["late_seen"],
           "sims": sim.runs, "wall_s": round(time.time() - t0)}
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if not spice.under_signoff():
        png = workdir / f"lock_transient_{corner}_{rate}.png"
        plot_lock(w, res, png, corner, rate)
        log(f"lock: {'yes' if res['locked'] else 'NO'}; power {res['power_mw']:.2f} mW; "
            f"quadrature error {res['quad_err_deg']:.2f} deg; plot {png}")
    return 0


def behav_loop(rate):
    """The behavioural loop (behav/ views, benches/loop_behav.sp): no kit models, ~40 s."""
    import subprocess
    work = spice.ROOT / "build/loop_behav"
    work.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["ngspice", "-b", "-D", f"rate={rate}", "benches/loop_behav.sp"],
                       cwd=spice.ROOT, capture_output=True, text=True)
    (work / f"run_{rate}.log").write_text(p.stdout + p.stderr)
    for line in p.stdout.splitlines():
        if spice.FIGURE.match(line):
            print(line.strip())
    if p.returncode:
        raise SystemExit(f"behavioural loop failed: see {work}/run_{rate}.log")
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    lp = sub.add_parser("loop", help="the whole loop on transistors")
    lp.add_argument("--corner", default="tt")
    lp.add_argument("--rate", type=int, default=400)
    lp.add_argument("--view", default="tran", choices=["tran", "behav"])
    lp.add_argument("--band", type=int, default=None,
                    help="override the band (as the register override does): no band search")
    lp.add_argument("--trim", type=int, default=None,
                    help="override the trim code: no trim search")
    args = ap.parse_args()
    try:
        return cmd_loop(args)
    except spice.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
