"""Known answers of the noise model: integration, the ring's ISF sum, kicks and the regulator."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import noise  # noqa: E402
from spice import SimError  # noqa: E402


def test_integral_of_flat_and_1_over_f2():
    f = np.logspace(4, np.log10(2e7), 2000)
    assert noise.integrate(f, np.full_like(f, 1e-12)) == pytest.approx(1e-12 * (2e7 - 1e4), rel=1e-4)
    a = 1e-3
    assert noise.integrate(f, a / f ** 2) == pytest.approx(a * (1 / 1e4 - 1 / 2e7), rel=1e-4)


def test_jitter_of_a_known_phase_variance():
    # 0.01 rad rms at 400 MHz is 0.01 / (2 pi 400e6) = 3.979 ps
    assert noise.jitter_s(1e-4, 400e6) == pytest.approx(3.979e-12, rel=1e-3)


def test_integration_band_must_be_covered():
    f = np.logspace(5, 7, 100)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones_like(f))
    with pytest.raises(ValueError):
        noise.integrate(np.logspace(4, 8, 100), np.full(100, np.nan))


def test_ring_sum_of_white_noise_with_a_flat_isf():
    """Gamma' flat at g (rad/C), white S at every node: S_phi = 6 g^2 S / (2 pi f)^2."""
    g, s = 2e13, 1e-22
    x = np.arange(24) / 24
    xn = np.arange(12) / 12
    fn = np.logspace(3, 9, 61)
    s_node = np.full((12, 61), s)
    f = np.logspace(4, 7, 31)
    got = noise.ring_sphi(f, x, np.full(24, g), xn, s_node, s_node, fn)
    np.testing.assert_allclose(got, 6 * g ** 2 * s / (2 * np.pi * f) ** 2, rtol=1e-9)


def test_ring_flicker_needs_a_dc_isf():
    """A sine ISF (no dc) does not upconvert flicker that is the same at every phase."""
    x = np.arange(48) / 48
    xn = np.arange(12) / 12
    fn = np.logspace(3, 9, 61)
    s_node = np.tile(1e-22 * (1 + 1e6 / fn), (12, 1))
    f = np.logspace(4, 7, 31)
    sine = noise.ring_sphi(f, x, 1e13 * np.sin(2 * np.pi * x), xn, s_node, s_node, fn)
    dc = noise.ring_sphi(f, x, np.full(48, 1e13 / math.sqrt(2)), xn, s_node, s_node, fn)
    white = 6 * 0.5e26 * 1e-22 * (1 + 1e6 / 1e9) / (2 * np.pi * f) ** 2
    np.testing.assert_allclose(sine, white, rtol=1e-6)
    assert np.all(dc[:3] > 20 * sine[:3])


def test_isf_from_synthetic_kicks():
    """A sine wave whose phase jumps by 0.02 sin(2 pi x + 0.3) at each kick."""
    f0 = 800e6
    t_ring = 1 / f0
    n = 24
    kicks = [20.1e-9 + k * (6 + 1 / n) * t_ring for k in range(n)]
    t = np.arange(0, kicks[-1] + 8 * t_ring, t_ring / 200)
    phase = 2 * np.pi * f0 * t
    want = []
    acc = 0.0
    for tk in kicks:
        xk = (f0 * tk + acc / (2 * np.pi)) % 1.0      # the kick's place in the shifted cycle
        d = 0.02 * np.sin(2 * np.pi * xk + 0.3)
        want.append((xk, d))
        acc += d
        phase = phase + d * (t >= tk)
    v = np.sin(phase)
    x, dphi, period = measure.isf_from_wave(t, v, kicks, t_ring)
    order = np.argsort([w[0] for w in want])
    np.testing.assert_allclose(x, [want[i][0] for i in order], atol=1e-3)
    np.testing.assert_allclose(dphi, [want[i][1] for i in order], atol=4e-4)
    assert period == pytest.approx(t_ring, rel=1e-4)


def test_isf_needs_zeros_round_each_kick():
    t = np.linspace(0, 5e-9, 1000)
    with pytest.raises(SimError):
        measure.isf_from_wave(t, np.sin(2 * np.pi * 8e8 * t), [4.9e-9], 1.25e-9)


def test_regulator_crossover_and_margin_from_its_closed_loop():
    """A = wu / (s (1 + s / wu)): |A| = 1 at x^2 (1 + x^2) = 1, x = 0.786 wu, margin
    90 - atan(0.786) = 51.83 deg; the bench sees only H = A / (1 + A)."""
    fu = 30e6
    f = np.logspace(4, 9, 400)
    s = 2j * np.pi * f
    wu = 2 * np.pi * fu
    a = wu / (s * (1 + s / wu))
    fc, pm = measure.reg_loop_gain(f, a / (1 + a))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert fc == pytest.approx(x * fu, rel=0.005)
    assert pm == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)


def test_regulator_garbled_response_raises():
    f = np.logspace(4, 9, 10)
    with pytest.raises(ValueError):
        measure.reg_loop_gain(f, np.full(10, np.nan + 0j))
    with pytest.raises(ValueError):
        measure.reg_loop_gain(f[::-1], np.ones(10) * 0.5)


def test_psd_outside_its_span_raises():
    with pytest.raises(ValueError):
        noise.loglog(np.array([1e2]), np.logspace(3, 9, 7), np.ones(7))
    with pytest.raises(ValueError):
        noise.loglog(np.array([1e4]), np.logspace(3, 9, 7), np.zeros(7))
