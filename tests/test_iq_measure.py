"""Known answers for the iq bench's measurements (benches/iq.py)."""
import numpy as np
import pytest

import iq

TI = 2.5e-9                       # an I period at 400 MHz
I_EDGES = np.arange(11) * TI + 1e-9


def square(t, period, duty, delay=0.0, edge=20e-12, vdd=1.8):
    """A trapezoid clock rising at delay + k*period, high for duty*period."""
    ph = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(ph / edge, 0, 1) * (ph < high) + np.clip(1 - (ph - high) / edge, 0, 1) * (ph >= high)
    return vdd * v


def test_quadrature_of_two_edge_trains_at_a_known_offset():
    late = 3e-12                                  # Q 3 ps after the quarter period: 0.432 deg
    err = iq.quad_errors(I_EDGES, I_EDGES + TI / 4 + late)
    assert len(err) == 10
    assert np.allclose(err, 360 * late / TI, atol=1e-9)
    assert iq.quad_err_deg(I_EDGES, I_EDGES + TI / 4 - late) == pytest.approx(0.432, abs=1e-9)


def test_quadrature_takes_the_worst_cycle_and_each_cycle_its_own_period():
    q = I_EDGES + TI / 4
    q[6] += 10e-12                                # one Q edge late by 1.44 deg
    assert iq.quad_err_deg(I_EDGES, q) == pytest.approx(1.44, abs=1e-9)
    stretched = I_EDGES.copy()
    stretched[4:] += 100e-12                      # one I cycle 100 ps long; Q at its quarter
    q = stretched[:-1] + np.diff(stretched) / 4
    assert iq.quad_err_deg(stretched, q) == pytest.approx(0.0, abs=1e-9)


def test_q_leading_i_is_a_180_degree_error():
    assert iq.quad_err_deg(I_EDGES, I_EDGES - TI / 4 + TI) == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("q", [
    np.delete(I_EDGES + TI / 4, 5),                                  # a Q edge missing
    np.sort(np.append(I_EDGES + TI / 4, I_EDGES[3] + 0.6 * TI)),     # two in one I cycle
    np.array([]),                                                    # no Q at all
])
def test_garbled_q_edges_raise(q):
    with pytest.raises(iq.MeasureError):
        iq.quad_errors(I_EDGES, q)


def test_a_single_i_edge_raises():
    with pytest.raises(iq.MeasureError):
        iq.quad_err_deg(I_EDGES[:1], I_EDGES[:1] + TI / 4)


def test_duty_known_and_garbled():
    t = np.arange(0, 40e-9, 2e-12)
    assert iq.duty_pct(t, square(t, TI, 0.513, 0.3e-9), 0.9, 0, 40e-9) == pytest.approx(51.3, abs=0.01)
    with pytest.raises(iq.MeasureError):
        iq.duty_pct(t, np.full_like(t, 1.8), 0.9, 0, 40e-9)          # a stuck clock
    with pytest.raises(iq.MeasureError):                            # one rising edge: no period
        iq.duty_pct(t, 1.8 * (t > 20e-9), 0.9, 0, 40e-9)


def test_judge_catches_a_runt_on_i():
    w = waves_of()
    w["clk_i"][(w["time"] > 16.4e-9) & (w["time"] < 16.5e-9)] = 0.0
    with pytest.raises(iq.MeasureError):
        iq.judge(w, 1.8, 400, 10e-9, 35e-9)


A = {"quad_err_deg": 0.7, "duty_min_pct": 51.1, "duty_max_pct": 51.3}
B = {"quad_err_deg": 1.9, "duty_min_pct": 51.3, "duty_max_pct": 51.4}


@pytest.mark.parametrize("a,b", [(A, B), (B, A)])
def test_the_worse_of_two_phases_in_either_order(a, b):
    assert iq.worse(a, b) == {"quad_err_deg": 1.9, "duty_min_pct": 51.1, "duty_max_pct": 51.4}


def test_ring_cycles_per_i_cycle():
    ring = np.arange(25) * TI / 2 + 0.2e-9
    assert np.all(iq.ring_cycles_per_i(I_EDGES, ring) == 2)
    assert np.any(iq.ring_cycles_per_i(I_EDGES, np.arange(30) * TI / 2.4) != 2)


