"""Known answers for the obuf bench's least pulse (benches/obuf_pulse.py)."""
import numpy as np
import pytest

import obuf_pulse

T = np.arange(0, 300e-9, 5e-12)


def clock(period, duty, delay):
    return 1.8 * (np.mod(T - delay, period) < duty * period)


def test_least_pulse_over_both_outputs_in_both_orders():
    good = clock(2.5e-9, 0.5, 0.1e-9)
    runt = good.copy()
    runt[(T > 200.6e-9) & (T < 200.9e-9)] = 0.0      # a 0.3 ns low runt inside a high time
    a = obuf_pulse.least_pulse_pct(T, [good, runt], 0.9)
    b = obuf_pulse.least_pulse_pct(T, [runt, good], 0.9)
    assert a == b
    assert a == pytest.approx(0.3e-9 / 2.5e-9 * 100, abs=0.5)   # the shorter side of the split


def test_before_t_from_is_not_judged():
    good = clock(2.5e-9, 0.5, 0.1e-9)
    early = good.copy()
    early[(T > 50e-9) & (T < 50.2e-9)] = 0.0
    assert obuf_pulse.least_pulse_pct(T, [early], 0.9) == pytest.approx(50.0, abs=0.3)


def test_a_dead_output_fails():
    with pytest.raises(ValueError):
        obuf_pulse.least_pulse_pct(T, [np.zeros_like(T)], 0.9)
