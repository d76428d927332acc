"""Block measurements on transistors for the loop and divider benches: the ring and its calibration."""
import math

from spice import SimError

T_STOP_NS = 40.0      # the ring settles with the regulator within ~20 ns of the kick
T_MEAS_NS = 22.0      # cycles are counted after this
STEP_PS = 20          # 50 steps a cycle at 1 GHz


class RingError(SimError):
    """The ring did not oscillate (no edges to count): a failed measurement, never a zero."""


def diode(name, node, w, l=1):
    """A diode-connected kit NMOS on node, as a block takes a bias current that a deck does not
    hold it for, with the junction areas the kit's symbols give at nf = 1."""
    return (f"{name} {node} {node} vss vss sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g} "
            f"nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} sa=0 sb=0 sd=0 mult=1 m=1")


def _has(sim, cell):
    with open(sim.netlist) as f:
        return f".subckt {cell} " in f.read().lower()


# Each function runs short ngspice transients through benches/spice.py's Sim (the corner's header and
# the exported leaf netlists) with bias, reg, ring and the ring's loads wired as
# netlist/foyl_analog.spice wires them. A run that fails raises spice.SimError; a ring that does
# not oscillate raises RingError, so no caller ever reads a silent zero.
#     f_ring  = 1 / T(op), counted over whole cycles after the regulator has settled
#     P_ring  = I(vreg -> ring) * vdd          (the pass device's loss counts)
#     band    = 4*b2 + 2*b1 + b0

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
              diode("XDcp", "ib_cp", 2),
              "Xreg vctrl vreg pd ib_reg vdd vss reg",
              "Vsr vreg vreg_r 0",
              "Xring vreg_r b0 b1 b2 op on vss ring",
              "Cw_vmid vmid vss 10f", "Cw_ibcp ib_cp vss 10f", "Cw_ibrg ib_reg vss 10f",
              "Cw_ibil ib_ilfd vss 10f", "Cw_ibcv ib_conv vss 20f", "Cw_vctl vctrl vss 10f",
              "Cw_op op vss 12f", "Cw_on on vss 12f"]
    if loads:
        lines += [f"Vt{k} t{k} 0 {vdd * tbits[k]}" for k in range(4)]
        lines += ["Xilfd op on t0 t1 t2 t3 ib_ilfd ip in qp qn vreg vss ilfd",
                  "Xci ip in iclk ib_conv pd vdd vss cml2cmos",
                  "Xcq qp qn qclk ib_conv pd vdd vss cml2cmos",
                  "Cqdum qclk vss 3f", "Cpsd iclk vss 3f",
                  "Cw_ip ip vss 8f", "Cw_in in vss 8f", "Cw_qp qp vss 8f", "Cw_qn qn vss 8f",
                  "Cw_iclk iclk vss 22f", "Cw_qclk qclk vss 22f"]
        if _has(sim, "tap"):
            lines += ["Xtap op ip in qp qn pd vreg vdd vss tap_o q0 q1 tap", "Cw_tap tap_o vss 21f"]
        else:  # the tap's input gates until its netlist exists
            lines += ["Ctap_op op vss 3f", "Ctap_ip ip vss 1f", "Ctap_in in vss 1f",
                      "Ctap_qp qp vss 1f", "Ctap_qn qn vss 1f"]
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
              # the same rise at the last stage's input p2, where benches/ilfd.py cuts the ring
              f"meas tran tc1 when v(xring.p2)=$&lo rise=1 td={T_MEAS_NS}n",
              "let tc1d = tc1 + 1p",
              "meas tran tc2 when v(xring.p2)=$&hi rise=1 td=$&tc1d",
              "let edge_cut_ps = (tc2 - tc1) * 1e12",
              f"let p_mw = ir * {vdd} * 1e3",
              "echo f_mhz = $&f_mhz", "echo vreg = $&vr", "echo edge_ps = $&edge_ps",
              "echo edge_cut_ps = $&edge_cut_ps",
              "echo p_mw = $&p_mw", "echo vmid = $&vmid_v", ".endc"]
    return "\n".join(lines)


def _run(sim, band, vctrl, loads=True, trim=8):
    tag = "ring_b{}_{}".format(band, "vmid" if vctrl is None else "{:.4f}".format(vctrl))
    if trim != 8:
        tag += f"_t{trim}"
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


