"""Block measurements on transistors for the loop and divider benches: the ring and its calibration.

Each function runs short ngspice transients through model/spice.py's Sim (the corner's header and
the exported leaf netlists) with bias, reg, ring and the ring's loads wired as
netlist/foyl_analog.spice wires them. A run that fails raises spice.SimError; a ring that does not
oscillate raises RingError, so no caller ever reads a silent zero.

    f_ring  = 1 / T(op), counted over whole cycles after the regulator has settled
    P_ring  = I(vreg -> ring) * vdd          (the pass device's loss counts)
    band    = 4*b2 + 2*b1 + b0
"""
import math

from spice import SimError

T_STOP_NS = 40.0      # the ring settles with the regulator within ~20 ns of the kick
T_MEAS_NS = 22.0      # cycles are counted after this
STEP_PS = 20          # 50 steps a cycle at 1 GHz


class RingError(SimError):
    """The ring did not oscillate (no edges to count): a failed measurement, never a zero."""


def _has(sim, cell):
    with open(sim.netlist) as f:
        return f".subckt {cell} " in f.read().lower()


def circuit(sim, band, vctrl, loads=True, trim=8):
    """Elements: bias, reg (vctrl forced, or tied to the bias's vmid), ring and its loads.

    The divider at this trim code with both converters and the tap, wired and wire-loaded as
    netlist/foyl_analog.spice wires them; the ring's supply current is sensed by Vsr.
    """
    vdd = sim.cond["vdd"]
    bits = [(band >> k) & 1 for k in range(3)]
    tbits = [(trim >> k) & 1 for k in range(4)]
    ctl = "Vctl vctrl 0 {:.6f}".format(vctrl) if vctrl is not None else "Rpre vctrl vmid 1"
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vpd pd 0 0", ctl]
    lines += [f"Vb{k} b{k} 0 {vdd * bits[k]}" for k in range(3)]
    lines += ["Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias",
              "XDcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2",
              "Xreg vctrl vreg pd ib_reg vdd vss reg",
              "Vsr vreg vreg_r 0",
              "Xring vreg_r b0 b1 b2 op on vss ring",
              "Cw_vmid vmid vss 10f", "Cw_ibcp ib_cp vss 10f", "Cw_ibrg ib_reg vss 10f",
              "Cw_ibil ib_ilfd vss 10f", "Cw_ibcv ib_conv vss 20f", "Cw_vctl vctrl vss 10f",
              "Cw_op op vss 12f", "Cw_on on vss 12f"]
    if loads:
        lines += [f"Vt{k} t{k} 0 {vdd * tbits[k]}" for k in range(4)]
        lines += ["Xilfd op on t0 t1 t2 t3 ib_ilfd ip in qp qn vreg vss ilfd",
                  "Xci ip in iclk ib_conv vdd vss cml2cmos",
                  "Xcq qp qn qclk ib_conv vdd vss cml2cmos",
                  "Cqdum qclk vss 3f", "Cpsd iclk vss 3f",
                  "Cw_ip ip vss 8f", "Cw_in in vss 8f", "Cw_qp qp vss 8f", "Cw_qn qn vss 8f",
                  "Cw_iclk iclk vss 22f", "Cw_qclk qclk vss 22f"]
        if _has(sim, "tap"):
            lines += ["Xtap op ip qp vreg vdd vss tap_o q0 q1 tap", "Cw_tap tap_o vss 21f"]
        else:  # the tap's input gates until its netlist exists
            lines += ["Ctap_op op vss 3f", "Ctap_ip ip vss 1f", "Ctap_qp qp vss 1f"]
    else:
        # the ring alone: its loads' gates as capacitors (ilfd tail, tap clock)
        lines += ["Cl_op op vss 8f", "Cl_on on vss 8f"]
    return lines


def _deck(sim, band, vctrl, loads, trim=8):
    """Deck body: the circuit, kicked by .ic, and the ring's frequency, supply and edge."""
    vdd = sim.cond["vdd"]
    lines = circuit(sim, band, vctrl, loads, trim)
    lines += [f".ic v(op)=0 v(on)={vdd}", ".options method=trap", ".control", "set num_threads=1",
              f"tran {STEP_PS}p {T_STOP_NS}n 0 {STEP_PS}p",
              "let d = v(op) - v(on)",
              f"meas tran ta when d=0 rise=1 td={T_MEAS_NS}n",
              f"meas tran tb when d=0 rise=2 td={T_MEAS_NS}n",
              f"let ncyc = floor(({T_STOP_NS - 0.5}n - ta) / (tb - ta)) - 1",
              "if ncyc > 12", "let ncyc = 12", "end", "if ncyc < 1", "let ncyc = 1", "end",
              "let nr = ncyc + 1",
              f"meas tran tc when d=0 rise=$&nr td={T_MEAS_NS}n",
              "let f_mhz = ncyc / (tc - ta) / 1e6",
              "meas tran vr avg v(vreg) from=$&ta to=$&tc",
              "meas tran ir avg i(vsr) from=$&ta to=$&tc",
              "meas tran vmid_v find v(vmid) at=$&ta",
              "let lo = 0.1 * vr", "let hi = 0.9 * vr",
              f"meas tran tr1 when v(op)=$&lo rise=1 td={T_MEAS_NS}n",
              "let tr1d = tr1 + 1p",
              "meas tran tr2 when v(op)=$&hi rise=1 td=$&tr1d",
              "let edge_ps = (tr2 - tr1) * 1e12",
              f"let p_mw = ir * {vdd} * 1e3",
              "echo f_mhz = $&f_mhz", "echo vreg = $&vr", "echo edge_ps = $&edge_ps",
              "echo p_mw = $&p_mw", "echo vmid = $&vmid_v", ".endc"]
    return "\n".join(lines)


