"""Known answers of the spur bench's arithmetic (benches/spur.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402

FREF = 40e6


def record(amp, slope=2e3, offset=1.0, cycles=10, phase=0.3, step_ps=37.0):
    """A sine of amp volts at 40 MHz on a ramp (V/s), sampled on an uneven grid as ngspice is."""
    rng = np.random.default_rng(7)
    n = int(cycles / FREF / (step_ps * 1e-12))
    t = np.sort(rng.uniform(0, cycles / FREF, n))
    t[0], t[-1] = 0.0, cycles / FREF
    v = offset + slope * t + amp * np.sin(2 * np.pi * FREF * t + phase)
    return t, v


def test_sine_on_ramp_gives_its_amplitude():
    t, v = record(1e-4)
    assert spur.tone_amplitude(t, v, FREF) == pytest.approx(1e-4, rel=1e-3)


def test_sine_on_ramp_gives_the_known_dbc():
    # Kvco 1 GHz/V, 100 uV at 40 MHz: beta = 1e9 * 1e-4 / 40e6 = 2.5e-3, spur = 20 log10(1.25e-3)
    t, v = record(1e-4)
    dbc = spur.spur_dbc(1e9, spur.tone_amplitude(t, v, FREF))
    assert dbc == pytest.approx(20 * math.log10(1.25e-3), abs=0.01)
    assert dbc == pytest.approx(-58.06, abs=0.01)


def test_harmonics_do_not_move_the_fundamental():
    t, v = record(1e-4)
    v = v + 3e-4 * np.sin(2 * np.pi * 2 * FREF * t) + 2e-4 * np.cos(2 * np.pi * 3 * FREF * t)
    assert spur.tone_amplitude(t, v, FREF) == pytest.approx(1e-4, rel=1e-3)


def test_twice_the_amplitude_is_six_db():
    t, v1 = record(1e-4)
    _, v2 = record(2e-4)
    d1 = spur.spur_dbc(1e9, spur.tone_amplitude(t, v1, FREF))
    d2 = spur.spur_dbc(1e9, spur.tone_amplitude(t, v2, FREF))
    assert d2 - d1 == pytest.approx(20 * math.log10(2), abs=0.01)


def test_twice_the_gain_is_six_db():
    assert spur.spur_dbc(2e9, 1e-4) - spur.spur_dbc(1e9, 1e-4) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amp", [(None, 1e-4), (1e9, None), (float("nan"), 1e-4),
                                       (1e9, float("nan")), (0.0, 1e-4), (1e9, 0.0), (-1e9, 1e-4)])
def test_missing_or_bad_input_raises(kvco, amp):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(kvco, amp)


def test_a_record_too_short_raises():
    t, v = record(1e-4, cycles=10)
    m = t < 0.5 / FREF
    with pytest.raises(spur.SpurError):
        spur.tone_amplitude(t[m], v[m], FREF)


def test_an_empty_record_raises():
    with pytest.raises(spur.SpurError):
        spur.tone_amplitude([], [], FREF)


def test_a_nan_sample_raises():
    t, v = record(1e-4)
    v[100] = float("nan")
    with pytest.raises(spur.SpurError):
        spur.tone_amplitude(t, v, FREF)


def test_wide_band_fm_is_refused():
    # beta = 1e9 * 0.01 / 40e6 = 0.25: the narrow-band formula no longer gives the spur
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(1e9, 0.01)


def test_static_phase_of_a_known_offset():
    ref = 5e-9 + np.arange(40) / FREF
    fb = ref + 12e-12
    assert spur.static_phase(ref, fb) == pytest.approx(12e-12, rel=1e-6)
    assert spur.static_phase(ref, ref - 7e-12) == pytest.approx(-7e-12, rel=1e-6)


def test_static_phase_without_edges_raises():
    with pytest.raises(spur.SpurError):
        spur.static_phase(np.arange(5) / FREF, np.arange(5) / FREF)


def test_static_phase_of_an_unlocked_loop_raises():
    ref = np.arange(40) / FREF
    with pytest.raises(spur.SpurError):
        spur.static_phase(ref, ref + 0.4 / FREF)


def test_narrow_pulses_on_uneven_steps_keep_their_area():
    # a 40 ps triangle of 1 mV each cycle, sampled every 1 ns between pulses and every 2 ps on
    # them, as ngspice steps: the fundamental of a narrow pulse train is 2 fref times its area
    per, w, h = 1 / FREF, 40e-12, 1e-3
    t = []
    for k in range(10):
        t0 = k * per
        t += list(t0 + np.arange(0, 10e-9, 1e-9)) + list(t0 + 10e-9 + np.arange(0, w, 2e-12))
        t += list(t0 + 10e-9 + w + np.arange(0, per - 10e-9 - w, 1e-9))
    t = np.array(sorted(set(np.round(np.append(t, 10 * per), 15))))
    ph = (t % per) - 10e-9
    v = np.where((ph >= 0) & (ph <= w), h * (1 - np.abs(ph - w / 2) / (w / 2)), 0.0)
    want = 2 * FREF * h * w / 2 * np.sinc(FREF * w / 2) ** 2
    assert spur.tone_amplitude(t, v, FREF) == pytest.approx(want, rel=0.02)