def ring_freq(sim, band, vctrl, loads=True, trim=8):
    """Ring frequency on transistors at one band and vctrl (None: vctrl tied to the bias's vmid).

    Bias, reg, ring and, with loads=True, the divider at trim code trim (8, the middle, before
    the trim is picked) with both converters and the
    tap (its input gates as capacitors until the tap's netlist exists), wired and wire-loaded as in
    netlist/foyl_analog.spice. One 40 ns transient from the operating point, the ring kicked by
    .ic; cycles of op - on are counted after 22 ns.
    Returns dict(f_mhz, vreg, edge_ps (10-90 % rise of op), edge_cut_ps (the same of p2, the last
    stage's input), p_mw (ring current times vdd)).
    """
    fig = _run(sim, band, vctrl, loads, trim)
    return {"f_mhz": fig["f_mhz"], "vreg": fig["vreg"], "edge_ps": fig["edge_ps"],
            "edge_cut_ps": fig.get("edge_cut_ps", float("nan")),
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
    to within tol (0.2 %). Returns dict(vctrl, vreg, edge_ps, edge_cut_ps, f_mhz); raises SimError if the
    runs do not reach tol.
    """
    target = 2.0 * rate
    x0 = 1.0
    r0 = ring_freq(sim, band, x0)
    pts = [(x0, r0)]
    if abs(r0["f_mhz"] / target - 1) <= tol:
        return {"vctrl": x0, "vreg": r0["vreg"], "edge_ps": r0["edge_ps"], "f_mhz": r0["f_mhz"],
                "edge_cut_ps": r0["edge_cut_ps"]}
    # first step from a typical gain of the ring: d ln f / d vctrl ~ 2.5 /V
    x1 = min(1.3, max(0.7, x0 + math.log(target / r0["f_mhz"]) / 2.5))
    for _ in range(runs - 1):
        r1 = ring_freq(sim, band, x1)
        pts.append((x1, r1))
        if abs(r1["f_mhz"] / target - 1) <= tol:
            return {"vctrl": x1, "vreg": r1["vreg"], "edge_ps": r1["edge_ps"], "f_mhz": r1["f_mhz"],
                    "edge_cut_ps": r1["edge_cut_ps"]}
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


# ---- block figures for the loop model (model/loop.py, model/noise.py) ----

import numpy as np  # noqa: E402

K_B = 1.380649e-23
NOISE_SPAN = "dec 10 1e3 1e9"      # .noise from 1 kHz to 1 GHz: the 10 kHz-20 MHz band and the ring's
BIAS_LOADS = [diode("XDrg", "ib_reg", 2), diode("XDil", "ib_ilfd", 2), diode("XDcv", "ib_conv", 8)]


def _wrdata(path, ncol):
    """A wrdata table (wr_singlescale, wr_vecnames) as an array; raises if missing or short."""
    try:
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise SimError(f"{path}: no table ({e})") from e
    if d.shape[1] < ncol or d.shape[0] < 4 or not np.all(np.isfinite(d)):
        raise SimError(f"{path}: {d.shape[1]} columns, {d.shape[0]} rows, or a non-finite value")
    return d


def _noise_lines(out, src, fname):
    """A .noise of v(out) with src as input, its spectrum written to fname (A or V per rt Hz)."""
    return [f"noise v({out}) {src} {NOISE_SPAN}",
            "setplot previous",
            f"wrdata {fname} onoise_spectrum",
            "setplot const"]


def pump(sim, icode, vctrl):
    """The pump from the real bias at vctrl: up held on and dn held on, each pump on its own
    bias, the current into vctrl by an ammeter, and each one's output current noise.

    Returns dict(icp (A, mean of up and dn), mismatch_pct, f, s_up, s_dn (A^2/Hz)).
    """
    vdd = sim.cond["vdd"]
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vpd pd 0 0", f"Von on 0 {vdd}", "Voff off 0 0",
             f"Va0 a0 0 {vdd * (icode & 1)}", f"Va1 a1 0 {vdd * (icode >> 1 & 1)}",
             f"Vc vc 0 dc {vctrl:.5f} ac 1"]
    for tag, pins in (("u", "on off off on"), ("d", "off on on off")):
        lines += [f"Xb{tag} pd vmid{tag} ib{tag} ib_reg ib_ilfd ib_conv vdd vss bias",
                  f"Xcp{tag} {pins} on off vmid{tag} ib{tag} a0 a1 v{tag} vdd vss cp",
                  f"Vm{tag} vc v{tag} 0", f"H{tag} n{tag} 0 Vm{tag} 1", f"Cwv{tag} vmid{tag} vss 10f"]
    lines += [l.replace("XD", "XDu") for l in BIAS_LOADS]
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "op", "let iup = -i(Vmu)", "let idn = i(Vmd)",
              "echo iup = $&iup", "echo idn = $&idn"]
    lines += _noise_lines("nu", "Vc", f"{sim.dir}/pump_nu.dat")
    lines += _noise_lines("nd", "Vc", f"{sim.dir}/pump_nd.dat")
    lines += [".endc"]
    fig = sim.run(f"pump_c{icode}", "\n".join(lines), levels=())
    if not all(k in fig for k in ("iup", "idn")):
        raise SimError("pump: no current printed")
    iu, idn = fig["iup"], fig["idn"]
    if not (iu > 0 and idn > 0):
        raise SimError(f"pump: up {iu:.3g} A, dn {idn:.3g} A: a pump is off")
    nu = _wrdata(sim.dir / "pump_nu.dat", 2)
    nd = _wrdata(sim.dir / "pump_nd.dat", 2)
    return {"icp": 0.5 * (iu + idn), "mismatch_pct": 200 * abs(iu - idn) / (iu + idn),
            "f": nu[:, 0], "s_up": nu[:, 1] ** 2, "s_dn": nd[:, 1] ** 2}


def filter_rc(sim):
    """R, C1, C2 of the filter from its impedance at vctrl (ac, 1 A in), and its open-circuit
    noise at vctrl (the resistor's, as the pump sees the filter with no pulse on).

    Y(s) = s C2 + s C1 / (1 + s R C1): C1 + C2 from the lowest point, C2 and 1/R from the
    highest, then a least-squares polish over all points. Returns dict(r, c1, c2, f, s_v).
    """
    from scipy.optimize import least_squares
    lines = ["Xlpf vctrl 0 lpf", "Iin 0 vctrl dc 0 ac 1", "Rdc vctrl 0 1e13",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac dec 10 1e3 1e10", f"wrdata {sim.dir}/lpf_z.dat v(vctrl)"]
    lines += _noise_lines("vctrl", "Iin", f"{sim.dir}/lpf_noise.dat")
    lines += ["echo done = 1", ".endc"]
    sim.run("lpf", "\n".join(lines), levels=())
    d = _wrdata(sim.dir / "lpf_z.dat", 3)
    f, z = d[:, 0], d[:, 1] + 1j * d[:, 2]
    y = 1 / z
    w = 2 * np.pi * f
    c_all = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    r = 1 / y[-1].real
    x0 = np.log([r, c_all - c2, c2])

    def res(x):
        rr, cc1, cc2 = np.exp(x)
        ym = 1j * w * cc2 + 1j * w * cc1 / (1 + 1j * w * rr * cc1)
        e = (ym - y) / np.abs(y)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(res, x0)
    r, c1, c2 = np.exp(sol.x)
    if not (sol.success and np.max(np.abs(res(sol.x))) < 0.05):
        raise SimError(f"lpf: R-C1-C2 does not fit the impedance within 5 % "
                       f"(worst {np.max(np.abs(res(sol.x))):.2%})")
    n = _wrdata(sim.dir / "lpf_noise.dat", 2)
    return {"r": float(r), "c1": float(c1), "c2": float(c2), "f": n[:, 0], "s_v": n[:, 1] ** 2}


def regulator(sim, vctrl, loads):
    """The regulator's closed-loop response vreg/vctrl (ac) and its output noise at vreg
    (vctrl held by a source) with each DC load current on vreg, from the real bias.

    Returns a list of dict(i_load, f, h (complex), fn, s_v (V^2/Hz)).
    """
    vdd = sim.cond["vdd"]
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vpd pd 0 0",
             f"Vctl vctrl 0 dc {vctrl:.5f} ac 1", "Iload vreg 0 dc 0.3m",
             "Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias",
             diode("XDcp", "ib_cp", 2),
             "Xreg vctrl vreg pd ib_reg vdd vss reg",
             diode("XDil", "ib_ilfd", 2), diode("XDcv", "ib_conv", 8),
             "Cw_vmid vmid vss 10f",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, il in enumerate(loads):
        lines += [f"alter Iload dc = {il:.6g}", "op", "let vr = v(vreg)", f"echo vreg_{k} = $&vr",
                  "ac dec 20 1e4 1e9", f"wrdata {sim.dir}/reg_h{k}.dat v(vreg)", "setplot const"]
        lines += _noise_lines("vreg", "Vctl", f"{sim.dir}/reg_n{k}.dat")
    lines += [".endc"]
    fig = sim.run("reg", "\n".join(lines), levels=())
    out = []
    for k, il in enumerate(loads):
        if f"vreg_{k}" not in fig:
            raise SimError(f"reg: no operating point at {il * 1e3:.2f} mA")
        d = _wrdata(sim.dir / f"reg_h{k}.dat", 3)
        n = _wrdata(sim.dir / f"reg_n{k}.dat", 2)
        out.append({"i_load": il, "vreg": fig[f"vreg_{k}"], "f": d[:, 0],
                    "h": d[:, 1] + 1j * d[:, 2], "fn": n[:, 0], "s_v": n[:, 1] ** 2})
    return out


def reg_loop_gain(f, h):
    """The regulator's loop gain from its closed-loop response: a unity-feedback follower
    has H = A / (1 + A), so A = H / (1 - H). Returns (crossover Hz, margin deg) of A."""
    import loop
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if len(f) < 4 or not (np.all(np.isfinite(h)) and np.all(np.diff(f) > 0)):
        raise ValueError("regulator response: too short, unordered or non-finite")
    a = h / (1 - h)
    fc, ph = loop.crossover(f, a)
    return fc, 180.0 + ph


def ring_gain(sim, band, vctrl, dv=0.015, trim=8):
    """The ring's gain at the lock point: two ring runs at vctrl -+ dv with its loads, the
    divider at trim code trim (its load on the ring moves with the code, R42).

    Kvco = d f_ring / d vreg (Hz/V), Kreg0 = d vreg / d vctrl, and the ring's supply
    current at lock (A). Returns dict(kvco, kreg0, f_mhz, vreg, i_ring)."""
    lo = ring_freq(sim, band, vctrl - dv, trim=trim)
    hi = ring_freq(sim, band, vctrl + dv, trim=trim)
    dvr = hi["vreg"] - lo["vreg"]
    if not dvr > 0:
        raise SimError(f"ring_gain: vreg does not rise with vctrl ({lo['vreg']:.4f} -> {hi['vreg']:.4f} V)")
    vdd = sim.cond["vdd"]
    return {"kvco": (hi["f_mhz"] - lo["f_mhz"]) * 1e6 / dvr, "kreg0": dvr / (2 * dv),
            "f_mhz": 0.5 * (lo["f_mhz"] + hi["f_mhz"]), "vreg": 0.5 * (lo["vreg"] + hi["vreg"]),
            "i_ring": 0.5 * (lo["p_mw"] + hi["p_mw"]) * 1e-3 / vdd}


RING_NODES = ("op", "on", "xring.p1", "xring.p2", "xring.n1", "xring.n2")   # circuit()'s Xring


# The kicks start 4 cycles after ISF_T0. At 60 ns (as it was) the unkicked ring read as much
# phase out of its zeros as at 35 ns: the ISF's own run at ss 400, tests/test_isf_settle.py.
ISF_T0 = 30e-9


def ring_isf(sim, band, vctrl, f_mhz, n_kicks=24, q_fc=0.5, spacing=6, _retry=True):
    """The ring's impulse sensitivity at op: n_kicks small charge kicks in one transient.

    The ring with its loads runs at the lock point; a 5 ps current pulse of q_fc into op
    every spacing + 1/n_kicks cycles sweeps the cycle. The kick's phase x is its time after
    the last rising zero of op - on, over the period; its phase shift is how far the zeros
    2-5 cycles after it lead the line fitted through the 4 zeros before it (rad of the ring,
    positive = advanced). The kicks are placed from f_mhz; if the ring runs a little off it at
    this time step and the kicks leave a gap of more than 2.5/n_kicks of the cycle, the run is
    made once more with the period it measured. Returns dict(x, dphi_per_fc (rad/fC), t_ring,
    wave (time and every ring node over the cycles before the first kick)).
    """
    vdd = sim.cond["vdd"]
    t_ring = 1e-6 / f_mhz
    t0 = ISF_T0
    step = t_ring / 200                          # 200 steps a ring cycle (kit notes, for jitter;
    step = float(f"{step:.3g}")                  # the kick's edge is read by interpolation)
    kicks = [t0 + 4 * t_ring + k * (spacing + 1 / n_kicks) * t_ring for k in range(n_kicks)]
    t_stop = kicks[-1] + 7 * t_ring
    amp = q_fc * 1e-15 / 5e-12
    pwl = ["0 0"]
    for tk in kicks:
        pwl += [f"{tk - 1e-12:.6e} 0", f"{tk:.6e} {amp:.4g}", f"{tk + 5e-12:.6e} {amp:.4g}",
                f"{tk + 6e-12:.6e} 0"]
    lines = circuit(sim, band, vctrl, True)
    lines += ["Ikick 0 op PWL(" + " ".join(pwl) + ")",
              f".ic v(op)=0 v(on)={vdd}", ".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {t_stop:.6e} {t0 - 5e-9:.4g} {step:.4g}",
              f"wrdata {sim.dir}/isf.dat " + " ".join(f"v({n})" for n in RING_NODES),
              "echo done = 1", ".endc"]
    sim.run(f"isf_b{band}", "\n".join(lines))
    d = _wrdata(sim.dir / "isf.dat", 1 + len(RING_NODES))
    t = d[:, 0]
    nodes = {n: d[:, 1 + k] for k, n in enumerate(RING_NODES)}
    x, dphi, t_cyc = isf_from_wave(t, nodes["op"] - nodes["on"], kicks, t_ring)
    gap = np.max(np.diff(np.concatenate([x, [x[0] + 1]])))
    if gap > 2.5 / n_kicks:
        if not _retry:
            raise SimError(f"isf: the kicks leave {gap:.2f} of the cycle untouched")
        return ring_isf(sim, band, vctrl, 1e-6 / t_cyc, n_kicks, q_fc, spacing, _retry=False)
    m = (t > kicks[0] - 2 * t_ring) & (t < kicks[0])
    return {"x": x, "dphi_per_fc": dphi / q_fc, "t_ring": t_cyc,
            "wave": {"time": t[m], **{n: v[m] for n, v in nodes.items()}}}


def isf_from_wave(t, v, kicks, t_ring):
    """Phase shift of each kick from a differential wave v(t) (rad, positive = advanced) and
    the kick's phase in the cycle (0 at a rising zero of v). The zeros 2-5 cycles after a kick
    are compared with the line through the 4 zeros before it. Returns (x, dphi, period) sorted
    by x; raises if a kick lacks zeros on either side."""
    import waves
    z = waves.crossings(t, v, 0.0, True)      # rising zeros only: the duty of v plays no part
    return isf_from_zeros(z, kicks, t_ring)


def isf_from_zeros(z, kicks, t_ring):
    """isf_from_wave on the rising zeros z of the wave (s)."""
    z = np.asarray(z, float)
    xs, dphi, periods = [], [], []
    for tk in kicks:
        pre = z[z < tk - 1e-12][-4:]
        post = z[(z > tk + 2 * t_ring) & (z < tk + 5.5 * t_ring)]
        if len(pre) < 4 or len(post) < 3:
            raise SimError(f"isf: too few zeros around the kick at {tk * 1e9:.2f} ns")
        k = np.arange(len(pre))
        per, icpt = np.polyfit(k, pre, 1)
        n_post = np.round((post - pre[-1]) / per) + k[-1]
        lead = np.mean(icpt + per * n_post - post)      # s the zeros came early
        xs.append(((tk - pre[-1]) / per) % 1.0)
        dphi.append(2 * np.pi * lead / per)
        periods.append(per)
    order = np.argsort(xs)
    return np.array(xs)[order], np.array(dphi)[order], float(np.mean(periods))


def ring_noise(sim, band, vctrl, wave, n_points=12):
    """Noise current into op and into on at the cycle's bias points: every node of both rings
    (op, on and the inner p1 p2 n1 n2) held by a source at its value at n_points phases of one
    rising cycle of op - on (ring_isf's unkicked wave), so each device sits where the cycle
    puts it; the currents into op and on are read by noiseless CCVS.

    Returns dict(x (phases), f, s_op, s_on (A^2/Hz, shape points x freqs)).
    """
    import waves
    t = wave["time"]
    zr = waves.crossings(t, wave["op"] - wave["on"], 0.0, True)
    if len(zr) < 2:
        raise SimError("ring_noise: the unkicked wave holds no whole cycle")
    ta, tb = zr[-2], zr[-1]
    xs = np.arange(n_points) / n_points
    at = {n: np.interp(ta + xs * (tb - ta), t, wave[n]) for n in RING_NODES}
    lines = list(circuit(sim, band, vctrl, False))
    lines += ["Vfop opf 0 dc 0.5 ac 1", "Vsop opf op 0", "Hop nop 0 Vsop 1",
              "Vfon onf 0 dc 0.5", "Vson onf on 0", "Hon non 0 Vson 1"]
    inner = [n for n in RING_NODES if n not in ("op", "on")]
    lines += [f"Vf{k} {n} 0 dc 0.5" for k, n in enumerate(inner)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k in range(n_points):
        lines += [f"alter Vfop dc = {at['op'][k]:.5f}", f"alter Vfon dc = {at['on'][k]:.5f}"]
        lines += [f"alter Vf{j} dc = {at[n][k]:.5f}" for j, n in enumerate(inner)]
        lines += _noise_lines("nop", "Vfop", f"{sim.dir}/rn_op{k}.dat")
        lines += _noise_lines("non", "Vfop", f"{sim.dir}/rn_on{k}.dat")
    lines += ["echo done = 1", ".endc"]
    sim.run(f"ringnoise_b{band}", "\n".join(lines))
    s_op, s_on = [], []
    for k in range(n_points):
        a = _wrdata(sim.dir / f"rn_op{k}.dat", 2)
        b = _wrdata(sim.dir / f"rn_on{k}.dat", 2)
        s_op.append(a[:, 1] ** 2)
        s_on.append(b[:, 1] ** 2)
        f = a[:, 0]
    return {"x": xs, "f": f, "s_op": np.array(s_op), "s_on": np.array(s_on), "at": at}


def pfd_reset(sim):
    """The detector's reset pulse (s): up's width with ref and fb rising together, the pump's
    on-time each cycle in lock (both currents flow for it). ref and fb through their drivers in
    the part (benches/drivers.spice), en from the logic's output, the pump's switches and the
    logic's inputs as the loads."""
    vdd = sim.cond["vdd"]
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Venb enb 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)",
             f"Vr rs 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n)",
             f"Vf fs 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n)",
             "Xdr rs ref vdd vss refdrv", "Xdf fs fb vdd vss fbdrv", "Xde enb en vdd vss invh",
             "Cw_en en vss 20f",
             "Xpfd ref fb en up upb dn dnb late miss vdd vss pfd",
             "Xsw up upb dn dnb vdd vss cpsw", "Xlt late vdd vss ffd", "Xms miss vdd vss ffd",
             ".options method=trap", ".control", "set num_threads=1",
             "tran 10p 60n 0 10p",
             f"meas tran tu1 when v(up)={vdd / 2} rise=1 td=49n",
             f"meas tran tu2 when v(up)={vdd / 2} fall=1 td=49n",
             "let w_ps = (tu2 - tu1) * 1e12", "echo reset_ps = $&w_ps", ".endc"]
    fig = sim.run("pfd_reset", "\n".join(lines), levels=("benches/drivers.spice",))
    if "reset_ps" not in fig or not fig["reset_ps"] > 0:
        raise SimError("pfd_reset: no reset pulse on up")
    return fig["reset_ps"] * 1e-12


# fb against ref in the pulse-limit deck: together (the reset pulse), far late and far early
# (up or dn ends at the limit at every corner: 2.5 ns against 0.75-1.29 ns), and the loop
# bench's 1 ns step (fb early)
PFD_CASES = {"rst": 0.0, "late": 2.5e-9, "early": -2.5e-9, "step": -1e-9}


def pulse_limit(w):
    """The detector's pulse limit from its output widths (s) in the PFD_CASES, as the pump's
    net charge sees it: the leading output is high min(|e| + reset, tau), the other for the
    reset pulse, so up - dn = clip(e, -lim_dn, lim_up) with lim = tau - reset.

    w: {case: (up width, dn width)}. Raises when a far case was not cut (no limit acted) or a
    width is missing, so a deck that measured nothing never gives a limit.
    """
    for c in PFD_CASES:
        if c not in w or not all(np.isfinite(v) and v > 0 for v in w[c]):
            raise SimError(f"pulse_limit: no widths for case '{c}'")
    tau_up, tau_dn = w["late"][0], w["early"][1]
    for name, tau, e, rst in (("up", tau_up, PFD_CASES["late"], w["late"][1]),
                              ("dn", tau_dn, -PFD_CASES["early"], w["early"][0])):
        if tau > e + rst - 100e-12:
            raise SimError(f"pulse_limit: {name} ran {tau * 1e12:.0f} ps for an error of "
                           f"{e * 1e12:.0f} ps: the limit did not act")
    lim_up = w["late"][0] - w["late"][1]
    lim_dn = w["early"][1] - w["early"][0]
    if not (lim_up > 0 and lim_dn > 0):
        raise SimError(f"pulse_limit: net limits {lim_up:.3g} / {lim_dn:.3g} s")
    return {"tau_up": tau_up, "tau_dn": tau_dn, "reset_up": w["rst"][0], "reset_dn": w["rst"][1],
            "lim_up": lim_up, "lim_dn": lim_dn, "pe_step": w["step"][0] - w["step"][1]}


def pfd_limit(sim, icode, vctrl):
    """The detector's pulse limit on transistors at this corner (R21): pfd, cp at its code and
    lpf from vctrl, each pump on its own bias as in the part, once per PFD_CASES (fb offset from
    ref), each detector with its own ref and fb drivers in the part and the logic's levels through its output
    cells (benches/drivers.spice); up and dn widths at vdd/2 in the second cycle. Returns
    pulse_limit()."""
    vdd = sim.cond["vdd"]
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Venb enb 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)",
             f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
             f"Vr rs 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n)",
             "Xde enb en vdd vss invh", "Xdp hi pd vdd vss invh", "Xdpr hi pr vdd vss invh",
             f"Xd0 {'lo' if icode & 1 else 'hi'} a0 vdd vss invh",
             f"Xd1 {'lo' if icode >> 1 & 1 else 'hi'} a1 vdd vss invh"]
    lines += [f"Cw_{n} {n} vss 20f" for n in ("en", "pd", "pr", "a0", "a1")]
    ic = []
    for k, (c, e) in enumerate(PFD_CASES.items()):
        lines += [f"Vf{k} fs{k} 0 PULSE(0 {vdd} {25e-9 + e:.5g} 50p 50p 12.45n 25n)",
                  f"Xdr{k} rs ref{k} vdd vss refdrv", f"Xdf{k} fs{k} fb{k} vdd vss fbdrv",
                  f"Xpfd{k} ref{k} fb{k} en up{k} upb{k} dn{k} dnb{k} late{k} miss{k} vdd vss pfd",
                  f"Xlt{k} late{k} vdd vss ffd", f"Xms{k} miss{k} vdd vss ffd",
                  f"Xb{k} pd vmid{k} ib{k} ibr{k} ibi{k} ibc{k} vdd vss bias",
                  f"Xcp{k} up{k} upb{k} dn{k} dnb{k} en pr vmid{k} ib{k} a0 a1 vc{k} vdd vss cp",
                  f"Xlpf{k} vc{k} vss lpf", f"Cwm{k} vmid{k} vss 10f", f"Cwi{k} ib{k} vss 10f"]
        lines += [diode(f"XDrg{k}", f"ibr{k}", 2), diode(f"XDil{k}", f"ibi{k}", 2),
                  diode(f"XDcv{k}", f"ibc{k}", 8)]
        lines += [f"Cw{n}{k} {n}{k} vss 5f" for n in ("up", "upb", "dn", "dnb")]
        ic.append(f"v(vc{k})={vctrl:.5f}")
    lines += [".ic " + " ".join(ic), ".options method=trap", ".control", "set num_threads=1",
              "tran 10p 60n 0 10p"]   # the second cycle's pulses end by 52 ns
    h = vdd / 2
    for k in range(len(PFD_CASES)):
        for n in ("up", "dn"):
            lines += [f"meas tran w{n}{k} trig v({n}{k}) val={h} td=45n rise=1 "
                      f"targ v({n}{k}) val={h} td=45n fall=1",
                      f"let ps_{n}{k} = w{n}{k} * 1e12", f"echo w{n}{k}_ps = $&ps_{n}{k}"]
    lines += [".endc"]
    fig = sim.run("pfd_limit", "\n".join(lines), levels=("benches/drivers.spice",))
    w = {}
    for k, c in enumerate(PFD_CASES):
        try:
            w[c] = (fig[f"wup{k}_ps"] * 1e-12, fig[f"wdn{k}_ps"] * 1e-12)
        except KeyError:
            raise SimError(f"pfd_limit: case '{c}' printed no width") from None
    return pulse_limit(w)


