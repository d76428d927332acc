"""Known answers of the loop model: bandwidth, margin and the phase-step response."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402

F_FLAT = np.logspace(3, 9, 61)


def flat(**kw):
    """A loop with a flat regulator (Kreg = 1) and the given blocks."""
    p = {"icp": 20e-6, "r": 8e3, "c1": 40e-12, "c2": 40e-18, "kvco": 2e9,
         "kreg_f": F_FLAT, "kreg_h": np.ones_like(F_FLAT, complex), "n": 20}
    p.update(kw)
    return p


def hand_crossover(p):
    """C2 -> 0: |G| = K sqrt(1 + (w tau)^2) / w^2 with K = Icp Kvco / (N C1), tau = R C1,
    so w^4 = K^2 (1 + w^2 tau^2) and the margin is atan(w tau)."""
    k = p["icp"] * p["kvco"] / (p["n"] * p["c1"])
    tau = p["r"] * p["c1"]
    w2 = (k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2
    w = math.sqrt(w2)
    return w / (2 * math.pi), math.degrees(math.atan(w * tau))


def test_bandwidth_margin_by_hand():
    p = flat()
    fc_h, pm_h = hand_crossover(p)            # 2.593 MHz, 79.14 deg
    assert fc_h == pytest.approx(2.593e6, rel=1e-3)
    fc, pm = loop.bandwidth_margin(p, delay=False)
    assert fc == pytest.approx(fc_h, rel=0.005)
    assert pm == pytest.approx(pm_h, abs=0.3)


def test_sampling_delay_costs_w_t_over_2():
    p = flat()
    fc_h, pm_h = hand_crossover(p)
    fc, pm = loop.bandwidth_margin(p, delay=True)
    cost = math.degrees(2 * math.pi * fc_h * loop.TREF / 2)    # 11.67 deg
    assert fc == pytest.approx(fc_h, rel=0.005)
    assert pm == pytest.approx(pm_h - cost, abs=0.3)


def test_bandwidth_scales_with_pump():
    fc1, _ = loop.bandwidth_margin(flat(icp=10e-6), delay=False)
    fc2, _ = loop.bandwidth_margin(flat(icp=40e-6), delay=False)
    assert 2.5 < fc2 / fc1 < 4.5            # near R-dominated: ~ Icp, never a factor 2 off


def test_regulator_pole_costs_phase():
    h = 1 / (1 + 1j * F_FLAT / 20e6)
    _, pm0 = loop.bandwidth_margin(flat(), delay=False)
    _, pm1 = loop.bandwidth_margin(flat(kreg_h=h), delay=False)
    fc, _ = loop.bandwidth_margin(flat(), delay=False)
    assert pm0 - pm1 == pytest.approx(math.degrees(math.atan(fc / 20e6)), abs=0.3)


def hand_step(a, step, n):
    """A pure integrating filter (C = C1 + C2) and short pulses: the pump's charge Icp pe_k
    moves vctrl by Icp pe_k / C, which advances each later fb edge by Kvco dv T^2 / N a cycle:
        pe_(k+1) = pe_k - a sum_(j<=k) pe_j,   a = Kvco Icp T^2 / (N C),  pe_0 = -step."""
    pe = [-step]
    acc = 0.0
    for _ in range(n - 1):
        acc += pe[-1]
        pe.append(pe[-1] - a * acc)
    return np.array(pe)


def test_step_response_by_hand():
    c1, c2, n, icp = 10e-12, 1e-12, 20, 20e-6
    a = 0.2
    kv = a * n * (c1 + c2) / (icp * loop.TREF ** 2)
    w0 = 2 * np.pi * 500e6                 # a regulator far faster than the reference
    p = flat(r=10.0, c1=c1, c2=c2, kvco=kv, icp=icp, kreg_fit=(1.0, 0.0, 1.4 / w0, 1 / w0 ** 2))
    step = 0.1e-9
    pe = loop.step_error_per_cycle(p, step, 6)
    hand = hand_step(a, step, 6)          # -100, -80, -44, -6.4, 24.3, 42.8 ps
    assert hand[2] == pytest.approx(-44e-12, rel=1e-6)
    assert pe[0] == pytest.approx(-step, rel=1e-3)          # ref late: fb leads, dn pulses
    np.testing.assert_allclose(pe, hand, atol=0.02 * step)


def test_step_sign_follows_the_step():
    p = flat(c2=0.7e-12)
    late = loop.step_error_per_cycle(p, 1e-9, 4)
    early = loop.step_error_per_cycle(p, -1e-9, 4)
    assert late[0] == pytest.approx(-1e-9, rel=1e-3)      # dn ends on the fixed ref edge
    assert 0.9e-9 < early[0] < 1e-9                      # up ends on fb, pulled in by the pulse
    assert np.all(np.sign(late[:3]) == -1) and np.all(np.sign(early[:3]) == 1)


def hand_step_limited(a, step, n, lim):
    """hand_step with the detector's pulse limit: the charge a cycle is Icp clip(e_k, -lim, lim),
        e_(k+1) = e_k - a sum_(j<=k) clip(e_j),   pe_k = clip(e_k),   e_0 = -step."""
    e = [-step]
    acc = 0.0
    for _ in range(n - 1):
        acc += np.clip(e[-1], -lim, lim)
        e.append(e[-1] - a * acc)
    e = np.array(e)
    return np.clip(e, -lim, lim), e


def integrating(a=0.2):
    c1, c2, n, icp = 10e-12, 1e-12, 20, 20e-6
    kv = a * n * (c1 + c2) / (icp * loop.TREF ** 2)
    w0 = 2 * np.pi * 500e6
    return flat(r=10.0, c1=c1, c2=c2, kvco=kv, icp=icp, kreg_fit=(1.0, 0.0, 1.4 / w0, 1 / w0 ** 2))


def test_pulse_limit_by_hand():
    """A 1 ns step past a 0.4 ns limit: the pulse sits at the limit while the edges close in,
    and the edges close in more slowly than without the limit."""
    p = integrating(a=0.05)
    lim = 0.4e-9
    pe, ee = loop.step_error_per_cycle({**p, "pfd_lim_up": lim, "pfd_lim_dn": lim}, 1e-9, 8,
                                       edges=True)
    hpe, hee = hand_step_limited(0.05, 1e-9, 8, lim)
    assert pe[0] == pytest.approx(-lim, rel=1e-3)          # the pulse, not the step
    assert ee[0] == pytest.approx(-1e-9, rel=1e-3)         # the edges, the step
    np.testing.assert_allclose(ee, hee, atol=0.02e-9)
    np.testing.assert_allclose(pe, hpe, atol=0.02e-9)
    assert np.all(pe[:4] == pytest.approx(-lim, rel=1e-3))
    free = loop.step_error_per_cycle(p, 1e-9, 8)
    assert abs(ee[3]) > abs(free[3]) + 0.1e-9            # the limit slows the correction


def test_pulse_limit_off_and_far_is_the_unlimited_loop():
    p = integrating()
    free, free_ee = loop.step_error_per_cycle(p, 0.1e-9, 6, edges=True)
    far = loop.step_error_per_cycle({**p, "pfd_lim_up": 5e-9, "pfd_lim_dn": 5e-9}, 0.1e-9, 6)
    np.testing.assert_allclose(far, free, atol=1e-15)
    np.testing.assert_allclose(free_ee, free, atol=1e-13)   # unlimited: the pulse is the error


def test_pulse_limit_factor_two_and_side():
    """Each side has its own limit; halving it halves the first pulse, a step smaller than it
    passes whole."""
    p = flat(c2=0.7e-12)
    lp = {**p, "pfd_lim_up": 0.3e-9, "pfd_lim_dn": 0.6e-9}
    late = loop.step_error_per_cycle(lp, 1e-9, 3)
    early = loop.step_error_per_cycle(lp, -1e-9, 3)
    half = loop.step_error_per_cycle({**lp, "pfd_lim_dn": 0.3e-9}, 1e-9, 3)
    small = loop.step_error_per_cycle(lp, 0.2e-9, 3)
    assert late[0] == pytest.approx(-0.6e-9, rel=1e-3)      # ref late: dn, its limit
    assert early[0] == pytest.approx(0.3e-9, rel=1e-3)      # ref early: up, its limit
    assert half[0] == pytest.approx(-0.3e-9, rel=1e-3)
    assert small[0] == pytest.approx(-0.2e-9, rel=1e-3)
    with pytest.raises(ValueError):
        loop.step_error_per_cycle({**p, "pfd_lim_up": 0.0, "pfd_lim_dn": 1e-9}, 1e-9, 3)


def hand_step_switching(a, step, n, lim, e_rest):
    """hand_step_limited with the pump's switching charge q_sw = -Icp e_rest a cycle: the charge
    a cycle is Icp (clip(e_k) - e_rest), the loop rests at e_rest and steps from it."""
    e = [e_rest - step]
    acc = 0.0
    for _ in range(n - 1):
        acc += np.clip(e[-1], -lim, lim) - e_rest
        e.append(e[-1] - a * acc)
    e = np.array(e)
    return np.clip(e, -lim, lim), e


def test_switching_charge_rests_the_loop_off_zero():
    """With q_sw the loop starts at its own rest, e_rest = -q_sw / Icp, and stays there: the
    pulse of e_rest cancels q_sw in every cycle (no drift), on pulses and on edges."""
    p = integrating(a=0.05)
    lp = {**p, "pfd_lim_up": 0.4e-9, "pfd_lim_dn": 0.4e-9}
    for e_rest in (40e-12, -25e-12):
        q = -p["icp"] * e_rest
        assert loop.rest_error({**lp, "q_sw": q}) == pytest.approx(e_rest, rel=1e-12)
        pe, ee = loop.step_error_per_cycle({**lp, "q_sw": q}, 0.0, 8, edges=True)
        np.testing.assert_allclose(pe, e_rest, atol=0.05e-12)
        np.testing.assert_allclose(ee, e_rest, atol=0.05e-12)
    assert loop.rest_error(lp) == 0.0


def test_switching_charge_step_by_hand():
    """A 1 ns step from the rest of q_sw = -Icp x 40 ps: the first edge error is 40 ps - 1 ns,
    and the clipped cycles move Icp (lim + 40 ps) a cycle, as the hand recursion says; without
    q_sw the model closes more slowly (the cause at ff)."""
    a, lim, e_rest = 0.05, 0.4e-9, 40e-12
    p = {**integrating(a=a), "pfd_lim_up": lim, "pfd_lim_dn": lim}
    pe, ee = loop.step_error_per_cycle({**p, "q_sw": -p["icp"] * e_rest}, 1e-9, 8, edges=True)
    hpe, hee = hand_step_switching(a, 1e-9, 8, lim, e_rest)
    assert ee[0] == pytest.approx(e_rest - 1e-9, rel=1e-3)
    np.testing.assert_allclose(ee, hee, atol=0.02e-9)
    np.testing.assert_allclose(pe, hpe, atol=0.02e-9)
    free_pe, free_ee = loop.step_error_per_cycle(p, 1e-9, 8, edges=True)
    # three clipped cycles, each e_rest more charge: a e_rest (1 + 2 + 3) = 12 ps more closed
    assert (ee[3] - ee[0]) - (free_ee[3] - free_ee[0]) == pytest.approx(6 * a * e_rest, abs=3e-12)


@pytest.mark.parametrize("q", [float("nan"), float("inf"), -20e-6 * 0.5e-9, 20e-6 * 0.5e-9])
def test_switching_charge_garbled_or_past_the_limit_raises(q):
    p = {**integrating(), "pfd_lim_up": 0.4e-9, "pfd_lim_dn": 0.4e-9, "q_sw": q}
    with pytest.raises(ValueError):
        loop.step_error_per_cycle(p, 1e-9, 4)


def test_step_err_pct():
    assert loop.step_err_pct([-1e-9, -0.5e-9], [-1e-9, -0.4e-9]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        loop.step_err_pct([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(ValueError):
        loop.step_err_pct([1e-9, float("nan")], [1e-9, 1e-9])


def test_regulator_fit_recovers_a_known_response():
    f = np.logspace(4, 9, 101)
    w0, q = 2 * np.pi * 60e6, 0.8
    s = 2j * np.pi * f
    h = 0.99 / (1 + s / (w0 * q) + (s / w0) ** 2)
    k0, a1, b1, b2 = loop.fit_kreg(f, h)
    assert k0 == pytest.approx(0.99, rel=0.01)
    assert b2 == pytest.approx(1 / w0 ** 2, rel=0.05)
    assert b1 == pytest.approx(1 / (w0 * q), rel=0.05)


@pytest.mark.parametrize("bad", [
    {"icp": None}, {"r": float("nan")}, {"c1": -1e-12}, {"kvco": 0.0},
    {"kreg_f": F_FLAT[:3], "kreg_h": np.ones(3)},
    {"kreg_h": np.full(61, np.nan + 0j)}])
def test_garbled_input_raises(bad):
    p = flat(**bad)
    if bad.get("icp", 1) is None:
        del p["icp"]
    with pytest.raises(ValueError):
        loop.bandwidth_margin(p)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        loop.bandwidth_margin(flat(icp=1e-15))
