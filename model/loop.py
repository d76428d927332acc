"""Foyl loop model: open-loop gain, bandwidth, margin and the event-driven phase-step response."""
import math

import numpy as np

FREF = 40e6
TREF = 1 / FREF

# A loop is described by one dict of measured block figures:
#   icp    pump current (A), the mean of up and dn at the lock point
#   r, c1, c2   the filter (ohm, F): R in series with C1, C2 across
#   kvco   ring gain d f_ring / d vreg at the lock point (Hz/V)
#   kreg_f, kreg_h   regulator response vreg/vctrl measured at these frequencies (Hz, complex)
#   n      ring cycles per fb cycle: 2 (the divider) x (8 + S)
#   f0     ring frequency at lock (Hz) = n x FREF
PARAMS = ("icp", "r", "c1", "c2", "kvco", "kreg_f", "kreg_h", "n")


def check(p):
    """Raise on a missing, non-finite or non-physical figure: a garbled input never gives a number."""
    for k in PARAMS:
        if k not in p:
            raise ValueError(f"loop parameters: '{k}' is missing")
    for k in ("icp", "r", "c1", "c2", "kvco", "n"):
        v = p[k]
        if not (isinstance(v, (int, float, np.floating)) and math.isfinite(v) and v > 0):
            raise ValueError(f"loop parameters: {k} = {v!r} is not a positive number")
    f, h = np.asarray(p["kreg_f"], float), np.asarray(p["kreg_h"], complex)
    if f.ndim != 1 or len(f) < 4 or len(f) != len(h) or not np.all(np.diff(f) > 0):
        raise ValueError("loop parameters: kreg_f must rise and match kreg_h (4 points or more)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError("loop parameters: the regulator response holds a non-finite point")


# ---- the blocks, each as its equation ----

def z_filter(s, r, c1, c2):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    cs = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))


def kreg(s, f_meas, h_meas):
    """Kreg(s): the measured regulator response, interpolated in log f (magnitude in dB,
    unwrapped phase); outside the measured span it is an error, never an extrapolation."""
    f = np.abs(np.atleast_1d(s)) / (2 * np.pi)
    f_meas = np.asarray(f_meas, float)
    h_meas = np.asarray(h_meas, complex)
    if np.any(f < f_meas[0] * (1 - 1e-9)) or np.any(f > f_meas[-1] * (1 + 1e-9)):
        raise ValueError(f"Kreg asked outside its measured span {f_meas[0]:.3g}-{f_meas[-1]:.3g} Hz")
    lf = np.log(f_meas)
    mag = np.interp(np.log(f), lf, 20 * np.log10(np.abs(h_meas)))
    ph = np.interp(np.log(f), lf, np.unwrap(np.angle(h_meas)))
    out = 10 ** (mag / 20) * np.exp(1j * ph)
    return out if np.ndim(s) else out[0]


def open_loop(f, p, delay=True):
    """G(s) = Icp/2pi . Z(s) . Kreg(s) . 2pi Kvco / s . e^(-sT/2) / N at s = j 2pi f.

    The detector samples once a reference cycle: the hold of its pulses costs the delay T/2
    (design review R6). Kvco is in Hz/V of the ring, N counts ring cycles per fb cycle.
    """
    check(p)
    s = 2j * np.pi * np.asarray(f, float)
    g = (p["icp"] / (2 * np.pi) * z_filter(s, p["r"], p["c1"], p["c2"])
         * kreg(s, p["kreg_f"], p["kreg_h"]) * 2 * np.pi * p["kvco"] / s / p["n"])
    if delay:
        g = g * np.exp(-s * TREF / 2)
    return g


def crossover(f, h):
    """The first frequency where |h| falls through 1 (log interpolation) and the phase there
    (deg); raises if |h| never crosses within f."""
    mag = np.abs(h)
    idx = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not len(idx):
        raise ValueError("no unity-gain crossing within the frequency span")
    i = idx[0]
    lf = np.log(f[i:i + 2])
    lm = np.log(mag[i:i + 2])
    x = lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])
    ph = np.unwrap(np.angle(h))
    phx = ph[i] + (ph[i + 1] - ph[i]) * (x - lf[0]) / (lf[1] - lf[0])
    return float(np.exp(x)), float(np.degrees(phx))


