"""Foyl spur bench: reference spur and static phase error at lock, loop closed behaviourally."""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import waves  # noqa: E402
import measure  # noqa: E402

FREF = 40e6
CELLS = ["bias", "pfd", "cp", "lpf", "reg", "ring", "ilfd", "cml2cmos", "tap"]
DV_GAIN = 0.02       # second ring point, 20 mV above the lock vctrl: the gain is a 20 mV secant
T_SETTLE = 0.6e-6    # transient length: the phase settles in about 0.2 us; the last N_WIN cycles are judged
T_MAX = "200p"       # largest step; trtol=1 keeps the pump pulses resolved (failures: spur bench)
N_WIN = 10
T_REF0 = 5e-9        # first reference edge (50 % at T_REF0 + 25 ps)
K_EDGE = 160         # fb = tanh(K_EDGE * sin(2 pi theta)): 10-90 % in about 50 ps at 40 MHz
T_FB_PATH = 1.5e-12  # fb's path (psdiv's output pair, its route and the pfd's gate) less ref's (the
                     # clock tree's pair, its route and its gates), source to the pfd's pins, 50 % to
                     # 50 %: the first cycle of the tt 400 run, before the loop has moved pe


class SpurError(ValueError):
    """A spur or phase figure that cannot be computed: the bench prints nothing for it."""


def tone_amplitude(t, v, f, harmonics=5):
    """Amplitude of the tone at f in v(t), over whole periods, beside an offset and a ramp.

    Least squares of v on 1, t and cos/sin of f, 2f, ... harmonics*f over the first whole
    periods of the record, each sample weighted by the time it stands for (trapezoid rule), so
    ngspice's uneven steps count as the continuous waveform does: the pump's 20-50 ps spikes,
    sampled densely, keep their area, and a ramp (the loop still settling) and the ripple's
    harmonics leave the fundamental's amplitude alone.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 * harmonics + 4 or t.shape != v.shape:
        raise SpurError("tone_amplitude: too few samples or unequal lengths")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpurError("tone_amplitude: non-finite samples")
    if not f > 0:
        raise SpurError("tone_amplitude: the tone's frequency must be positive")
    if np.any(np.diff(t) < 0):
        raise SpurError("tone_amplitude: time runs backwards")
    n_per = math.floor((t[-1] - t[0]) * f + 1e-6)
    if n_per < 1:
        raise SpurError("tone_amplitude: the record holds less than one period")
    t_end = t[0] + n_per / f
    keep = t < t_end
    tw = np.append(t[keep], t_end)
    vw = np.append(v[keep], np.interp(t_end, t, v))
    dt = np.diff(tw)
    wgt = np.zeros_like(tw)
    wgt[:-1] += dt / 2
    wgt[1:] += dt / 2
    x = tw - 0.5 * (tw[0] + t_end)
    cols = [np.ones_like(x), x]
    for h in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * h * f * tw), np.sin(2 * np.pi * h * f * tw)]
    sw = np.sqrt(wgt)
    coef, *_ = np.linalg.lstsq(np.column_stack(cols) * sw[:, None], vw * sw, rcond=None)
    return float(math.hypot(coef[2], coef[3]))


def spur_dbc(kvco_hz_per_v, amp_v, fref=FREF):
    """Narrow-band FM: a tone of amplitude A on the control voltage gives sidebands at +-fref of
    beta/2 with beta = Kvco * A / fref, so spur = 20 log10(Kvco * A / (2 fref))."""
    for name, x in (("Kvco", kvco_hz_per_v), ("amplitude", amp_v), ("fref", fref)):
        if x is None or not math.isfinite(x) or x <= 0:
            raise SpurError(f"spur_dbc: {name} = {x} is not a positive number")
    beta = kvco_hz_per_v * amp_v / fref
    if beta > 0.2:   # narrow-band FM holds for beta well under 1; past 0.2 the formula is not the spur
        raise SpurError(f"spur_dbc: beta = {beta:.3g}, not narrow-band FM")
    return 20 * math.log10(beta / 2)


def static_phase(ref_edges, fb_edges, n=N_WIN):
    """Mean of fb edge minus ref edge over the last n reference edges, each fb edge paired with
    the nearest ref edge (positive: fb lags)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < n or fb_edges.size < n:
        raise SpurError(f"static_phase: fewer than {n} edges of ref or fb")
    d = []
    for r in ref_edges[-n:]:
        k = int(np.argmin(np.abs(fb_edges - r)))
        d.append(fb_edges[k] - r)
    d = np.array(d)
    if np.max(np.abs(d)) > 0.25 / FREF:
        raise SpurError("static_phase: fb is more than a quarter cycle from ref: not locked")
    return float(np.mean(d))