def loop_params(sim, rate, band, vctrl, icode=None, reg_loads=None, trim=8):
    """What model/loop.py needs at one lock point, on transistors (about 3 ring-sized runs):
    the ring's gain and current (two ring runs), the pump from the real bias at its cp_i code
    (foyl_pkg's table unless icode is given), the filter, and the regulator's response at the
    ring's lock current (and at reg_loads, when given, for its margin); the ring's runs with
    the divider at trim code trim (the picked code, where it is known).

    Returns (params for loop.py, dict of the block figures).
    """
    import startup
    s = round(rate * 1e6 / 40e6) - 8
    if icode is None:
        icode = startup.cp_table(startup.read_pkg())[(s, band)]
    rg = ring_gain(sim, band, vctrl, trim=trim)
    cp = pump(sim, icode, vctrl)
    rc = filter_rc(sim)
    loads = [rg["i_ring"]] + list(reg_loads or [])
    regs = regulator(sim, vctrl, loads)
    h = regs[0]["h"]
    kreg_h = h / abs(h[0]) * rg["kreg0"]     # the shape from ac, the DC gain from the ring runs
    p = {"icp": cp["icp"], "r": rc["r"], "c1": rc["c1"], "c2": rc["c2"], "kvco": rg["kvco"],
         "kreg_f": regs[0]["f"], "kreg_h": kreg_h, "n": 2 * (8 + s)}
    blocks = {"icode": icode, "pump": cp, "lpf": rc, "ring": rg, "reg": regs}
    return p, blocks