def bandwidth_margin(p, delay=True):
    """Unity-gain frequency of G (Hz) and the phase margin 180 deg + arg G there."""
    check(p)
    lo = max(p["kreg_f"][0], 1e3)
    hi = min(p["kreg_f"][-1], FREF / 2)
    f = np.logspace(np.log10(lo), np.log10(hi), 2000)
    fc, ph = crossover(f, open_loop(f, p, delay))
    pm = 180.0 + ph
    while pm > 180:
        pm -= 360
    return fc, pm


# ---- the regulator's response as a rational function for the time-domain loop ----

def fit_kreg(f, h):
    """Kreg(s) ~ K0 (1 + a1 s) / (1 + b1 s + b2 s^2), by least squares on the measured points
    up to the -3 dB frequency, started from the -90 deg point (w0) and |h| there (Q).

    Returns (k0, a1, b1, b2). Raises if the fit is not stable or misses by more than 5 %.
    """
    from scipy.optimize import least_squares
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    k0 = abs(h[0])
    below = np.where(np.abs(h) < k0 / np.sqrt(2))[0]
    f3 = f[below[0]] if len(below) else f[-1]
    m = f <= f3
    ph = np.unwrap(np.angle(h))
    i90 = np.where(ph < -np.pi / 2)[0]
    f0 = f[i90[0]] if len(i90) else f3
    q0 = max(0.2, abs(h[i90[0]]) / k0) if len(i90) else 0.7
    s = 2j * np.pi * f[m] / (2 * np.pi * f0)            # normalised to w0 for conditioning

    def model(x):
        sn = s / x[3]
        return x[0] * (1 + x[1] * s) / (1 + sn / x[2] + sn ** 2)

    def res(x):
        e = (model(x) - h[m]) / np.maximum(np.abs(h[m]), 0.05 * k0)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(res, [k0, 0.0, q0, 1.0], bounds=([0, -10, 0.05, 0.1], [10, 10, 50, 10]))
    worst = float(np.max(np.abs(res(sol.x))))
    if not sol.success or worst > 0.05:
        raise ValueError(f"regulator response does not fit a second-order one within 5 % "
                         f"(worst {worst:.1%})")
    w0 = 2 * np.pi * f0
    kk, a1, q, sc = sol.x
    return float(kk), float(a1 / w0), float(1 / (q * w0 * sc)), float(1 / (w0 * sc) ** 2)


# ---- the loop in time: state equations between detector events ----

def state_matrices(p):
    """x = [v1, vc, r1, r2, th]: v1 on C1, vc = vctrl, r1 r2 the regulator's states, th the fb
    phase in fb cycles (all as deviations from lock). Pump current i into vctrl:

        C1 v1' = (vc - v1) / R
        C2 vc' = i - (vc - v1) / R
        b2 r2' = vc - r1 - b1 r2,  r1' = r2,  vreg = K0 (r1 + a1 r2)
        th'    = Kvco vreg / N      (ring cycles per second over ring cycles per fb cycle)
    """
    k0, a1, b1, b2 = p.get("kreg_fit") or fit_kreg(p["kreg_f"], p["kreg_h"])
    r, c1, c2, kv, n = p["r"], p["c1"], p["c2"], p["kvco"], p["n"]
    a = np.zeros((5, 5))
    a[0, 0], a[0, 1] = -1 / (r * c1), 1 / (r * c1)
    a[1, 0], a[1, 1] = 1 / (r * c2), -1 / (r * c2)
    a[2, 3] = 1
    a[3, 1], a[3, 2], a[3, 3] = 1 / b2, -1 / b2, -b1 / b2
    a[4, 2], a[4, 3] = kv * k0 / n, kv * k0 * a1 / n
    b = np.zeros(5)
    b[1] = 1 / c2
    return a, b


def expm(m):
    """e^M by scaling and squaring with a Taylor series (the state matrices are 6 x 6: this
    keeps clear of LAPACK's threads on a shared machine)."""
    norm = np.max(np.sum(np.abs(m), axis=0))
    k = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0.5 else 0
    a = m / 2.0 ** k
    e = np.eye(len(m))
    term = np.eye(len(m))
    for j in range(1, 18):
        term = term @ a / j
        e = e + term
    for _ in range(k):
        e = e @ e
    return e


class Plant:
    """Exact propagation of the state over an interval with constant pump current."""

    def __init__(self, p):
        check(p)
        self.a, self.b = state_matrices(p)
        self.cache = {}

    def step(self, x, dt, i):
        key = round(dt * 1e15)
        m = self.cache.get(key)
        if m is None:
            aug = np.zeros((6, 6))
            aug[:5, :5] = self.a * dt
            aug[:5, 5] = self.b * dt
            m = expm(aug)
            if len(self.cache) < 4096:
                self.cache[key] = m
        return m[:5, :5] @ x + m[:5, 5] * i


