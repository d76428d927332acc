"""Known answers for the loop bench's measurements (benches/foyl.py): lock from edges (R18),
phase error per cycle (R7), quadrature, the sign of the correction, the behavioural fit."""
from pathlib import Path

import numpy as np
import pytest

import foyl

TREF = 25e-9
N = 20
REF = 5e-9 + TREF * np.arange(N)


def pulses(edges, width):
    return np.asarray(edges), np.asarray(edges) + width


def test_locked_loop_passes():
    fb = REF + 20e-12
    r = foyl.judge_lock(REF, fb, REF, fb)
    assert r["locked"] == 1
    assert r["fb_err_max_ps"] == pytest.approx(20.0, abs=1e-6)
    assert r["n_ref"] == r["n_fb"] == 10


def test_dead_detector_is_never_locked():
    """R18's case: en_cp stuck low, fb sits on ref, the detector never pulses."""
    fb = REF + 1e-12
    r = foyl.judge_lock(REF, fb, np.array([]), np.array([]))
    assert r["locked"] == 0
    assert r["cycles_without_pulse"] == N - 1


def test_one_missing_pulse_on_either_output_fails():
    fb = REF + 5e-12
    up = np.delete(REF, 3)
    dn = np.delete(fb, 7)
    assert foyl.judge_lock(REF, fb, up, fb)["locked"] == 0
    assert foyl.judge_lock(REF, fb, REF, dn)["locked"] == 0


def test_phase_error_over_50_ps_fails_either_side():
    for sign in (+1, -1):
        fb = REF + sign * 20e-12
        fb[-3] = REF[-3] + sign * 60e-12
        r = foyl.judge_lock(REF, fb, REF, fb)
        assert r["locked"] == 0
        assert r["fb_err_max_ps"] == pytest.approx(60.0, abs=1e-6)


def test_a_slipping_fb_fails_the_count():
    fb = np.delete(REF + 10e-12, 15)     # one fb edge missing among the last ten cycles
    r = foyl.judge_lock(REF, fb, REF, fb)
    assert r["locked"] == 0
    assert r["n_fb"] == 9


def test_judge_rejects_short_or_garbled_input():
    with pytest.raises(ValueError):
        foyl.judge_lock(REF[:5], REF[:5], REF[:5], REF[:5])
    bad = REF.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        foyl.judge_lock(REF, bad, REF, REF)


def detector_waves(pe_list, reset=150e-12):
    """up and dn on a fine grid: each cycle one output is high for |pe| + reset, the other
    for reset (the tristate detector's reset pulse), around ref edges at REF."""
    t = np.arange(0, REF[-1] + TREF, 2e-12)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for tr, pe in zip(REF, pe_list):
        lead = tr - abs(pe) if pe < 0 else tr       # fb early: dn starts first
        a, b = (tr, tr + pe + reset) if pe >= 0 else (tr, tr + reset)
        c, d = (lead, tr + reset) if pe < 0 else (tr + pe, tr + pe + reset)
        up[(t >= a) & (t < b)] = 1.8
        dn[(t >= c) & (t < d)] = 1.8
    return t, up, dn


def test_per_cycle_error_sign_and_size():
    pe_in = [-1e-9, -0.6e-9, 0.3e-9, 40e-12]
    t, up, dn = detector_waves(pe_in)
    pe = foyl.per_cycle_error(t, up, dn, 0.9, REF[:5])
    assert np.allclose(pe, pe_in, atol=5e-12)


def test_quadrature_error_known_and_swapped():
    t_i = 2.5e-9
    ri = 1e-9 + t_i * np.arange(30)
    rq = ri + t_i / 4 + 10e-12                    # 90 deg + 1.44 deg
    assert foyl.quad_err_deg(ri, rq, t_i) == pytest.approx(1.44, abs=1e-6)
    # Q leading I by 90 deg reads 180 deg off, not 0
    assert foyl.quad_err_deg(ri, ri + 3 * t_i / 4, t_i) == pytest.approx(180.0, abs=1e-6)
    with pytest.raises(ValueError):
        foyl.quad_err_deg(ri[:2], rq[:2], t_i)


