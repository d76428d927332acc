"""Known answers for the loop bench's measurements (model/foyl.py): lock from edges (R18),
phase error per cycle (R7), quadrature, the sign of the correction, the behavioural fit."""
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


def test_correction_sign():
    # fb early by 1 ns: dn wide (pe < 0); the error must move toward zero (overshoot allowed)
    assert foyl.correction_sign([-1e-9, -0.9e-9, -0.4e-9, 0.1e-9]) == 1
    assert foyl.correction_sign([1e-9, 0.8e-9, 0.2e-9]) == 1
    # the wrong way: the error grows, or the first cycle moves away
    assert foyl.correction_sign([-1e-9, -1.1e-9, -1.3e-9]) == 0
    assert foyl.correction_sign([-1e-9, -1.05e-9, -0.5e-9]) == 0
    assert foyl.correction_sign([1e-9, 1.2e-9, 1.4e-9]) == 0
    with pytest.raises(ValueError):
        foyl.correction_sign([0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        foyl.correction_sign([-1e-9, np.nan, 0.0])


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