def simulate(p, n_cycles, step_s=0.0, df_hz=0.0, x0=None, icp_scale=1.0):
    """The loop on its reference: a tristate detector and the pump in events, the plant exact.

    The reference rises at k T + step_s; fb rises each time th + k_fb reaches the next whole
    fb cycle, where th is the plant's phase state and the ring starts df_hz off its lock
    frequency (th grows by df/N a second). Up is set by a ref edge and reset by the next fb
    edge, dn set by a fb edge and reset by the next ref edge (reset instant: both high together
    cancel). The pulse limit (design review R21): the detector ends its output tau after the
    leading edge, whatever the lagging edge does, so the pump's net charge a cycle is

        Q = Icp clip(e, -lim_dn, lim_up),   lim = tau - reset pulse,

    with e = t_fb - t_ref (the reset pulse flows in both outputs and cancels). p["pfd_lim_up"]
    and p["pfd_lim_dn"] (s) carry the limit; absent, the detector is unlimited.
    The pump's switching charge (docs/design/model.md, "The cause at ff"): p["q_sw"] (C) comes
    into vctrl at every ref edge beside Icp times the pulse (the switches' injection and the up
    and dn currents' difference over the reset pulse), so the loop rests where the pulse
    cancels it, e_rest = -q_sw / Icp (rest_error); with q_sw given and no x0, the loop starts
    there, fb e_rest after ref.
    Returns dict(t_ref, t_fb, pulses [(t_start, t_end, +1 up / -1 dn)] of the net current,
    pe per ref edge (up width - dn width), ee per ref edge (fb - ref edge times), late per ref
    edge (a pulse reached the limit: the late line, which the same limit is)).
    """
    plant = Plant(p)
    icp = p["icp"] * icp_scale
    lim = {+1: p.get("pfd_lim_up", math.inf), -1: p.get("pfd_lim_dn", math.inf)}
    for v in lim.values():
        if not v > 0:
            raise ValueError(f"loop parameters: pulse limit {v!r} is not a positive number")
    q_sw = p.get("q_sw", 0.0)
    e_rest = rest_error(p, icp_scale)
    x = np.zeros(5) if x0 is None else np.array(x0, float)
    if x0 is None:
        x[4] = -e_rest / TREF              # fb rises at k T - th T: e_rest after ref
    drift = df_hz / p["n"]                 # fb cycles a second from the frequency offset
    t = -TREF / 2
    k_ref, k_fb = 0, 0                     # edges seen so far
    up = dn = False
    on = False                             # the set output still drives the pump (not clipped)
    pulses, t_ref, t_fb, t_clip = [], [], [], []
    start = None

    def th(xx, tt):
        return xx[4] + drift * (tt + TREF / 2)

    def current():
        if not on:
            return 0.0
        return icp * ((1 if up else 0) - (1 if dn else 0))

    def end_pulse(t_end):
        nonlocal on
        if on:
            pulses.append((start, t_end, +1 if up else -1))
        on = False

    while k_ref < n_cycles + 1:
        t_r = k_ref * TREF + step_s
        t_c = start + lim[+1 if up else -1] if on else math.inf
        t_next = min(t_r, t_c)             # the next fixed event: a ref edge or the clip
        i = current()
        x_r = plant.step(x, t_next - t, i)
        # fb's next edge: th(t) + t/T... the ideal fb rises at k T, so its edge is where
        # k_fb T - t = th (seconds of advance = th fb cycles x T)
        def lag(xx, tt):
            return tt - (k_fb * TREF - th(xx, tt) * TREF)
        if lag(x_r, t_next) >= 0:         # fb comes first: safeguarded Newton on lag
            lo, hi, tb = t, t_next, t_next
            for _ in range(200):
                xm = plant.step(x, tb - t, i)
                g = lag(xm, tb)
                if g >= 0:
                    hi = tb
                else:
                    lo = tb
                slope = 1 + TREF * ((plant.a @ xm)[4] + drift)
                tn = tb - g / slope
                if not lo < tn < hi:
                    tn = 0.5 * (lo + hi)
                if abs(tn - tb) < 1e-16:
                    tb = tn
                    break
                if hi - lo < 1e-16:
                    tb = hi
                    break
                tb = tn
            else:
                raise RuntimeError("fb edge search did not converge")
            x = plant.step(x, tb - t, i)
            t = tb
            t_fb.append(t)
            k_fb += 1
            if up:
                end_pulse(t)
                up = False
            elif not dn:                   # a second fb edge finds dn set already
                dn, start, on = True, t, True
            continue
        x, t = x_r, t_next
        if t_c < t_r:                      # the limit ends the pulse; the flip-flop stays set
            end_pulse(t)
            t_clip.append(t)               # the late line fired (R9: late)
            continue
        t_ref.append(t)
        k_ref += 1
        x = x + plant.b * q_sw             # the pump's switching charge, once a cycle
        if dn:
            end_pulse(t)
            dn = False
        elif not up:                       # a second ref edge finds up set already
            up, start, on = True, t, True
    t_ref = np.array(t_ref)
    t_fb = np.array(t_fb)
    t_clip = np.array(t_clip)
    late = np.array([bool(np.any((t_clip >= tr - TREF / 2) & (t_clip < tr + TREF / 2)))
                     for tr in t_ref[:-1]], bool)
    return {"t_ref": t_ref, "t_fb": t_fb, "pulses": pulses, "pe": per_cycle(pulses, t_ref),
            "ee": edge_error(t_ref, t_fb), "late": late}