# The tuning curves: a transient a band, vctrl stepped down the control window in plateaus
# (from the top, where the ring starts at once; at ss band 0 at 0.8 V starts only after about
# 30 ns from .ic and runs near 106 MHz). The first plateau waits ring_freq's 22 ns; each later one
# TUNE_HOLD_NS after its 1 ns step (the regulator slews, then creeps: docs/design/model.md,
# Cost), then counts its cycles. Band 0 counts TUNE_COUNT_NS, three of its cycles at ss (318,
# 212, 106 MHz); each band above counts 3.2 cycles of the band below (a slower ring), so at
# least three of its own. The step is TUNE_STEP0_PS for band 0, and above 50 a cycle of the
# band's fastest point as guessed from the two below (tuning_next); a band whose fastest cycle
# got fewer than 50 is run again at 50 a cycle of it. tests/test_tuning.py holds the windows on
# a saved run.
TUNE_VCTRL = (1.2, 1.0, 0.8)
TUNE_FIRST_NS = 22.0
TUNE_HOLD_NS = 30.0
TUNE_COUNT_NS = (10.0, 15.0, 30.0)
TUNE_CYCLES = 3.2
TUNE_STEP0_PS = 40        # band 0 under 500 MHz at ss (318 MHz at 1.2 V)
TUNE_STEP_MAX_PS = 40
TUNE_SETTLED = 5e-3       # the count window's halves agree within 0.5 %, or the run is refused


