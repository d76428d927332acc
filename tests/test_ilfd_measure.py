# Known-answer tests of the divider bench's measurements
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import trim  # noqa: E402

_spec = importlib.util.spec_from_file_location("ilfd_bench", ROOT / "benches/ilfd.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FIN = 800e6                    # injection (the ring) at twice a 400 MHz target
T_FROM, T_TO = 60e-9, 260e-9   # the bench's window


def ring_edges(f=FIN, t_stop=300e-9, t0=0.2e-9):
    return np.arange(t0, t_stop, 1.0 / f)


def divider_edges(f_out, t_stop=300e-9, t0=0.7e-9, wobble=0.0):
    e = np.arange(t0, t_stop, 1.0 / f_out)
    return e + wobble * np.sin(2 * np.pi * 3e6 * e) / f_out


def window_of(inj):
    return T_FROM, inj[inj <= T_TO][-1]


# ---- the lock test (model/trim.py) ----

def test_locked_divider_passes():
    inj = ring_edges()
    ok, info = trim.lock_test(divider_edges(FIN / 2), inj, *window_of(inj))
    assert ok
    assert info["drift_turns"] < 1e-9
    assert abs(info["n_out"] - info["n_expect"]) <= 1
    assert info["f_out_hz"] == pytest.approx(FIN / 2, rel=1e-9)


def test_locked_with_phase_wobble_passes():
    # a locked divider whose phase wanders by 0.05 turn still passes
    inj = ring_edges()
    ok, info = trim.lock_test(divider_edges(FIN / 2, wobble=0.05), inj, *window_of(inj))
    assert ok and 0.05 < info["drift_turns"] < 0.15


def test_beating_divider_fails_on_count():
    # 3 % off: the count is 2.4 edges off over the window, and the phase turns 2.4 times
    inj = ring_edges()
    ok, info = trim.lock_test(divider_edges(FIN / 2 * 1.03), inj, *window_of(inj))
    assert not ok
    assert info["n_out"] - info["n_expect"] > 1
    assert info["drift_turns"] > 2.0


def test_free_running_near_target_fails_on_phase():
    # 0.5 % off: the count is within one (80.4 against 80), but the phase drifts 0.4 turn (S2)
    inj = ring_edges()
    ok, info = trim.lock_test(divider_edges(FIN / 2 * 1.005), inj, *window_of(inj))
    assert abs(info["n_out"] - info["n_expect"]) <= 1
    assert info["drift_turns"] == pytest.approx(0.4, abs=0.02)
    assert not ok


def test_slow_divider_drifts_the_other_way_and_fails():
    inj = ring_edges()
    ok, info = trim.lock_test(divider_edges(FIN / 2 / 1.005), inj, *window_of(inj))
    assert not ok and info["drift_turns"] == pytest.approx(0.4, abs=0.02)


def test_divider_at_the_injection_rate_fails():
    # a stage that follows the ring (divide by one) has twice the edges
    inj = ring_edges()
    ok, info = trim.lock_test(divider_edges(FIN), inj, *window_of(inj))
    assert not ok and info["n_out"] == pytest.approx(2 * info["n_expect"], abs=1)


def test_one_slipped_cycle_fails():
    # a locked divider that loses one edge in the window has slipped a whole turn
    inj = ring_edges()
    out = divider_edges(FIN / 2)
    out = np.delete(out, np.searchsorted(out, 150e-9))
    ok, info = trim.lock_test(out, inj, *window_of(inj))
    assert not ok and info["drift_turns"] == pytest.approx(1.0, abs=0.01)


def test_lock_test_window_of_a_search_test():
    # the bench's TEST_WINDOW (100 ns after the 60 ns settling): a 10 MHz beat against the 400 MHz
    # I clock turns a whole turn in it and fails; a 1 MHz beat drifts 0.1 turn and passes, as a
    # beat that slow passes any window under 250 ns
    inj = ring_edges()
    window = (T_FROM, inj[inj <= T_FROM + bench.TEST_WINDOW][-1])
    ok, info = trim.lock_test(divider_edges(FIN / 2 + 10e6), inj, *window)
    assert not ok and info["drift_turns"] == pytest.approx(1.0, abs=0.06)
    ok, info = trim.lock_test(divider_edges(FIN / 2 + 1e6), inj, *window)
    assert ok and info["drift_turns"] == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("out,inj", [
    (np.array([]), ring_edges()),                               # missing divider edges
    (divider_edges(FIN / 2), np.array([])),                     # missing injection edges
    (divider_edges(FIN / 2)[::-1], ring_edges()),               # unsorted
    (np.append(divider_edges(FIN / 2), np.nan), ring_edges()),  # not a number
    (np.vstack([divider_edges(FIN / 2)] * 2), ring_edges()),    # not 1-D
    (divider_edges(FIN / 2), ring_edges(t_stop=200e-9)),        # injection stops inside the window
    (divider_edges(FIN / 2, t_stop=61e-9), ring_edges()),       # under three I edges in the window
])
def test_missing_or_garbled_input_raises(out, inj):
    with pytest.raises(ValueError):
        trim.lock_test(out, inj, T_FROM, 259e-9)


def test_empty_window_raises():
    inj = ring_edges()
    with pytest.raises(ValueError):
        trim.lock_test(divider_edges(FIN / 2), inj, 200e-9, 100e-9)


# ---- the edge search of the lock range ----

def old_search(locked, start=40.0, grow=20.0, limit=300.0, resolution=0.5):
    """The search of CI run H (from 40 %, out by 20 %, halved while wider than 0.5 %): the
    known answer the new search must return."""
    lo, hi = 0.0, start
    while locked(hi):
        lo, hi = hi, min(hi + grow, limit)
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        if locked(mid):
            lo = mid
        else:
            hi = mid
    return lo


RUN_H = [  # (edge, the guess the rule's codes give), both sides of the six points of CI run H
    (31.25, 32.0), (69.38, 53.0), (31.88, 25.7), (56.56, 55.7), (25.62, 16.6), (21.25, 21.1),
    (19.69, 15.6), (18.44, 21.3), (36.56, 26.1), (42.19, 52.1), (31.56, 19.7), (29.38, 32.9)]


@pytest.mark.parametrize("edge", [0.3, 7.77, 17.3, 19.69, 33.1, 40.0, 41.3, 55.0, 97.7, 151.2])
@pytest.mark.parametrize("guess", [0.0, 5.0, 19.0, 30.0, 80.0])
def test_edge_search_returns_the_old_search_figure(edge, guess):
    seen = []
    got = bench.search_edge(lambda p: seen.append(p) or p <= edge, guess)
    assert got == old_search(lambda p: p <= edge)
    assert got <= edge < got + bench.UNIT_PCT
    assert all(abs(p / bench.UNIT_PCT - round(p / bench.UNIT_PCT)) < 1e-9 for p in seen)   # on the grid
    assert any(p > edge for p in seen) or edge >= 300.0     # a test past the edge, which did not lock


@pytest.mark.parametrize("edge, guess", RUN_H)
def test_edge_search_from_the_rule_guess_costs_fewer_tests(edge, guess):
    seen, old = [], []
    got = bench.search_edge(lambda p: seen.append(p) or p <= edge, guess)
    assert got == old_search(lambda p: old.append(p) or p <= edge)
    assert len(seen) <= 9 and len(seen) <= len(old) + 1


def test_edge_search_still_locked_at_its_limit_fails():
    with pytest.raises(bench.BenchError):
        bench.search_edge(lambda p: True, 30.0, limit=95.0)


def test_edge_search_with_no_lock_off_the_target_returns_zero():
    assert bench.search_edge(lambda p: p == 0.0, 20.0) == 0.0


@pytest.mark.parametrize("guess", [float("nan"), float("inf")])
def test_edge_search_refuses_a_guess_that_is_not_a_number(guess):
    with pytest.raises(bench.BenchError):
        bench.search_edge(lambda p: p <= 20.0, guess)


def test_edge_guesses_of_run_h_ss_400():
    # CI run H, ss 400: codes 4-11 match at the target, code 7 picked
    f = [203.4, 239.8, 273.6, 304.7, 333.2, 359.3, 383.0, 404.3, 423.4, 440.4, 455.2, 468.2,
         479.3, 488.6, 496.5, 503.2]
    below, above = bench.edge_guesses(f, 7, 4, 11)
    assert below == pytest.approx(100 * (1 - 404.3 / 479.3))     # 15.6 %
    assert above == pytest.approx(100 * (404.3 / 333.2 - 1))     # 21.3 %


def test_edge_guesses_at_the_ends_of_the_codes():
    f = np.geomspace(200.0, 600.0, 16)
    below, above = bench.edge_guesses(f, 15, 0, 15)
    assert below == pytest.approx(0.0)                   # no code above: a guess at the target
    assert above == pytest.approx(100 * (600.0 / 200.0 - 1))


# ---- m and phi_max as section 2.2 defines them (opened stage, injection stepped round) ----

def opened_stage(m, alpha0=0.4, v1=0.21 * np.exp(-1.1j), n=12, sense=1):
    """V(theta) = V1 (1 + m e^{j(alpha0 + sense theta)}): the phasors of Fig. 2."""
    th = 2 * np.pi * np.arange(n) / n
    return v1, v1 * (1 + m * np.exp(1j * (alpha0 + sense * th)))


@pytest.mark.parametrize("m_true", [0.08, 0.2, 0.45])
@pytest.mark.parametrize("sense", [1, -1])
def test_paper_m_of_a_turning_v2(m_true, sense):
    v1, vs = opened_stage(m_true, sense=sense)
    m, phi = bench.paper_m(v1, vs)
    assert m == pytest.approx(m_true, rel=1e-9)
    # the largest added phase is asin(m) where v2 is at right angles to V1 + v2; 12 steps see it
    # within their spacing
    assert np.radians(phi) <= np.arcsin(m_true) + 1e-12
    assert np.radians(phi) > np.arcsin(m_true) * np.cos(np.pi / 6) - 1e-3


def test_paper_m_ignores_a_change_of_v1_that_does_not_turn():
    # the injection's rectified part moves the mean output, which is not v2
    v1, vs = opened_stage(0.2)
    m, _ = bench.paper_m(v1, vs + 0.03 * v1)
    assert m == pytest.approx(0.2, rel=1e-9)


def test_paper_m_of_no_injection_is_zero():
    v1 = 0.2 + 0.1j
    m, phi = bench.paper_m(v1, np.full(12, v1))
    assert m == pytest.approx(0.0, abs=1e-12) and phi == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("v1,vs", [
    (0.0, np.ones(12, dtype=complex)),                                  # no output without injection
    (0.2 + 0j, np.ones(3, dtype=complex)),                              # too few phases
    (0.2 + 0j, np.append(np.ones(11, dtype=complex), np.nan)),          # a phase with no figure
    (0.2 + 0j, np.ones((2, 6), dtype=complex)),                         # not one turn of phases
])
def test_paper_m_refuses_what_it_cannot_judge(v1, vs):
    with pytest.raises(bench.BenchError):
        bench.paper_m(v1, vs)


# ---- m, the injection ratio of the input-pair tail ----

@pytest.mark.parametrize("m_true", [0.35, 0.8])
def test_injection_ratio(m_true):
    t = np.linspace(0, 100e-9, 40001)
    i = 150e-6 * (1 + m_true * np.cos(2 * np.pi * FIN * t + 0.7)) + 5e-6 * np.cos(4 * np.pi * FIN * t)
    m, dc, imin = bench.injection_ratio(t, i, FIN)
    assert m == pytest.approx(m_true, rel=1e-3)
    assert dc == pytest.approx(150e-6, rel=1e-3)
    assert imin == pytest.approx(150e-6 * (1 - m_true), rel=0.05)


def test_injection_ratio_ignores_the_output_frequency():
    # a component at the I clock's rate (the mixing) is not injection
    t = np.linspace(0, 100e-9, 40001)
    i = 150e-6 * (1 + 0.3 * np.cos(np.pi * FIN * t))
    assert bench.injection_ratio(t, i, FIN)[0] < 1e-3


# ---- the fit of Tedesco et al., section 2.1 ----

def synth(t0, fp, fz, w):
    return t0 * (1 - 1j * w / (2 * np.pi * fz)) / (1 + 1j * w / (2 * np.pi * fp))


@pytest.mark.parametrize("fp,fz", [(150e6, 1.2e9), (1.2e9, 150e6)])
def test_stage_fit_recovers_pole_and_zero_in_either_order(fp, fz):
    w = 2 * np.pi * np.array([200e6, 280e6, 400e6, 560e6, 800e6])
    t0, wp, wz, err = bench.fit_stage(w, synth(2.5, fp, fz, w))
    assert t0 == pytest.approx(2.5, rel=1e-6)
    assert wp / 2 / np.pi == pytest.approx(fp, rel=1e-6)
    assert wz / 2 / np.pi == pytest.approx(fz, rel=1e-6)
    assert err < 1e-9


def test_stage_fit_tells_a_left_half_plane_zero():
    w = 2 * np.pi * np.logspace(8, 9.5, 12)
    h = 2.5 * (1 + 1j * w / (2 * np.pi * 1e9)) / (1 + 1j * w / (2 * np.pi * 1e8))
    t0, wp, wz, err = bench.fit_stage(w, h)
    assert wz < 0 and wz / 2 / np.pi == pytest.approx(-1e9, rel=1e-6)


def test_stage_fit_of_a_regenerative_stage_gives_a_negative_pole():
    w = 2 * np.pi * np.logspace(8, 9.5, 12)
    t0, wp, wz, err = bench.fit_stage(w, synth(-4.0, -100e6, 30e9, w))
    assert t0 == pytest.approx(-4.0, rel=1e-6) and wp < 0


def test_section_2_relations():
    # w0 = sqrt(wp wz) is where the stage lags 90 degrees; SL = 2/(wp + wz) is its phase slope
    fp, fz = 150e6, 1.2e9
    w0 = 2 * np.pi * np.sqrt(fp * fz)
    ph = lambda w: np.angle(synth(1.0, fp, fz, w))
    assert np.degrees(ph(w0)) == pytest.approx(-90.0, abs=1e-9)
    slope = (ph(w0 * 1.0001) - ph(w0 * 0.9999)) / (w0 * 0.0002)
    assert -slope == pytest.approx(2 / (2 * np.pi * (fp + fz)), rel=1e-6)


# ---- span and step of the trim ----

def test_span_and_steps_of_a_geometric_trim():
    f = 200e6 * 1.07 ** np.arange(16)
    span, smax, smin = bench.trim_figures(f)
    assert span == pytest.approx(1.07 ** 15, rel=1e-9)
    assert smax == pytest.approx(7.0, rel=1e-9) and smin == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("where", [0, 14])
def test_largest_and_least_step_found_in_either_order(where):
    steps = np.full(15, 1.05)
    steps[where] = 1.20
    steps[14 - where] = 1.01
    f = 100e6 * np.concatenate([[1.0], np.cumprod(steps)])
    span, smax, smin = bench.trim_figures(f)
    assert smax == pytest.approx(20.0, rel=1e-9)
    assert smin == pytest.approx(1.0, rel=1e-9)
    assert span == pytest.approx(f[15] / f[0], rel=1e-12) and span > 1


@pytest.mark.parametrize("f", [
    200e6 * 1.07 ** np.arange(16)[::-1],                        # falling with code
    np.concatenate([200e6 * 1.07 ** np.arange(15), [np.nan]]),  # a code with no frequency
    200e6 * 1.07 ** np.arange(15),                              # a code missing
])
def test_trim_figures_refuse_what_they_cannot_judge(f):
    with pytest.raises(bench.BenchError):
        bench.trim_figures(f)


# ---- a figure that is not a number fails the run ----

@pytest.mark.parametrize("line", ["trim_span = nan", "m = inf", "lock_below_pct = -inf"])
def test_a_figure_that_is_not_a_number_fails(line, capsys):
    with pytest.raises(bench.BenchError):
        bench.out(line)
    assert capsys.readouterr().out == ""


def test_a_number_is_printed(capsys):
    bench.out("m = 0.682")
    assert capsys.readouterr().out == "m = 0.682\n"


# ---- the least tail current over the cycle, as a share of its DC (R32) ----

def test_least_tail_current_share_of_a_clipped_tail():
    # a tail whose 2f current clips at zero for part of the cycle: least 0 % of its DC
    t = np.linspace(0, 100e-9, 40001)
    i = np.maximum(0.0, 150e-6 * (1 + 1.3 * np.cos(2 * np.pi * FIN * t)))
    m, dc, imin = bench.injection_ratio(t, i, FIN)
    assert imin == pytest.approx(0.0, abs=1e-12) and dc > 0


def test_least_tail_current_share_at_twenty_percent():
    t = np.linspace(0, 100e-9, 40001)
    i = 150e-6 * (1 + 0.8 * np.cos(2 * np.pi * FIN * t))
    m, dc, imin = bench.injection_ratio(t, i, FIN)
    assert 100 * imin / dc == pytest.approx(20.0, abs=0.1)


def test_no_tail_current_fails():
    t = np.linspace(0, 100e-9, 40001)
    with pytest.raises(bench.BenchError):
        bench.injection_ratio(t, np.zeros_like(t), FIN)
