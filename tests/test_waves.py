"""Known answers for benches/waves.py: crossings, high time, period, drift, duty."""
import numpy as np
import pytest

import waves


def square(t, period, duty, delay=0.0, edge=20e-12, vdd=1.8):
    """A trapezoid clock: rising at delay + k*period, high for duty*period."""
    ph = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(ph / edge, 0, 1) * (ph < high) + np.clip(1 - (ph - high) / edge, 0, 1) * (ph >= high)
    return vdd * v


T = np.arange(0, 100e-9, 5e-12)


def test_crossings_rising_and_falling_at_known_times():
    v = square(T, 10e-9, 0.3, delay=1e-9)
    r = waves.crossings(T, v, 0.9, True)
    f = waves.crossings(T, v, 0.9, False)
    assert np.allclose(r[:3], [1e-9 + 10e-12, 11e-9 + 10e-12, 21e-9 + 10e-12], atol=1e-13)
    assert np.allclose(f[:2], [4e-9 + 10e-12, 14e-9 + 10e-12], atol=1e-13)


def test_high_time_and_duty_catch_a_swapped_edge():
    v = square(T, 10e-9, 0.3, delay=1e-9)
    assert waves.high_time(T, v, 0.9, 0, 10e-9) == pytest.approx(3e-9, abs=1e-12)
    assert waves.duty(T, v, 0.9, 0, 100e-9) == pytest.approx(30.0, abs=0.01)
    # the complement reads 70 %, never 30 %: a swapped edge shows
    assert waves.duty(T, 1.8 - v, 0.9, 0, 100e-9) == pytest.approx(70.0, abs=0.01)


def test_mean_period_and_its_short_input():
    e = 1e-9 + 2.5e-9 * np.arange(20)
    assert waves.mean_period(e) == pytest.approx(2.5e-9, rel=1e-9)
    assert np.isnan(waves.mean_period(e[:2]))


def test_phase_drift_locked_and_beating():
    per = 2.5e-9
    locked = 0.3e-9 + per * np.arange(100)
    beat = 0.3e-9 + per * 1.01 * np.arange(100)          # 1 % slow: a whole turn in 100 cycles
    assert waves.phase_drift_turns(locked, per) == pytest.approx(0.0, abs=1e-9)
    assert waves.phase_drift_turns(beat, per) == pytest.approx(0.99, abs=0.011)


def test_read_wrdata_rejects_a_garbled_file(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(p, ["a"])
    with pytest.raises(OSError):
        waves.read_wrdata(tmp_path / "missing.dat", ["a"])