def tuning_schedule(vctrls, first=None, hold=None, count=None):
    """(PWL points of vctrl, count windows (t_from, t_to) in s, stop time) of the staircase."""
    first = TUNE_FIRST_NS if first is None else first
    hold = TUNE_HOLD_NS if hold is None else hold
    count = TUNE_COUNT_NS if count is None else count
    if len(count) != len(vctrls):
        raise ValueError("tuning: one count window a plateau")
    pts, wins = [(0.0, vctrls[0])], []
    t = first * 1e-9
    for k, v in enumerate(vctrls):
        if k:
            pts += [(t, vctrls[k - 1]), (t + 1e-9, v)]
            t += hold * 1e-9
        wins.append((t, t + count[k] * 1e-9))
        t += count[k] * 1e-9
    return pts, wins, t + 0.2e-9


def tuning_step_ps(f_mhz):
    """The largest step (whole ps, at most TUNE_STEP_MAX_PS) that gives 50 a cycle at f_mhz."""
    return int(min(TUNE_STEP_MAX_PS, math.floor(1e6 / (50 * f_mhz))))


def tuning_next(f_prev, f_prev2=None):
    """Count windows (ns) and step (ps) of the band above one that read f_prev (MHz a point):
    its fastest point guessed at f_prev's times the ratio of the two bands below (1.5 with one;
    the ratio falls band by band), the step 50 a cycle of that."""
    f_prev = np.asarray(f_prev, float)
    r = 1.5 if f_prev2 is None else max(1.0, np.max(f_prev) / np.max(f_prev2))
    return (tuple(float(f"{TUNE_CYCLES * 1e3 / f:.3f}") for f in f_prev),
            tuning_step_ps(r * np.max(f_prev)))