def loop_deck(sim, v_lock, v0, f_i0, kvco_i, n_div, icode, tag):
    """pfd, cp and lpf on transistors, with bias; the I clock and psdiv as one phase integrator.

    The I clock runs at f_I = f_i0 + kvco_i (vctrl - v_lock) (the regulator-and-ring gain measured
    in this run, the regulator's own response left out); fb's phase in reference cycles is
    theta = fref t + pe, pe integrating (f_I - N fref) / N, so pe is the loop's phase error.
    """
    th0 = -FREF * (T_REF0 + 25e-12 - T_FB_PATH)    # fb's first edge on ref's at the pfd's inputs
    i0, i1 = icode & 1, icode >> 1 & 1
    t_stop = T_SETTLE
    return f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vhi hi 0 {{vdd}}
Vlo lo 0 0
* the logic's levels through its output cells (benches/drivers.spice): pd, preset low, en high
Xdpd hi pd vdd vss invh
Xden lo en vdd vss invh
Xdpr hi preset vdd vss invh
Xdi0 {'lo' if i0 else 'hi'} i0 vdd vss invh
Xdi1 {'lo' if i1 else 'hi'} i1 vdd vss invh
Cw_pd pd vss 20f
Cw_en en vss 20f
Cw_pre preset vss 20f
Cw_i0 i0 vss 20f
Cw_i1 i1 vss 20f
Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias
* the bias's other outputs into diodes, as the regulator, divider and converters take them
{measure.diode("XDrg", "ib_reg", 2)}
{measure.diode("XDil", "ib_ilfd", 2)}
{measure.diode("XDcv", "ib_conv", 8)}
* ref from the pad through the clock tree's pair and its 42 fF route (benches/drivers.spice)
Vref refs 0 PULSE(0 {{vdd}} {T_REF0:.6g} 50p 50p 12.45n 25n)
Xdref refs ref vdd vss refdrv
Xpfd ref fb en up upb dn dnb late miss vdd vss pfd
Xcp up upb dn dnb en preset vmid ib_cp i0 i1 vctrl vdd vss cp
Xlpf vctrl vss lpf
* late and miss into the logic's synchronisers
Xlt late vdd vss ffd
Xms miss vdd vss ffd
* wire loads of netlist/foyl_analog.spice on these nets
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Cw_vmid vmid vss 10f
Cw_ibcp ib_cp vss 10f
Cw_vctl vctrl vss 10f
* pe in reference cycles: 1 nF integrates 1 nA per cycle a second
Bpe 0 pe I = 1e-9 * ({f_i0:.9g} + {kvco_i:.9g} * (v(vctrl) - {v_lock:.6f}) - {n_div * FREF:.9g}) / {n_div}
Cpe pe 0 1n
Rpe pe 0 1e12
* fb: the phase integrator's edge through psdiv's output pair and its 21 fF route
Xdfb fbi fb vdd vss fbdrv
Bfb fbi 0 V = {{vdd}} * 0.5 * (1 + tanh({K_EDGE} * sin(6.283185307 * ({FREF:.6g} * time + v(pe) + {th0:.9f}))))
.ic v(vctrl)={v0:.6f} v(xlpf.nz)={v0:.6f} v(pe)=0
.options method=trap trtol=1
.tran 10p {t_stop:.6g} 0 {T_MAX}
.save v(refs) v(fbi) v(ref) v(fb) v(vctrl) v(pe)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat v(ref) v(fb) v(vctrl) v(pe) v(refs) v(fbi)
echo "done = 1"
.endc
"""


def measure_gain(sim, rate):
    """Band by the sequencer's rule, the lock vctrl, and the I clock's gain there (Hz/V)."""
    import measure
    band = measure.band_search(sim, rate)
    lk = measure.lock_vctrl(sim, band, rate)
    hi = measure.ring_freq(sim, band, lk["vctrl"] + DV_GAIN)
    k_ring = (hi["f_mhz"] - lk["f_mhz"]) * 1e6 / DV_GAIN
    if not k_ring > 0:
        raise SpurError(f"ring gain {k_ring:.3g} Hz/V at band {band} is not positive")
    return band, lk, k_ring / 2     # the I clock runs at half the ring


def main():
    if spice.under_signoff():
        cond = spice.condition()
        corner, rate = cond["corner"], cond["rate"]
        workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
        plot = None
    else:
        import argparse
        ap = argparse.ArgumentParser(description=__doc__)
        ap.add_argument("--corner", default="tt")
        ap.add_argument("--rate", type=int, default=400)
        ap.add_argument("--plot", default=None, help="draw the run's phase error and ripple here (PNG)")
        a = ap.parse_args()
        corner, rate, plot = a.corner, a.rate, a.plot
        workdir = ROOT / "build/work/spur" / f"{corner}_{rate}"
    import foyl
    n_div = 8 + foyl.swallow(rate)
    import runcost
    sim = runcost.CountedSim(workdir, corner=corner, rate=rate, cells=CELLS,
                             csv=workdir / "runs_cpu.csv")
    band, lk, kvco_i = measure_gain(sim, rate)
    icode = foyl.cp_code(rate, band)
    # the I clock's line through the lock point; the loop starts where it makes exactly N fref
    f_i0 = lk["f_mhz"] * 1e6 / 2
    v0 = lk["vctrl"] + (n_div * FREF - f_i0) / kvco_i
    sim.run("spur_loop", loop_deck(sim, lk["vctrl"], v0, f_i0, kvco_i, n_div, icode, "spur_loop"),
            levels=("benches/drivers.spice",))
    w = waves.read_wrdata(sim.dir / "spur_loop.dat", ["ref", "fb", "vctrl", "pe", "refs", "fbi"])
    out, ref_e, fb_e, window = judge(w, sim.cond["vdd"], kvco_i)
    out |= {"kvco_i_mhz_per_v": kvco_i / 1e6, "band": band, "cp_code": icode,
            "vctrl_lock": lk["vctrl"], "sims": sim.runs, "cpu_s": spice.cpu_seconds()}
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for k, (n, rep, c) in sim.by_kind().items():
        print(f"[spur] cost: {k}: {n} runs, {c:.1f} CPU-s", file=sys.stderr)
    if plot:
        draw(w, ref_e, fb_e, window, out, corner, rate, plot)
    return 0


def judge(w, vdd, kvco_i):
    """The spur and the static phase from the run's waveforms (spur_loop.dat): the last N_WIN
    whole reference cycles, from half a cycle before a ref edge. Returns (figures, ref edges,
    fb edges, the window)."""
    t = w["time"]
    ref_e = waves.crossings(t, w["ref"], vdd / 2)
    fb_e = waves.crossings(t, w["fb"], vdd / 2)
    ref_e = ref_e[ref_e < t[-1] - 1e-9]
    if ref_e.size < N_WIN + 1:
        raise SpurError("too few reference edges in the run")
    t_a, t_b = ref_e[-N_WIN - 1] - 12.5e-9, ref_e[-1] - 12.5e-9
    m = (t >= t_a) & (t <= t_b)
    amp = tone_amplitude(t[m], w["vctrl"][m], FREF)
    ph = static_phase(ref_e, fb_e)
    drift = ph - static_phase(ref_e[:-N_WIN], fb_e)     # against the ten cycles before: settled?
    out = {"ref_spur_dbc": spur_dbc(kvco_i, amp), "static_phase_ps": abs(ph) * 1e12,
           "static_phase_signed_ps": ph * 1e12,
           "static_phase_drift_ps": drift * 1e12, "vctrl_ripple_40m_uv": amp * 1e6,
           "vctrl_end": float(np.mean(w["vctrl"][m]))}
    return out, ref_e, fb_e, (t_a, t_b)


def draw(w, ref_e, fb_e, window, out, corner, rate, path, run="benches/spur.py"):
    """fb - ref per reference cycle over the run, and vctrl over the judged window; run names
    the run in the title."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = [fb_e[int(np.argmin(np.abs(fb_e - r)))] - r for r in ref_e]
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.6))
    ax[0].plot(ref_e * 1e6, np.array(d) * 1e12, ".-")
    ax[0].set_xlabel("time (us)")
    ax[0].set_ylabel("fb - ref (ps)")
    ax[0].set_title(f"spur bench, {corner}, {rate} MHz: static phase {out['static_phase_signed_ps']:.1f} ps, "
                    f"spur {out['ref_spur_dbc']:.1f} dBc\n({run})", fontsize=9)
    m = (w["time"] >= window[0]) & (w["time"] <= window[1])
    ax[1].plot((w["time"][m] - window[0]) * 1e9, (w["vctrl"][m] - np.mean(w["vctrl"][m])) * 1e3)
    ax[1].set_xlabel("time in the last ten reference cycles (ns)")
    ax[1].set_ylabel("vctrl - mean (mV)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, SpurError) as e:
        print(f"spur bench failed: {e}", file=sys.stderr)
        sys.exit(1)