def test_edge_error_sign_and_a_swapped_edge():
    """fb 1 ns early reads -1 ns (the sign of up - dn: dn pulses); ref and fb swapped read +1 ns;
    a slipped cycle (no fb edge within half a period) reads nan."""
    fb = REF - 1e-9
    fb[3] = REF[3] - 0.5e-9
    ee = foyl.edge_error_per_cycle(REF[:6], fb)
    assert np.allclose(ee, [-1e-9, -1e-9, -1e-9, -0.5e-9, -1e-9], atol=1e-15)
    assert np.allclose(foyl.edge_error_per_cycle(fb[:6], REF), -ee, atol=1e-15)
    slipped = np.delete(fb, 2)
    assert np.isnan(foyl.edge_error_per_cycle(REF[:6], slipped)[2])


# After a 1 ns step with the detector's limit at 0.52 ns (ff): the pulse sits at the limit for
# three cycles while the edges close in, then follows them (a loop that corrects the right way)
EE_RIGHT = np.array([-1.0, -0.85, -0.68, -0.52, -0.36, -0.22, -0.10, 0.0, 0.07, 0.10]) * 1e-9
PE_CLIPPED = np.clip(EE_RIGHT, -0.52e-9, 0.52e-9)


def test_correction_sign_on_edges_with_the_pulse_at_its_limit():
    assert foyl.correction_sign(EE_RIGHT, PE_CLIPPED) == 1
    assert foyl.correction_sign(-EE_RIGHT, -PE_CLIPPED) == 1          # the step the other way
    # the clipped pulse alone reads no change from cycle 1 to 2 (the old rule's ff 400 failure)
    assert PE_CLIPPED[1] == PE_CLIPPED[0]
    # overshoot allowed: the last cycle past zero
    assert foyl.correction_sign([-1e-9, -0.9e-9, -0.4e-9, 0.1e-9], [-0.5e-9] * 4) == 1


def test_correction_sign_wrong_way_loop_fails():
    """The error grows, or the first cycle moves away, or the last ends beyond the first."""
    assert foyl.correction_sign([-1e-9, -1.1e-9, -1.3e-9], [-0.5e-9] * 3) == 0
    assert foyl.correction_sign([-1e-9, -1.05e-9, -0.5e-9], [-0.5e-9] * 3) == 0
    assert foyl.correction_sign([1e-9, 1.2e-9, 1.4e-9], [0.5e-9] * 3) == 0
    assert foyl.correction_sign([-1e-9, -0.9e-9, -1.1e-9], [-0.5e-9] * 3) == 0
    wrong = EE_RIGHT[0] - (EE_RIGHT - EE_RIGHT[0])              # mirrored: moving away
    assert foyl.correction_sign(wrong, np.clip(wrong, -0.52e-9, 0.52e-9)) == 0


def test_correction_sign_dead_loop_fails():
    """A dead pump: the edges stay where the step put them; a dead detector: no pulse either."""
    ee = np.full(10, -1e-9)
    assert foyl.correction_sign(ee, np.full(10, -0.52e-9)) == 0
    assert foyl.correction_sign(EE_RIGHT, np.zeros(10)) == 0


def test_correction_sign_swapped_edge_or_output_fails():
    """ref and fb swapped in the edges (or up and dn swapped) disagree with the pulse's sign;
    a cycle with no fb edge near ref is no correction."""
    assert foyl.correction_sign(-EE_RIGHT, PE_CLIPPED) == 0
    assert foyl.correction_sign(EE_RIGHT, -PE_CLIPPED) == 0
    slipped = EE_RIGHT.copy()
    slipped[4] = np.nan
    assert foyl.correction_sign(slipped, PE_CLIPPED) == 0


