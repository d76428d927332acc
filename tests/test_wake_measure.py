"""Known answers for the wake bench's figures (benches/wake.py): per-cycle duty and quadrature
of two square waves, and the wake time from pd's fall to the last cycle outside the limits."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wake  # noqa: E402

VDD = 1.8
T = 2.5e-9


def square(t, start, duty, delay):
    """0..VDD, rising at start + delay + k T, high for duty of the cycle (edges of 20 ps)."""
    ph = ((t - start - delay) % T) / T
    on = t >= start + delay
    v = np.where(ph < duty, VDD, 0.0) * on
    return v


def waves(t_bad_end, duty_bad=0.40, quad_bad=0.0):
    t = np.arange(0, 600e-9, 5e-12)
    start = wake.T_PD + 10e-9
    vi = np.where(t < t_bad_end, square(t, start, duty_bad, 0.0), square(t, start, 0.5, 0.0))
    vq = np.where(t < t_bad_end, square(t, start, 0.5, T / 4 + quad_bad / 360 * T),
                  square(t, start, 0.5, T / 4))
    return t, vi, vq


def test_clean_cycles_read_their_duty_and_quadrature():
    t, vi, vq = waves(0.0)
    rows = wake.cycles(t, vi, vq, VDD)
    inner = rows[2:-2]
    assert len(inner) > 100
    assert all(r[2] == pytest.approx(50, abs=0.3) for r in inner)
    assert all(r[3] == pytest.approx(50, abs=0.3) for r in inner)
    assert all(r[4] == pytest.approx(0, abs=1.0) for r in inner)


def test_wake_time_is_the_end_of_the_last_bad_cycle():
    t_bad = wake.T_PD + 210e-9
    t, vi, vq = waves(t_bad, duty_bad=0.40)
    rows = wake.cycles(t, vi, vq, VDD)
    got = wake.judge(rows, t[-1])
    assert got is not None
    assert got == pytest.approx(t_bad - wake.T_PD, abs=T + 0.1e-9)


def test_a_quadrature_error_alone_delays_the_wake():
    t_bad = wake.T_PD + 300e-9
    t, vi, vq = waves(t_bad, duty_bad=0.5, quad_bad=5.0)
    got = wake.judge(wake.cycles(t, vi, vq, VDD), t[-1])
    assert got == pytest.approx(t_bad - wake.T_PD, abs=T + 0.1e-9)


def test_not_back_by_the_end_gives_no_time():
    t, vi, vq = waves(1.0, duty_bad=0.40)          # bad to the end
    assert wake.judge(wake.cycles(t, vi, vq, VDD), t[-1]) is None


def test_first_back_is_the_start_of_the_first_held_stretch():
    t_bad = wake.T_PD + 210e-9
    t, vi, vq = waves(t_bad, duty_bad=0.40)
    rows = wake.cycles(t, vi, vq, VDD)
    assert wake.first_back(rows) == pytest.approx(t_bad - wake.T_PD, abs=T + 0.1e-9)
    assert wake.first_back(rows[:30]) is None        # never 40 in a row
