"""Known answers for the converter-alone mismatch bench's measurements (benches/cml2cmos_mm.py)."""
import math

import numpy as np
import pytest

import cml2cmos_mm as mm

F = 400e6
W = 2 * np.pi * F


def uneven_time(t_stop, step, seed=3):
    """Time points like a simulator's: uneven steps around a mean step."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.3, 1.7, int(1.2 * t_stop / step))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t[t <= t_stop]


def clock(t, rise_deg, fall_deg, vdd=1.8):
    """A clock whose rising edge lags the input's rising zero crossing by rise_deg and whose
    falling edge lags the input's falling crossing by fall_deg."""
    ph = np.mod(t * F * 360.0, 360.0)
    return vdd * ((np.mod(ph - rise_deg, 360.0) < 180.0 + fall_deg - rise_deg)).astype(float)


def test_phasor_of_a_known_tone_on_uneven_samples():
    t = uneven_time(60e-9, 4e-12)
    x = 3.0 * np.cos(W * t + 0.4) + 0.5 + 0.7 * np.cos(2 * W * t - 1.0)
    X = mm.phasor(t, x, F, 20e-9, 60e-9)
    assert abs(X) == pytest.approx(3.0, rel=2e-3)
    assert np.angle(X) == pytest.approx(0.4, abs=2e-3)
    X2 = mm.phasor(t, x, 2 * F, 20e-9, 60e-9)
    assert abs(X2) == pytest.approx(0.7, rel=2e-3)
    assert np.angle(X2) == pytest.approx(-1.0, abs=3e-3)


def test_admittance_of_a_capacitor_and_a_resistor():
    t = uneven_time(60e-9, 2e-12)
    c, g = 15e-15, 5e-6
    v = 0.128 * np.sin(W * t)
    i = c * 0.128 * W * np.cos(W * t) + g * v
    y = mm.admittance(t, i, v, F, 20e-9, 60e-9)
    assert y.imag / W == pytest.approx(c, rel=3e-3)
    assert y.real == pytest.approx(g, rel=3e-2)


def test_admittance_without_a_tone_is_not_a_number():
    t = uneven_time(60e-9, 5e-12)
    y = mm.admittance(t, np.zeros_like(t), np.zeros_like(t), F, 20e-9, 60e-9)
    assert math.isnan(y.real)
    assert math.isnan(mm.phasor(t, np.ones_like(t), F, 20e-9, 21e-9).real)   # under one period


def test_edge_delays_in_degrees():
    t = np.arange(0, 60e-9, 1e-12)
    o = clock(t, 66.0, 72.0)
    r = mm.edge_delays_deg(t, o, 0.9, F, 20e-9, 60e-9, True)
    f = mm.edge_delays_deg(t, o, 0.9, F, 20e-9, 60e-9, False)
    assert r.size >= 15 and f.size >= 15
    assert r.mean() == pytest.approx(66.0, abs=0.2)
    assert f.mean() == pytest.approx(72.0, abs=0.2)


def run_judge(outputs, t):
    """judge() on instances with given outputs, ideal inputs and a flat 100 uA supply current."""
    cols = {"v(ip0)": 0.75 + 0.128 * np.sin(W * t), "v(in0)": 0.75 - 0.128 * np.sin(W * t),
            "v(c2)": np.full_like(t, 0.75)}
    for k, o in enumerate(outputs):
        cols[f"v(o{k})"] = o
        cols[f"i(vp{k})"] = -15e-15 * 0.128 * W * np.cos(W * t)
        cols[f"i(vn{k})"] = 15e-15 * 0.128 * W * np.cos(W * t)
        cols[f"i(vdd{k})"] = np.full_like(t, -100e-6)
    return mm.judge(t, cols, len(outputs), F, 1.8, 0.0, 20e-9, 60e-9)


def test_judge_duty_delay_power_and_input_load():
    t = np.arange(0, 60e-9, 1e-12)
    res = run_judge([clock(t, 60.0, 60.0), clock(t, 60.0, 69.0)], t)
    assert res[0]["duty"] == pytest.approx(50.0, abs=0.1)
    assert res[1]["duty"] == pytest.approx(50.0 + 9.0 / 3.6, abs=0.1)   # 9 degrees later fall
    assert res[1]["rise"] == pytest.approx(60.0, abs=0.2)
    assert res[0]["power"] == pytest.approx(100e-6 * 1.8 + 10e-6 * 1.8, rel=1e-6)
    for key in ("y_p", "y_n"):
        assert res[0][key].imag / W == pytest.approx(15e-15, rel=3e-3)


def test_judge_refuses_an_output_that_does_not_toggle():
    t = np.arange(0, 60e-9, 1e-12)
    with pytest.raises(mm.BenchError):
        run_judge([clock(t, 60.0, 60.0), np.full_like(t, 1.8)], t)


def test_judge_refuses_edges_that_wrap_around_the_cycle():
    t = np.arange(0, 60e-9, 1e-12)
    o = clock(t, 60.0, 60.0)
    late = clock(t, 359.9, 359.9)
    # one instance whose edges sit at the input's crossing: some read 0, some 360 degrees
    jitter = np.where(np.mod(np.floor(t * F), 2) == 0, 0.0, 1.0)
    wrapped = np.where(jitter > 0, clock(t, 0.3, 0.3), late)
    with pytest.raises(mm.BenchError):
        run_judge([o, wrapped], t)


def test_out_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(mm.BenchError):
        mm.out("delay_sigma_deg", float("nan"))