def _run(sim, band, vctrl, loads=True, trim=8):
    tag = "ring_b{}_{}".format(band, "vmid" if vctrl is None else "{:.4f}".format(vctrl))
    try:
        fig = sim.run(tag.replace(".", "p"), _deck(sim, band, vctrl, loads, trim))
    except SimError as e:
        if "ta" in str(e) or "tb" in str(e) or "out of interval" in str(e):
            raise RingError(f"{tag}: the ring gave no edges to count ({e})") from e
        raise
    for k in ("f_mhz", "vreg", "edge_ps", "p_mw"):
        if k not in fig or not math.isfinite(fig[k]):
            raise RingError(f"{tag}: no {k} in the run")
    if fig["f_mhz"] <= 0:
        raise RingError(f"{tag}: no oscillation")
    return fig


def ring_freq(sim, band, vctrl, loads=True):
    """Ring frequency on transistors at one band and vctrl (None: vctrl tied to the bias's vmid).

    Bias, reg, ring and, with loads=True, the divider at trim code 8 with both converters and the
    tap (its input gates as capacitors until the tap's netlist exists), wired and wire-loaded as in
    netlist/foyl_analog.spice. One 40 ns transient from the operating point, the ring kicked by
    .ic; cycles of op - on are counted after 22 ns.
    Returns dict(f_mhz, vreg, edge_ps (10-90 % rise of op), p_mw (ring current times vdd)).
    """
    fig = _run(sim, band, vctrl, loads)
    return {"f_mhz": fig["f_mhz"], "vreg": fig["vreg"], "edge_ps": fig["edge_ps"],
            "p_mw": fig["p_mw"], "vmid": fig.get("vmid")}


def band_search(sim, rate):
    """The sequencer's band rule at vctrl = vmid (the bias's own vmid, as preset ties it).

    Binary search over b2, b1, b0 (MSB first) for the highest band whose ring frequency does not
    exceed 2*rate, then one more measurement compares that band with the next one up and keeps
    whichever is closer to 2*rate ("3 counts + 1"). Returns the band (0..7).
    """
    target = 2.0 * rate
    seen = {}

    def f(b):
        if b not in seen:
            seen[b] = ring_freq(sim, b, None)["f_mhz"]
        return seen[b]

    band = 0
    for bit in (4, 2, 1):
        if f(band | bit) <= target:
            band |= bit
    if band < 7:
        lo = f(band)          # known unless the search ended at 0 untried
        hi = f(band + 1)
        if abs(hi - target) < abs(lo - target):
            band += 1
    return band


def lock_vctrl(sim, band, rate, tol=0.002, runs=5):
    """The vctrl at which the ring runs at exactly 2*rate in this band (what locking on the tap
    reaches): secant on ln f against vctrl from vmid = 1.0 V, at most `runs` transistor runs,
    to within tol (0.2 %). Returns dict(vctrl, vreg, edge_ps, f_mhz); raises SimError if the
    runs do not reach tol.
    """
    target = 2.0 * rate
    x0 = 1.0
    r0 = ring_freq(sim, band, x0)
    pts = [(x0, r0)]
    if abs(r0["f_mhz"] / target - 1) <= tol:
        return {"vctrl": x0, "vreg": r0["vreg"], "edge_ps": r0["edge_ps"], "f_mhz": r0["f_mhz"]}
    # first step from a typical gain of the ring: d ln f / d vctrl ~ 2.5 /V
    x1 = min(1.3, max(0.7, x0 + math.log(target / r0["f_mhz"]) / 2.5))
    for _ in range(runs - 1):
        r1 = ring_freq(sim, band, x1)
        pts.append((x1, r1))
        if abs(r1["f_mhz"] / target - 1) <= tol:
            return {"vctrl": x1, "vreg": r1["vreg"], "edge_ps": r1["edge_ps"], "f_mhz": r1["f_mhz"]}
        (xa, ra), (xb, rb) = pts[-2], pts[-1]
        la, lb = math.log(ra["f_mhz"]), math.log(rb["f_mhz"])
        slope = (lb - la) / (xb - xa) if xb != xa else 2.5
        if slope <= 0:
            slope = 2.5
        x1 = min(1.3, max(0.7, xb + (math.log(target) - lb) / slope))
    best = min(pts, key=lambda p: abs(p[1]["f_mhz"] / target - 1))
    raise SimError(f"lock_vctrl: band {band} did not reach {target} MHz within {tol:.1%} in "
                   f"{runs} runs (best {best[1]['f_mhz']:.1f} MHz at vctrl {best[0]:.4f} V)")


if __name__ == "__main__":
    import argparse
    from spice import Sim
    ap = argparse.ArgumentParser(description="ring measurements on transistors")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    from pathlib import Path
    d = a.dir or str(Path(__file__).resolve().parent.parent / f"build/work/ring/measure_{a.corner}")
    cells = ["bias", "reg", "ring", "ilfd", "cml2cmos"]
    if (Path(__file__).resolve().parent.parent / "build/netlist/tap.spice").exists():
        cells.append("tap")
    s = Sim(d, corner=a.corner, rate=a.rate, temp=a.temp, cells=cells)
    b = band_search(s, a.rate)
    lk = lock_vctrl(s, b, a.rate)
    print(f"band = {b}")
    for k, v in lk.items():
        print(f"lock_{k} = {v:.6g}")
    print(f"runs = {s.runs}")