def rest_error(p, icp_scale=1.0):
    """The phase error at which the loop rests (s): the pulse's charge Icp e cancels the
    switching charge q_sw a cycle, e_rest = -q_sw / Icp; 0 without q_sw. Raises when q_sw is
    not a finite number or puts the rest past the detector's pulse limit."""
    q = p.get("q_sw", 0.0)
    if not (isinstance(q, (int, float, np.floating)) and math.isfinite(q)):
        raise ValueError(f"loop parameters: q_sw = {q!r} is not a finite charge")
    e = -q / (p["icp"] * icp_scale)
    lim = p.get("pfd_lim_up", math.inf) if e > 0 else p.get("pfd_lim_dn", math.inf)
    if abs(e) >= lim or abs(e) >= TREF / 4:
        raise ValueError(f"loop parameters: q_sw = {q:.3g} C rests the loop at "
                         f"{e * 1e12:.0f} ps, past the detector's range")
    return e


def edge_error(t_ref, t_fb):
    """The true phase error per reference cycle: fb's edge time less ref's, for the fb edge
    nearest each ref edge but the last; nan where none is within half a period (a slip).
    Negative when fb leads, the sign of up width - dn width."""
    t_ref = np.asarray(t_ref, float)
    t_fb = np.asarray(t_fb, float)
    ee = []
    for tr in t_ref[:-1]:
        near = t_fb[np.abs(t_fb - tr) < TREF / 2]
        ee.append(float(near[np.argmin(np.abs(near - tr))] - tr) if len(near) else np.nan)
    return np.array(ee)


def per_cycle(pulses, t_ref):
    """Phase error per reference cycle as the loop bench reads it (benches/foyl.py judge):
    up width - dn width within half a reference period either side of each ref edge."""
    pe = []
    for tr in t_ref[:-1]:
        a, b = tr - TREF / 2, tr + TREF / 2
        s = 0.0
        for t0, t1, sign in pulses:
            s += sign * max(0.0, min(t1, b) - max(t0, a))
        pe.append(s)
    return np.array(pe)


def step_error_per_cycle(p, step_s=1e-9, n_cycles=10, edges=False):
    """Phase error per reference cycle (s, up width - dn width) after the reference steps
    step_s late from lock: the first entry is about -step_s (fb leads, dn pulses), or
    -min(step_s, limit) with the detector's pulse limit; with the pump's switching charge
    q_sw the loop steps from its rest, e_rest - step_s. edges=True also returns the edge
    times' error fb - ref per cycle (the true phase error)."""
    r = simulate(p, n_cycles, step_s=step_s)
    return (r["pe"][:n_cycles], r["ee"][:n_cycles]) if edges else r["pe"][:n_cycles]


def step_err_pct(pe_model, pe_meas):
    """The model_agreement figure: the largest |model - transistors| per cycle over the
    transistors' peak |pe|, in %. Both in seconds, cycle by cycle from the step."""
    a = np.asarray(pe_model, float)
    b = np.asarray(pe_meas, float)
    n = min(len(a), len(b))
    if n < 2 or not (np.all(np.isfinite(a[:n])) and np.all(np.isfinite(b[:n]))):
        raise ValueError("step comparison needs two or more finite cycles on each side")
    peak = np.max(np.abs(b[:n]))
    if peak <= 0:
        raise ValueError("the transistors' phase error is zero in every cycle")
    return float(100 * np.max(np.abs(a[:n] - b[:n])) / peak)