def plateau_freqs(t, v, windows, settled=TUNE_SETTLED):
    """Frequency (MHz) of v's rising zeros over whole cycles in each window (plateau_freqs_z)."""
    import waves
    return plateau_freqs_z(waves.crossings(np.asarray(t, float), np.asarray(v, float), 0.0, True),
                           windows, settled)


def plateau_freqs_z(z, windows, settled=TUNE_SETTLED):
    """Frequency (MHz) over the whole cycles between the rising zeros z in each window. A window
    with under three zeros, or whose first and second halves' cycles differ by more than
    `settled` (the ring not yet at its plateau), raises."""
    z = np.asarray(z, float)
    if not np.all(np.isfinite(z)) or np.any(np.diff(z) <= 0):
        raise RingError("tuning: the zeros are not finite and rising")
    out = []
    for a, b in windows:
        w = z[(z >= a) & (z <= b)]
        if len(w) < 3:
            raise RingError(f"tuning: {len(w)} rising zeros in {a * 1e9:.1f}-{b * 1e9:.1f} ns")
        n = len(w) - 1
        h = n // 2
        f1 = h / (w[h] - w[0])
        f2 = (n - h) / (w[-1] - w[h])
        if abs(f2 / f1 - 1) > settled:
            raise RingError(f"tuning: the ring moved {abs(f2 / f1 - 1):.2%} within "
                            f"{a * 1e9:.1f}-{b * 1e9:.1f} ns: not settled")
        out.append(n / (w[-1] - w[0]) / 1e6)
    return np.array(out)