def test_tap_phase_wraps_round_the_cycle():
    tap = I_EDGES[:-1] + np.where(np.arange(10) % 2, 0.02, 0.98) * TI
    assert min(iq.tap_phase_turns(I_EDGES, tap), 1 - iq.tap_phase_turns(I_EDGES, tap)) < 1e-9
    assert iq.tap_phase_turns(I_EDGES, I_EDGES[:-1] + 0.3 * TI) == pytest.approx(0.3, abs=1e-9)


def waves_of(quad_late=0.0, ring_div=2.0, duty_i=0.5):
    """Far-end I and Q, the ring and the tap as judge() reads them, 400 MHz."""
    t = np.arange(0, 60e-9, 2e-12)
    return {"time": t, "clk_i": square(t, TI, duty_i, 1e-9),
            "clk_q": square(t, TI, 0.5, 1e-9 + TI / 4 + quad_late),
            "op": square(t, TI / ring_div, 0.5, 0.9e-9, vdd=1.0),
            "tap_o": square(t, TI, 0.5, 1.5e-9)}


def test_judge_a_known_run():
    f = iq.judge(waves_of(quad_late=5e-12, duty_i=0.52), 1.8, 400, 10e-9, 35e-9)
    assert f["quad_err_deg"] == pytest.approx(0.72, abs=1e-3)
    assert f["duty_min_pct"] == pytest.approx(50.0, abs=0.01)
    assert f["duty_max_pct"] == pytest.approx(52.0, abs=0.01)
    assert f["f_i_mhz"] == pytest.approx(400.0, abs=1e-6)
    assert f["tap_phase"] == pytest.approx(0.2, abs=1e-3)


def test_judge_refuses_an_unlocked_divider_and_the_wrong_rate():
    with pytest.raises(iq.MeasureError):
        iq.judge(waves_of(ring_div=2.1), 1.8, 400, 10e-9, 35e-9)
    with pytest.raises(iq.MeasureError):
        iq.judge(waves_of(), 1.8, 360, 10e-9, 35e-9)


# ---- the trim rule's tests with fewer runs (TrimTests) ----

def fake_tests(lo, hi, guess, monkeypatch):
    """TrimTests on a divider that locks at codes lo..hi; its runs are counted, not simulated."""
    runs = []

    def divider_locked(sim, band, vctrl, code, rate, tag):
        runs.append(code)
        ok = lo <= code <= hi
        return ok, {"f_i_mhz": 400.0 if ok else 250.0}

    monkeypatch.setattr(iq.foyl, "divider_locked", divider_locked)
    monkeypatch.setattr(iq, "log", lambda msg: None)
    return iq.TrimTests(None, 5, 1.0, 400, guess), runs


@pytest.mark.parametrize("guess", [(3, 15), (0, 15), (6, 10), (None, None), (12, 2)])
def test_trim_tests_give_the_rule_its_answers_for_every_contiguous_run(guess, monkeypatch):
    for lo in range(16):
        for hi in range(lo, 16):
            want, want_tested = iq.trim.trim_pick(lambda c: lo <= c <= hi)
            tests, runs = fake_tests(lo, hi, guess, monkeypatch)
            got, tested = iq.trim.trim_pick(tests)
            assert (got, tested) == (want, want_tested), (lo, hi, guess)
            assert tests.locking() == list(range(lo, hi + 1))
            assert len(runs) == len(set(runs))                   # no code run twice
            if lo <= iq.trim.MIDDLE <= hi:                       # the design case
                assert len(runs) <= len(want_tested) + 2 * iq.GUESS_RUNS
            if guess == (3, 15) and 2 <= lo <= 4 and 13 <= hi <= 15:   # near the guess
                assert len(runs) <= len(want_tested)


def test_trim_tests_with_the_right_guess_take_four_runs(monkeypatch):
    tests, runs = fake_tests(3, 15, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] == 9
    assert sorted(runs) == [2, 3, 8, 15]
    assert tests.locking() == list(range(3, 16)) and sorted(runs) == [2, 3, 8, 15]


def test_trim_tests_a_wrong_guess_costs_runs_not_the_answer(monkeypatch):
    tests, runs = fake_tests(5, 11, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] == 8
    assert tests.locking() == list(range(5, 12))


def test_trim_tests_follow_a_guess_one_code_off(monkeypatch):
    tests, runs = fake_tests(4, 14, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] == 9
    assert runs == [8, 3, 4, 15, 14]


def test_trim_tests_no_locking_code(monkeypatch):
    tests, runs = fake_tests(20, 20, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] is None
    assert sorted(runs) == list(range(16)) and tests.locking() == []
