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


def test_reference_steps_after_the_cycles_in_lock():
    pwl = foyl.ref_source(100e-9, 100e-9 + 8 * TREF)
    pts = pwl[4:-1].split()
    times = [float(x) for x in pts[0::2]]
    levels = pts[1::2]
    rises = [times[i] for i in range(1, len(times)) if levels[i] != "0" and levels[i - 1] == "0"]
    gaps = np.diff(rises)
    k = foyl.K_LOCK
    assert rises[0] == pytest.approx(100e-9 + 50e-12)
    assert np.allclose(gaps[:k - 1], TREF)
    assert gaps[k - 1] == pytest.approx(TREF + foyl.STEP_NS * 1e-9)     # the step, late
    assert np.allclose(gaps[k:], TREF)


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
    successive probes), up high from ref to fb and dn for a 300 ps reset, the filter flat."""

    def __init__(self, t_fb, moves):
        self.cond = {"vdd": 1.8}
        self.dir = Path("/nonexistent")
        self.t_fb, self.moves, self.probes, self.t_ref0 = t_fb, list(moves), 0, None

    def run(self, name, body, levels=(), netlist=None):
        self.probes += 1
        self.fb_now = self.t_fb + (self.moves.pop(0) if self.moves else 0.0)
        return {}


def fake_waves(sim):
    def read(path, names):
        t = np.arange(0, sim.t_ref0 + 20e-9, 1e-12)
        ref_x = sim.t_ref0 + 25e-12
        step = lambda x: (t >= x).astype(float) * 1.8
        w = {"time": t, "ref": step(ref_x), "fb": step(sim.fb_now),
             "up": step(ref_x) - step(sim.fb_now + 300e-12), "dn": step(sim.fb_now) - step(sim.fb_now + 300e-12),
             "vctrl": np.full_like(t, 1.0), "v1": np.full_like(t, 1.0)}
        return {k: w[k] for k in ["time"] + list(names)}
    return read


def run_start(monkeypatch, moves):
    t_fb = foyl.T_PRE + 9e-9
    sim = FakeSim(t_fb, moves)
    monkeypatch.setattr(foyl, "first_fb", lambda *a, **k: (t_fb, 1.0, 1.0))

    def deck(band, trim, lk, rate, icode, t_ref0, *a, **k):
        sim.t_ref0 = t_ref0
        return ""
    monkeypatch.setattr(foyl, "loop_deck", deck)
    monkeypatch.setattr(foyl.waves, "read_wrdata", fake_waves(sim))
    settled = {"vctrl": 1.0, "v1": 1.0, "pe_rest": 30e-12}
    return sim, foyl.start_at_rest(sim, 1, 3, {"vctrl": 1.0}, 320, 1, settled, 45e-12, 0.6e-12, "t")


def test_start_at_rest_places_the_reference_for_the_rest(monkeypatch):
    """fb on its aligned edge: the probe reads fb - ref = the guess (30 - 35 = -5 ps) and up - dn =
    fb - ref, so the reference moves to make up - dn the rest, 30 ps; no charge, one probe."""
    sim, (start, figs) = run_start(monkeypatch, [0.0])
    assert figs["probes"] == 1 and sim.probes == 1
    assert figs["probe_ee_ps"] == pytest.approx(-5.0, abs=1.5)
    assert figs["dq_enable_fc"] == pytest.approx(0.0, abs=1e-9)
    assert start["e_rest"] == pytest.approx(30e-12, abs=1.5e-12)


def test_start_at_rest_probes_again_when_fb_moves_a_ring_cycle(monkeypatch):
    sim, (start, figs) = run_start(monkeypatch, [1.55e-9, 1.55e-9])
    assert figs["probes"] == 2
    assert figs["fb_shift_ps"] == pytest.approx(1550.0, abs=1.0)
    assert start["t_fb1"] == pytest.approx(foyl.T_PRE + 9e-9 + 1.55e-9, abs=1e-12)
    with pytest.raises(foyl.spice.SimError):
        run_start(monkeypatch, [1.55e-9, 3.1e-9])