def tuning_curves(sim, vctrls=TUNE_VCTRL, bands=range(8), count=None, step=None):
    """Ring frequency of every band at each vctrl, on transistors with the ring's loads
    (circuit()): one ngspice run a band, from band 0 up, each band's windows and step from the
    band below (tuning_next). count and step fix them for every band. Returns dict(vctrl,
    f_mhz (bands x points), vreg (mean over each count window), bands, step_ps, count_ns)."""
    bands = sorted(bands)
    cnt, st = tuple(count or TUNE_COUNT_NS), step or TUNE_STEP0_PS
    f, vr, steps, counts = [], [], [], []
    for b in bands:
        fb, vb = _tuning_run(sim, vctrls, b, cnt, st, f"tuning_b{b}")
        if np.max(fb) * 50 * st * 1e-6 > 1:           # under 50 steps a cycle: once more, finer
            st = tuning_step_ps(np.max(fb))
            fb, vb = _tuning_run(sim, vctrls, b, cnt, st, f"tuning_b{b}_fine")
            if np.max(fb) * 50 * st * 1e-6 > 1:
                raise RingError(f"tuning: band {b} under 50 steps a cycle at {st} ps")
        f.append(fb)
        vr.append(vb)
        steps.append(st)
        counts.append(cnt)
        if count is None and step is None:
            cnt, st = tuning_next(fb, f[-2] if len(f) > 1 else None)
    return {"vctrl": np.array(vctrls, float), "f_mhz": np.array(f), "vreg": np.array(vr),
            "bands": np.array(bands), "step_ps": np.array(steps), "count_ns": np.array(counts)}


