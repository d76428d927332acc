"""Foyl phase noise by source, each through its transfer function, and the I clock's jitter."""
import numpy as np

import loop

K_B = 1.380649e-23
F_LO, F_HI = 10e3, 20e6          # the jitter row's band (specification)
REF_FLOOR_DBC = -140.0           # reference phase noise floor, dBc/Hz (architecture, Budgets)


def loglog(f_new, f, s):
    """A measured PSD at new frequencies, interpolated in log-log; no extrapolation."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if np.any(f_new < f[0] * (1 - 1e-9)) or np.any(f_new > f[-1] * (1 + 1e-9)):
        raise ValueError(f"PSD asked outside its span {f[0]:.3g}-{f[-1]:.3g} Hz")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise ValueError("PSD holds a zero, negative or non-finite point")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def integrate(f, s_phi, f_lo=F_LO, f_hi=F_HI):
    """sigma_phi^2 = integral of the single-sided S_phi(f) df over [f_lo, f_hi] (rad^2),
    trapezoids in log f on the given grid, which must cover the band."""
    f = np.asarray(f, float)
    s = np.asarray(s_phi, float)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError("the grid does not cover the integration band")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("S_phi holds a negative or non-finite point")
    m = (f >= f_lo * (1 - 1e-12)) & (f <= f_hi * (1 + 1e-12))
    x = np.log(f[m])
    y = s[m] * f[m]                     # d f = f d ln f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def jitter_s(sigma_phi2, f_clk):
    """rms jitter (s) of a clock at f_clk with phase variance sigma_phi2 (rad^2)."""
    return float(np.sqrt(sigma_phi2) / (2 * np.pi * f_clk))


# ---- the ring: impulse sensitivity times the cyclostationary noise current ----

def ring_sphi(f, x, dphi_per_c, x_n, s_op, s_on, f_n, nodes_per_side=3):
    """Free-running phase noise of the ring (rad^2/Hz, at the ring's frequency).

    The phase moves by Gamma'(x) = dphi/dq (rad/C) for a charge at phase x of the cycle.
    A node's noise current at phase x, S(x, f), splits into its white part S_w(x) (its value
    at the highest frequency) and its flicker part S(x, f) - S_w(x). Then, each node
    (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", its sections on
    cyclostationary noise and on the upconversion of 1/f noise):
        S_phi(f) = [ mean_x(Gamma'^2 S_w) + mean_x(Gamma' sqrt(S_fl(f)))^2 ] / (2 pi f)^2
    op's kicks give Gamma' at op, and on's is the same half a cycle on; each of the three
    nodes of a side is taken as op's (or on's), so the sum is 3 x (op + on).
    """
    x = np.asarray(x, float)
    g = np.asarray(dphi_per_c, float)
    if len(x) < 8 or len(x) != len(g) or not np.all(np.isfinite(g)):
        raise ValueError("ISF: fewer than 8 kicks, or a non-finite one")
    xx = np.concatenate([x - 1, x, x + 1])
    gg = np.concatenate([g, g, g])

    def gamma(xs):
        return np.interp(np.mod(xs, 1.0), xx, gg)

    total = np.zeros_like(np.asarray(f, float))
    for s_node, shift in ((np.asarray(s_op), 0.0), (np.asarray(s_on), 0.5)):
        gm = gamma(np.asarray(x_n) + shift)                   # Gamma' at the bias points
        s_w = s_node[:, -1]                                   # white: the top frequency
        white = np.mean(gm ** 2 * s_w)
        s_f = np.array([loglog(f, f_n, row) for row in s_node])
        s_fl = np.maximum(s_f - s_w[:, None], 0.0)
        flick = np.mean(gm[:, None] * np.sqrt(s_fl), axis=0) ** 2
        total = total + (white + flick)
    return nodes_per_side * total / (2 * np.pi * np.asarray(f)) ** 2


# ---- each source to the I clock's phase ----

def transfer(f, p):
    """G, the high-pass 1/(1+G) seen by the ring and the low-pass N G/(1+G) seen by the
    reference (per unit of ref phase, to ring phase)."""
    g = loop.open_loop(f, p)
    return g, 1 / (1 + g), p["n"] * g / (1 + g)


def by_source(f, p, src):
    """S_phi at the I clock (rad^2/Hz) by source. src holds, as measured:
      ring:      S_phi of the free ring (rad^2/Hz at the ring)
      reg_v:     regulator output noise at vreg, vctrl held (V^2/Hz)
      lpf_v:     the filter's open-circuit noise at vctrl (V^2/Hz)
      cp_i:      pump output noise, up and dn added, while on (A^2/Hz); cp_duty its on-time share
      ref_dbc:   reference floor (dBc/Hz); fb_jit_s: pfd and psdiv edge jitter (s rms, white)
      out_jit_s: divider, converter and buffer jitter after the loop (s rms, white)
    The I clock is the ring over 2: S_phi(I) = S_phi(ring) / 4.
    """
    g, hp, lp = transfer(f, p)
    w = 2 * np.pi * f
    kv = 2 * np.pi * p["kvco"]                                 # rad/s/V at the ring
    s = 2j * np.pi * f
    kr = loop.kreg(s, p["kreg_f"], p["kreg_h"])
    out = {}
    out["ring"] = src["ring"] * np.abs(hp) ** 2 / 4
    out["reg OTA"] = src["reg_v"] * (kv / w) ** 2 * np.abs(hp) ** 2 / 4
    out["lpf R"] = src["lpf_v"] * np.abs(kr) ** 2 * (kv / w) ** 2 * np.abs(hp) ** 2 / 4
    ref_rad = 2 * np.pi / p["icp"]                             # rad of ref per A of pump
    out["cp"] = src["cp_i"] * src["cp_duty"] * ref_rad ** 2 * np.abs(lp) ** 2 / 4
    out["reference"] = 2 * 10 ** (src["ref_dbc"] / 10) * np.abs(lp) ** 2 / 4
    # white edge jitter sampled once a ref cycle: sigma_phi^2 spread over 0..fref/2
    s_fb = (2 * np.pi * loop.FREF * src["fb_jit_s"]) ** 2 / (loop.FREF / 2)
    out["pfd+psdiv"] = s_fb * np.abs(lp) ** 2 / 4
    f_i = p["n"] * loop.FREF / 2
    out["ilfd+conv+obuf"] = np.full_like(f, (2 * np.pi * f_i * src["out_jit_s"]) ** 2 / (f_i / 2))
    return out


def table(p, src, f=None):
    """Jitter by source (s rms, I clock, 10 kHz-20 MHz) and the rss total."""
    if f is None:
        f = np.logspace(np.log10(F_LO), np.log10(F_HI), 400)
    f_i = p["n"] * loop.FREF / 2
    parts = by_source(f, p, src)
    rows = {k: jitter_s(integrate(f, v), f_i) for k, v in parts.items()}
    rows["total"] = float(np.sqrt(sum(v ** 2 for v in rows.values())))
    return rows, f, parts


def ktc_jitter(temp_c, caps_f, slew_v_per_s):
    """Edge jitter estimate of a chain of CMOS stages: sqrt(sum kT/C) over the slew (s)."""
    t = temp_c + 273.15
    var = sum(K_B * t / c for c in caps_f)
    return float(np.sqrt(var) / slew_v_per_s)


def plot(f, parts, rows, path, corner, rate, run="make model"):
    """Phase noise of the I clock by source (dBc/Hz = 10 log10(S_phi / 2)); run names the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2))
    total = np.zeros_like(f)
    for k, v in parts.items():
        total = total + v
        ax.semilogx(f, 10 * np.log10(v / 2), label=f"{k} ({rows[k] * 1e12:.2f} ps)")
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label=f"total ({rows['total'] * 1e12:.2f} ps)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at the I clock (dBc/Hz)")
    ax.set_title(f"Foyl phase noise by source, {corner}, {rate} MHz\n({run})", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