def test_correction_sign_refuses_no_step_or_garbled_input():
    with pytest.raises(ValueError):
        foyl.correction_sign([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        foyl.correction_sign([-1e-9, -0.5e-9], [-0.5e-9, -0.5e-9])
    with pytest.raises(ValueError):
        foyl.correction_sign(EE_RIGHT, [-0.5e-9, np.nan, 0.0])


def test_per_cycle_error_reads_the_clipped_pulse():
    """The pulse limit on transistors: the leading output ends tau after its edge, the other is
    the reset pulse, so up - dn reads -(tau - reset) for a step past the limit, not the step;
    a factor of 2 in the step below the limit reads a factor of 2."""
    reset, tau = 150e-12, 0.75e-9
    t = np.arange(0, REF[-1] + TREF, 2e-12)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    steps = [-1e-9, -0.3e-9, -0.15e-9, 1e-9]
    for tr, e in zip(REF, steps):
        lead, lag = (tr + e, tr) if e < 0 else (tr, tr + e)
        end_lead = min(lag + reset, lead + tau)
        hi_lead, hi_lag = (dn, up) if e < 0 else (up, dn)
        hi_lead[(t >= lead) & (t < end_lead)] = 1.8
        hi_lag[(t >= lag) & (t < lag + reset)] = 1.8
    pe = foyl.per_cycle_error(t, up, dn, 0.9, REF[:5])
    assert np.allclose(pe, [-(tau - reset), -0.3e-9, -0.15e-9, tau - reset], atol=5e-12)


def test_ring_fit_reads_back_the_behavioural_law():
    rg = {"f_mhz": 800.0, "vreg": 1.1, "kvco": 2.0e9, "i_ring": 1.1e-3}
    fit = foyl.ring_fit(rg, 1.8)
    assert fit["f_band"] == pytest.approx(600e6)
    # f = f_band (1 + kv (vreg - 1)) gives back 800 MHz at 1.1 V
    assert fit["f_band"] * (1 + fit["kv"] * 0.1) == pytest.approx(800e6)
    assert fit["ceff"] == pytest.approx(1.1e-3 / (1.1 * 800e6))
    with pytest.raises(foyl.spice.SimError):
        foyl.ring_fit({**rg, "kvco": -1e9}, 1.8)


def test_set_params_and_drop_subckts():
    text = ".param a=1 b=2\n.subckt ring x y\nR1 x y 1\n.ends ring\n.subckt keep x\n.ends\n"
    assert ".param a=3 b=2" in foyl.set_params(text, {"a": 3})
    with pytest.raises(foyl.spice.SimError):
        foyl.set_params(text, {"c": 1})
    kept = foyl.drop_subckts(text, ("ring",))
    assert ".subckt ring" not in kept and "R1" not in kept and ".subckt keep x" in kept


@pytest.mark.parametrize("k", [foyl.K_LOCK, foyl.K_REST])
def test_reference_steps_after_the_cycles_in_lock(k):
    """K_LOCK cycles before the step in the whole and settling runs, K_REST in the ten cycles."""
    pwl = foyl.ref_source(100e-9, 100e-9 + 12 * TREF, k)
    pts = pwl[4:-1].split()
    times = [float(x) for x in pts[0::2]]
    levels = pts[1::2]
    rises = [times[i] for i in range(1, len(times)) if levels[i] != "0" and levels[i - 1] == "0"]
    gaps = np.diff(rises)
    assert rises[0] == pytest.approx(100e-9 + 50e-12)
    assert np.allclose(gaps[:k - 1], TREF)
    assert gaps[k - 1] == pytest.approx(TREF + foyl.STEP_NS * 1e-9)     # the step, late
    assert np.allclose(gaps[k:], TREF)
    assert foyl.step_edge(100e-9, k) == pytest.approx(rises[k] - 50e-12)


def test_pulse_limit_from_widths():
    """The net limit of up - dn from the detector's widths (tt-like figures): the leading
    output's width less the reset pulse on the other; a far case that was not cut, or a missing
    width, is an error; a factor of 2 in tau moves the limit by tau."""
    import measure
    w = {"rst": (290e-12, 300e-12), "late": (980e-12, 300e-12), "early": (290e-12, 990e-12),
         "step": (290e-12, 990e-12)}
    lim = measure.pulse_limit(w)
    assert lim["lim_up"] == pytest.approx(680e-12)
    assert lim["lim_dn"] == pytest.approx(700e-12)
    assert lim["tau_up"] == pytest.approx(980e-12) and lim["tau_dn"] == pytest.approx(990e-12)
    assert lim["pe_step"] == pytest.approx(-700e-12)
    double = measure.pulse_limit({**w, "late": (1960e-12, 300e-12)})
    assert double["lim_up"] == pytest.approx(1660e-12)
    with pytest.raises(measure.SimError):           # 2.5 ns + reset: the limit did not act
        measure.pulse_limit({**w, "late": (2.75e-9, 300e-12)})
    with pytest.raises(measure.SimError):
        measure.pulse_limit({k: v for k, v in w.items() if k != "early"})
    with pytest.raises(measure.SimError):
        measure.pulse_limit({**w, "rst": (float("nan"), 300e-12)})


def test_drift_per_cycle_known_and_broken():
    """fb - ref moving 1.5 ps a cycle reads 1.5 ps; one jump of 3 ps reads 3; a slip or too few
    cycles raise."""
    e = 40e-12 + 1.5e-12 * np.arange(4)
    assert foyl.drift_per_cycle(e) == pytest.approx(1.5e-12, rel=1e-9)
    e[2] += 1.5e-12
    assert foyl.drift_per_cycle(e) == pytest.approx(3e-12, rel=1e-9)
    with pytest.raises(ValueError):
        foyl.drift_per_cycle([40e-12, np.nan, 40e-12, 40e-12])
    with pytest.raises(ValueError):
        foyl.drift_per_cycle([40e-12, 41e-12])


def settled(n=30, e_rest=41e-12):
    t = np.linspace(0, (n + 1) * TREF, 20 * (n + 1) + 1)
    ref = 5e-9 + TREF * np.arange(n + 1)
    w = {"time": t, "vctrl": 1.0 + 1e-6 * t / t[-1], "v1": 0.999 + 0 * t}
    res = {"ref_edges": ref, "ee": np.full(n, e_rest), "pe": np.full(n, e_rest - 3e-12)}
    return w, res


def test_settle_state_reads_the_end_and_its_rest():
    w, res = settled()
    st = foyl.settle_state(w, res)
    assert st["t"] == pytest.approx(res["ref_edges"][-2] + TREF / 2)
    # the means half a period after the last ten whole cycles' edges: vctrl ramps linearly
    t_mid = res["ref_edges"][-11:-1] + TREF / 2
    assert st["vctrl"] == pytest.approx(1.0 + 1e-6 * np.mean(t_mid) / w["time"][-1], abs=1e-12)
    assert st["v1"] == pytest.approx(0.999)
    assert st["e_rest"] == pytest.approx(41e-12)
    assert st["pe_rest"] == pytest.approx(38e-12)
    assert st["drift_s"] == pytest.approx(0.0, abs=1e-18)


def test_settle_state_refuses_a_run_without_c1_or_with_a_slip():
    w, res = settled()
    with pytest.raises(foyl.spice.SimError):
        foyl.settle_state({k: v for k, v in w.items() if k != "v1"}, res)
    res["ee"][-3] = np.nan
    with pytest.raises(foyl.spice.SimError):
        foyl.settle_state(w, res)
    w, res = settled(n=5)
    with pytest.raises(foyl.spice.SimError):
        foyl.settle_state(w, res)


def test_the_ten_cycles_start_from_the_filter_state():
    lk = {"vctrl": 1.01234}
    assert foyl.initial_filter(lk) == ".ic v(vctrl)=1.01234"
    line = foyl.initial_filter(lk, {"vctrl": 1.0123456, "v1": 1.0123401})
    assert line == f".ic v(vctrl)=1.0123456 v({foyl.V1})=1.0123401"
    with pytest.raises(foyl.spice.SimError):
        foyl.initial_filter(lk, {"vctrl": 1.0, "v1": np.nan})


def test_switching_charge_from_the_rest():
    p = {"icp": 20e-6}
    assert foyl.switching_charge(p, [40e-12, 42e-12, 41e-12]) == pytest.approx(-0.82e-15)
    with pytest.raises(foyl.spice.SimError):
        foyl.switching_charge(p, [40e-12, np.inf])
    with pytest.raises(foyl.spice.SimError):
        foyl.switching_charge(p, [40e-12])


class FakeSim:
    """start_at_rest's runs on made-up waves: fb's first edge at t_fb (or moved by `moves` on
    successive probes; earlier by the ring's offset where it is off its rate), up high from ref for SLOPE x (fb - ref) + PE0 + 300 ps and dn for a
    300 ps reset, the filter flat at the deck's .ic, the ring (op - on) a sine at f_ring, and each rest node's
    source a square wave of a known mean."""

    def __init__(self, t_fb, moves, f_ring):
        self.cond = {"vdd": 1.8}
        self.dir = Path("/nonexistent")
        self.t_fb, self.moves, self.runs, self.t_ref0 = t_fb, list(moves), [], None
        self.f_ring, self.busy, self.dead = f_ring, False, False

    def run(self, name, body, levels=(), netlist=None):
        self.runs.append(name)
        probe = "_probe" in name or "_slope" in name
        # a ring off its rate moves fb's first edge with it: t_fb at the rate
        self.fb_now = (self.t_fb * (1 - self.off)
                       + (self.moves.pop(0) if (probe and self.moves) else 0.0))
        return {}


SLOPE, PE0 = 1.2, 4e-12
ICP, PE_TR = 20e-6, 33e-12      # the pump's current and the transistors' rest (up - dn)
# each rest node's source: a square wave between 0 and 1.8 V of this duty, so its mean is 1.8 x duty
DUTY = {"vbi": 0.30, "vbq": 0.31, "va_i": 0.50, "vab_i": 0.52, "va_q": 0.49, "vab_q": 0.51}


def fake_waves(sim):
    def read(path, names):
        t = np.arange(0, (sim.t_ref0 or foyl.T_PRE_REST) + 20e-9, 1e-12)
        # a 2 ps ramp, so the interpolated crossing of vdd/2 falls at x exactly
        step = lambda x: np.clip((t - x) / 2e-12 + 0.5, 0.0, 1.0) * 1.8
        w = {"time": t, "fb": step(sim.fb_now), "vctrl": np.full_like(t, sim.start["vctrl"]),
             "v1": np.full_like(t, sim.start["v1"]), "op": np.sin(2 * np.pi * sim.f_ring * t),
             "on": -np.sin(2 * np.pi * sim.f_ring * t)}
        for n, d in DUTY.items():
            w[n] = 1.8 * ((t * 400e6) % 1.0 < d)
        # the detector idle until fb's first edge, and dn high after it with the reference off
        w |= {"up": np.zeros_like(t), "dn": step(sim.fb_now + 300e-12)}
        if sim.t_ref0 is not None:
            ref_x = sim.t_ref0 + 25e-12
            up_w = SLOPE * (sim.fb_now - ref_x) + PE0 + 300e-12
            w |= {"ref": step(ref_x), "up": step(ref_x) - step(ref_x + up_w),
                  "dn": step(sim.fb_now) - step(sim.fb_now + 300e-12)}
            # the cycle's charge, ICP (up - dn - PE_TR), on both filter nodes after the pulses
            dv = ICP * (up_w - 300e-12 - PE_TR) / (45e-12 + 0.6e-12)
            w["vctrl"] = w["vctrl"] + dv * step(ref_x + 1e-9) / 1.8
            w["v1"] = w["v1"] + dv * step(ref_x + 1e-9) / 1.8
        if sim.busy:                                                # dn high from the start
            w["dn"] = np.full_like(t, 1.8)
        if sim.dead:                                                # no pulse at all
            w["up"], w["dn"] = np.zeros_like(t), np.zeros_like(t)
        return {k: w[k] for k in ["time"] + list(names)}
    return read


def run_start(monkeypatch, moves, f_ring=640.32e6, busy=False, dead=False):
    t_fb = foyl.T_PRE_REST + 9e-9
    sim = FakeSim(t_fb, moves, f_ring)
    sim.busy, sim.dead = busy, dead

    def deck(band, trim, lk, rate, icode, t_ref0, *a, **k):
        sim.t_ref0, sim.start = t_ref0, k["start"]
        sim.steps = getattr(sim, "steps", []) + [k.get("step")]
        # the settled filter's deck runs the ring at f_ring, the moved one at the rate
        sim.off = sim.f_ring / 640e6 - 1 if k["start"]["vctrl"] == 1.0 else 0.0
        return ""
    monkeypatch.setattr(foyl, "loop_deck", deck)
    monkeypatch.setattr(foyl.waves, "read_wrdata", fake_waves(sim))
    settled = {"vctrl": 1.0, "v1": 1.0, "pe_rest": 30e-12}
    p = {"c1": 45e-12, "c2": 0.6e-12, "icp": ICP}
    return sim, foyl.start_at_rest(sim, 1, 3, {"vctrl": 1.0, "vreg": 1.1}, 320, 1, settled, p, 1e9,
                                   "t")


def test_start_at_rest_places_the_reference_for_the_rest(monkeypatch):
    """fb on its aligned edge: up - dn = 1.2 (fb - ref) + 4 ps and a cycle leaves 20 uA x (up - dn
    - 33 ps) on the filter, so the transistors' rest is 33 ps (not the settling run's 30) at
    fb - ref = 24.17 ps, which the two probes find; the first probe at the guess (30 - 35 =
    -5 ps); a free run and two probes."""
    sim, (start, figs) = run_start(monkeypatch, [])
    assert sim.runs == ["t_free", "t_probe", "t_slope"]
    assert figs["probes"] == 2
    assert figs["probe_ee_ps"] == pytest.approx(-5.0, abs=1.5)
    assert figs["probe_slope"] == pytest.approx(SLOPE, abs=0.01)
    assert figs["pe_rest_ps"] == pytest.approx(33.0, abs=0.1)
    assert figs["probe_icp_ua"] == pytest.approx(20.0, abs=0.1)
    assert start["e_rest"] == pytest.approx((PE_TR - PE0) / SLOPE, abs=0.3e-12)


def test_start_at_rest_runs_every_deck_at_the_rest_step(monkeypatch):
    """The free run and both probes are made at REST_STEP, finer than the whole run's STEP (at
    25 ps the ring's period jittered from cycle to cycle at ff 400)."""
    sim, _ = run_start(monkeypatch, [])
    assert sim.steps == [foyl.REST_STEP] * 3
    assert foyl.REST_STEP < foyl.STEP


def test_start_at_rest_moves_the_filter_by_the_rings_offset(monkeypatch):
    """The ring 500 ppm fast (640.32 MHz against 640) at a gain of 1 GHz/V of vctrl: vctrl and
    C1 move by -320 uV."""
    sim, (start, figs) = run_start(monkeypatch, [])
    assert figs["ring_ppm_start"] == pytest.approx(500.0, abs=2.0)
    assert figs["dv_ring_uv"] == pytest.approx(-320.0, abs=1.5)
    assert start["vctrl"] == pytest.approx(1.0 - 320e-6, abs=1.5e-6)
    assert start["v1"] == pytest.approx(1.0 - 320e-6, abs=1.5e-6)


def test_start_at_rest_starts_the_rest_nodes_at_their_running_means(monkeypatch):
    """The free run from the guesses (half of vreg 1.1 V and of vdd 1.8 V), the probes and the
    ten cycles from the means the free run measured."""
    sim, (start, figs) = run_start(monkeypatch, [])
    assert figs["ic_vbi_guess_err_mv"] == pytest.approx((0.55 - 0.54) * 1e3, abs=2.0)
    assert figs["ic_vab_q_guess_err_mv"] == pytest.approx((0.9 - 0.918) * 1e3, abs=2.0)
    for n, d in DUTY.items():
        assert start["nodes"][n] == pytest.approx(1.8 * d, abs=2e-3)
        assert figs[f"ic_{n}_v"] == pytest.approx(1.8 * d, abs=2e-3)
    ic = foyl.initial_filter({"vctrl": 1.0}, start)
    assert ".ic v(xtop.xilfd.vbi)=0.54" in ic and ".ic v(xtop.xcq.vab)=0.918" in ic


def test_start_at_rest_probes_again_when_fb_moves_a_ring_cycle(monkeypatch):
    sim, (start, figs) = run_start(monkeypatch, [1.55e-9, 1.55e-9, 1.55e-9])
    assert figs["probes"] == 3
    assert figs["fb_shift_ps"] == pytest.approx(1550.0, abs=1.0)
    assert start["t_fb1"] == pytest.approx(foyl.T_PRE_REST + 9e-9 + 1.55e-9, abs=1e-12)
    with pytest.raises(foyl.spice.SimError):
        run_start(monkeypatch, [1.55e-9, 3.1e-9])
    with pytest.raises(foyl.spice.SimError):      # fb moved between the two probes
        run_start(monkeypatch, [0.0, 1.55e-9])


def test_start_at_rest_refuses_a_detector_busy_from_the_operating_point(monkeypatch):
    with pytest.raises(foyl.spice.SimError, match="not idle"):
        run_start(monkeypatch, [], busy=True)


def test_start_at_rest_refuses_a_dead_detector(monkeypatch):
    """Flip-flops stuck at the operating point (as at tt 320 without PFD_RESET): no dn after fb."""
    with pytest.raises(foyl.spice.SimError, match="no dn"):
        run_start(monkeypatch, [], dead=True)


def test_detector_idle_before_the_first_edge():
    t = np.arange(0, 100e-9, 10e-12)
    low, up = np.zeros_like(t), np.where(t > 90e-9, 1.8, 0.0)
    assert foyl.detector_idle(t, up, low, 0.9, 90e-9)
    assert not foyl.detector_idle(t, up, low, 0.9, 95e-9)
    assert not foyl.detector_idle(t, low, np.full_like(t, 1.8), 0.9, 50e-9)


def test_running_values_refuse_a_missing_or_broken_node():
    t = np.arange(0, 100e-9, 10e-12)
    w = {n: np.full_like(t, 0.9) for n, _node, _src in foyl.REST_NODES}
    assert foyl.running_values(t, w, 90e-9)["vab_q"] == pytest.approx(0.9)
    with pytest.raises(foyl.spice.SimError):
        foyl.running_values(t, {k: v for k, v in w.items() if k != "vbq"}, 90e-9)
    bad = dict(w, va_i=np.where(t > 80e-9, np.nan, 0.9))
    with pytest.raises(foyl.spice.SimError):
        foyl.running_values(t, bad, 90e-9)
    with pytest.raises(foyl.spice.SimError):      # the period before fb is not inside the run
        foyl.running_values(t, w, 20e-9)


def test_ring_frequency_from_a_sine_and_too_few_cycles():
    t = np.arange(0, 100e-9, 20e-12)
    d = np.sin(2 * np.pi * 723.4e6 * t + 0.3)
    assert foyl.ring_frequency(t, d, 40e-9) == pytest.approx(723.4e6, rel=2e-6)
    with pytest.raises(foyl.spice.SimError):
        foyl.ring_frequency(t, d, 80e-9)
    with pytest.raises(foyl.spice.SimError):      # a stopped ring
        foyl.ring_frequency(t, np.zeros_like(t), 40e-9)


def test_rest_pulse_where_a_cycle_leaves_no_charge():
    # 20 uA on up - dn, no charge at 33 ps
    pe, g = foyl.rest_pulse(20e-12, 20e-6 * -13e-12, 40e-12, 20e-6 * 7e-12, 20e-6)
    assert pe == pytest.approx(33e-12) and g == pytest.approx(20e-6)
    with pytest.raises(foyl.spice.SimError):      # a charge that moves at a fifth of the pump's
        foyl.rest_pulse(20e-12, 0.0, 40e-12, 0.08e-15, 20e-6)
    with pytest.raises(foyl.spice.SimError):      # or the wrong way
        foyl.rest_pulse(20e-12, 0.0, 40e-12, -0.4e-15, 20e-6)
    with pytest.raises(foyl.spice.SimError):      # the probes too close
        foyl.rest_pulse(20e-12, 0.0, 22e-12, 0.04e-15, 20e-6)
    with pytest.raises(foyl.spice.SimError):
        foyl.rest_pulse(20e-12, np.nan, 40e-12, 0.4e-15, 20e-6)


def test_probe_slope_is_the_secant_and_refuses_what_it_cannot_decide():
    assert foyl.probe_slope(-5e-12, -2e-12, 20e-12, 28e-12) == pytest.approx(1.2)
    with pytest.raises(foyl.spice.SimError):      # too close for a secant
        foyl.probe_slope(10e-12, 12e-12, 11e-12, 13e-12)
    with pytest.raises(foyl.spice.SimError):      # outside the slope's range
        foyl.probe_slope(0.0, 0.0, 10e-12, 30e-12)
    with pytest.raises(foyl.spice.SimError):
        foyl.probe_slope(0.0, np.nan, 10e-12, 12e-12)