def _tuning_run(sim, vctrls, band, count, step_ps, tag):
    """The staircase of one band in one ngspice run: (f_mhz, vreg) a point."""
    vdd = sim.cond["vdd"]
    pts, wins, t_stop = tuning_schedule(list(vctrls), count=count)
    lines = circuit(sim, band, vctrls[0], True)
    pwl = "PWL(" + " ".join(f"{a:.4e} {b:.4f}" for a, b in pts) + ")"
    k = [i for i, l in enumerate(lines) if l.startswith("Vctl ")]
    if len(k) != 1:
        raise SimError("tuning: circuit() has no single Vctl line")
    lines[k[0]] = f"Vctl vctrl 0 {pwl}"
    lines += [f".ic v(op)=0 v(on)={vdd}", ".options method=trap", ".save v(op) v(on) v(vreg)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step_ps}p {t_stop:.4e} {wins[0][0] - 1e-9:.4e} {step_ps}p",
              f"wrdata {sim.dir}/{tag}.dat v(op) v(on) v(vreg)", "echo done = 1", ".endc"]
    sim.run(tag, "\n".join(lines))
    d = _wrdata(sim.dir / f"{tag}.dat", 4)
    f = plateau_freqs(d[:, 0], d[:, 1] - d[:, 2], wins)
    vr = [float(np.mean(d[(d[:, 0] >= a) & (d[:, 0] <= c), 3])) for a, c in wins]
    return f, vr


def plot_tuning(tc, path, corner, run="make model"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4.2))
    bands = tc.get("bands", range(len(tc["f_mhz"])))
    for i, b in enumerate(bands):
        ax.plot(tc["vctrl"], tc["f_mhz"][i], "o-", ms=3, label=f"band {int(b)}")
    for r in (320, 360, 400):
        ax.axhline(2 * r, ls=":", c="k", lw=0.8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Foyl ring tuning curves on transistors, {corner}\n({run})", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
