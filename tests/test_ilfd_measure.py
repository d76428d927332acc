# Known-answer tests of the divider bench's measurements
import importlib.util
import math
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


# and the extracted divider's four sides at ss 320 and tt 400 (b64aa4a: edge, first test)
SIDES = RUN_H + [(14.06, 12.19), (16.56, 20.31), (30.31, 18.75), (23.12, 23.44)]
LOST_COST = 0.45    # a test past the edge, stopped once lost, against a locked test's whole window
                    # (ss 320 on b64aa4a: 4.6-5.7 CPU-s against 9.7-14.5, the machine loaded alike)


def search_cost(seen, edge):
    return sum(1.0 if p <= edge else LOST_COST for p in seen)


@pytest.mark.parametrize("edge, guess", SIDES)
def test_edge_search_from_the_rule_guess_returns_the_old_figure(edge, guess):
    seen, old = [], []
    got = bench.search_edge(lambda p: seen.append(p) or p <= edge, guess)
    assert got == old_search(lambda p: old.append(p) or p <= edge)
    assert len(seen) <= 10


def test_edge_search_costs_less_than_halving_from_the_guess():
    # the same sides searched from the guess itself, halving (the search of b64aa4a)
    now = then = 0.0
    for edge, guess in SIDES:
        seen, before = [], []
        bench.search_edge(lambda p: seen.append(p) or p <= edge, guess)
        bench.search_edge(lambda p: before.append(p) or p <= edge, guess, step_in=16, start=0, split=0.5)
        now, then = now + search_cost(seen, edge), then + search_cost(before, edge)
    assert now < 0.9 * then


@pytest.mark.parametrize("edge", [0.3, 17.3, 19.69, 33.1, 55.0])
@pytest.mark.parametrize("recorded", [None, 0.0, 10.0, 17.1875, 19.6875, 20.0, 33.125, 54.6875, 54.9, 299.9])
def test_edge_search_from_a_recorded_edge_returns_the_search_figure(edge, recorded):
    seen = []
    got = bench.search_edge_from(lambda p: seen.append(p) or p <= edge, recorded, 19.0)
    assert got == bench.search_edge(lambda p: p <= edge, 19.0)
    assert len(seen) == len(set(seen))                   # no grid point tested twice


def test_a_right_recorded_edge_takes_two_tests():
    seen = []
    assert bench.search_edge_from(lambda p: seen.append(p) or p <= 23.2, 23.125, 30.0) == 23.125
    assert seen == [23.125, 23.4375]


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


# ---- a lock test stopped once lost (lost_already), on saved waveforms ----
# tests/cases/ilfd_lock_tests.npz: three lock tests of `benches/ilfd.py --corner ss --rate 320
# --extracted` on b64aa4a (time in ns, v(ip) - v(in), v(injp); from 50 ns, float32): the picked
# code 7 at 16.562 % above the target (locked, the last grid point before the edge; drift 0.22
# turn), at 16.875 % (not locked, the first one past it: a slow beat, drift 0.49) and code 3 at
# the target (not locked, far from its range). vreg 0.940692 V.
CASES = ROOT / "tests/cases/ilfd_lock_tests.npz"
VREG = 0.940692


def saved(name):
    a = np.load(CASES)[name].astype(float)
    return a[:, 0] * 1e-9, a[:, 1], a[:, 2]


def whole_verdict(t, vi, vinj):
    """The bench's verdict on a whole lock test (Bench.lock_run)."""
    out = bench.waves.crossings(t, vi, 0.0, True)
    inj = bench.waves.crossings(t, vinj, VREG / 2, True)
    return trim.lock_test(out, inj, bench.SETTLE, inj[-1])[0]


@pytest.mark.parametrize("name, locked", [("edge_hi_16p562", True), ("edge_hi_16p875", False), ("code3", False)])
def test_a_lost_verdict_at_a_halt_is_the_whole_runs(name, locked):
    t, vi, vinj = saved(name)
    assert whole_verdict(t, vi, vinj) == locked              # as the bench judged it in that run
    said = []
    for halt in bench.CHECKS:
        m = t <= halt
        said.append(bench.lost_already(t[m], vi[m], vinj[m], VREG / 2))
    if locked:
        assert not any(said)          # a locked test is never stopped: it runs its whole window
    else:
        assert said[-1]               # lost by the last halt (140 ns), so it never runs to 160 ns
        first = said.index(True)
        assert all(said[first:])      # once lost, lost at every later halt (the span only grows)


def test_far_from_its_range_a_test_stops_at_the_second_halt():
    t, vi, vinj = saved("code3")
    stops = [h for h in bench.CHECKS if bench.lost_already(t[t <= h], vi[t <= h], vinj[t <= h], VREG / 2)]
    assert stops[0] == 70e-9          # 70 ns of 160: the unlocked rule tests of CI's points cost this


def test_one_past_the_edge_a_slow_beat_is_caught_before_the_end():
    t, vi, vinj = saved("edge_hi_16p875")
    stops = [h for h in bench.CHECKS if bench.lost_already(t[t <= h], vi[t <= h], vinj[t <= h], VREG / 2)]
    assert 70e-9 <= stops[0] <= 140e-9


def test_too_little_to_judge_is_not_lost():
    t, vi, vinj = saved("code3")
    m = t <= 62e-9                     # under three I edges after the settling
    assert not bench.lost_already(t[m], vi[m], vinj[m], VREG / 2)
    m = t <= 58e-9                     # nothing after the settling yet
    assert not bench.lost_already(t[m], vi[m], vinj[m], VREG / 2)


@pytest.mark.parametrize("broken", ["nan", "short", "unsorted", "empty"])
def test_a_partial_waveform_that_is_not_one_fails(broken):
    t, vi, vinj = saved("code3")
    if broken == "nan":
        vi = vi.copy(); vi[100] = np.nan
    elif broken == "short":
        vinj = vinj[:-5]
    elif broken == "unsorted":
        t = t[::-1]
    else:
        t, vi, vinj = t[:0], vi[:0], vinj[:0]
    with pytest.raises(bench.BenchError):
        bench.lost_already(t, vi, vinj, VREG / 2)


# ---- the runs shared out to the workers (in_workers) ----

@pytest.mark.parametrize("workers", [1, 2, 3, 16, 20])
def test_workers_keep_the_items_order_and_share_contiguously(workers):
    seen = []
    got = bench.in_workers(lambda w, x: seen.append((w, x)) or x * x, range(16), workers)
    assert got == [x * x for x in range(16)]
    for w in {w for w, _ in seen}:
        xs = [x for v, x in seen if v == w]
        assert xs == list(range(xs[0], xs[0] + len(xs)))     # one contiguous share, in order


def test_a_failing_run_in_a_worker_fails_the_whole():
    def fn(w, x):
        if x == 5:
            raise bench.BenchError("code 5 does not free-run")
        return x
    with pytest.raises(bench.BenchError):
        bench.in_workers(fn, range(8), 2)


# ---- a run's table and its supply currents ----

def test_read_columns_of_a_wrdata_table(tmp_path):
    f = tmp_path / "run.txt"
    rows = "\n".join(f" {k * 1e-11:.10e}  {0.1 * k:.10e}  {0.2 * k:.10e}" for k in range(20))
    f.write_text(" time  v(ip)  v(in)\n" + rows + "\n")
    t, v = bench.read_columns(f, ["v(ip)", "v(in)"], "run")
    assert t[3] == pytest.approx(3e-11) and v["v(in)"][4] == pytest.approx(0.8)


@pytest.mark.parametrize("text", ["", " time v(ip) v(in)\n", " time v(ip) v(in)\n" + " 1 2\n" * 20,
                                  " time v(ip) v(in)\n" + " 1 nan 2\n" * 20])
def test_read_columns_refuses_a_table_that_is_not_one(tmp_path, text):
    f = tmp_path / "run.txt"
    f.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_columns(f, ["v(ip)", "v(in)"], "run")


def test_read_columns_of_a_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "none.txt", ["v(ip)"], "run")


def test_supply_currents_both_or_a_failure():
    text = "ngspice 5 -> print -ivreg\n-ivreg = 8.4220790000e-04\n-ivdd = 5.0339320000e-04\n"
    assert bench.supply_currents(text, "x") == {"ivreg": 8.422079e-04, "ivdd": 5.033932e-04}
    with pytest.raises(bench.BenchError):
        bench.supply_currents(text.replace("-ivdd", "ivdd"), "x")


# ---- make ilfd's last lines: the locked rows on the figures (judge_rows, figures_of) ----

def test_figures_of_a_run():
    figs = bench.figures_of("ring_band = 7\nilfd bench: a note\nlock_below_pct = 14.06\n lock_above_pct = 16.56 \n")
    assert figs == {"ring_band": "7", "lock_below_pct": "14.06", "lock_above_pct": "16.56"}


def test_rows_met_and_missed_from_the_locked_limits():
    figs = {"lock_below_pct": "14.06", "lock_above_pct": "11.88"}
    lines, ok = bench.judge_rows(figs, bench.ROW_LIMITS_DRAWN, "ss", 320)
    assert not ok
    assert lines == ["row ilfd_lock_below: 14.06 % (at least 12): met",
                     "row ilfd_lock_above: 11.88 % (at least 12): missed",
                     "row ilfd_lock_below_extracted: 14.06 % (at least 12): met",
                     "row ilfd_lock_above_extracted: 11.88 % (at least 12): missed"]
    lines, ok = bench.judge_rows({"lock_below_pct": "30.31", "lock_above_pct": "23.12"}, bench.ROW_LIMITS, "tt", 400)
    assert ok and lines[1] == "row ilfd_lock_above: 23.12 % (at least 12): met"


def test_the_bar_is_read_from_the_locked_file_not_copied():
    import tomllib
    with open(ROOT / "signoff/foyl.limits.toml", "rb") as f:
        bar = {r["name"]: r["min"] for r in tomllib.load(f)["spec"] if r["figure"].startswith("ilfd.")}
    just = {"lock_below_pct": f"{bar['ilfd_lock_below']:.2f}", "lock_above_pct": f"{bar['ilfd_lock_above'] - 0.01:.2f}"}
    lines, ok = bench.judge_rows(just, bench.ROW_LIMITS, "ss", 400)
    assert lines[0].endswith(": met") and lines[1].endswith(": missed") and not ok


def test_rows_at_a_point_they_do_not_hold_are_not_judged():
    lines, ok = bench.judge_rows({}, bench.ROW_LIMITS_DRAWN, "tt", 360)
    assert ok and all("not judged at tt 360" in x for x in lines) and len(lines) == 4
    lines, ok = bench.judge_rows({"lock_below_pct": "30", "lock_above_pct": "20"}, bench.ROW_LIMITS_DRAWN, "tt", 400)
    assert ok and sum("its points: corners ss" in x for x in lines) == 2      # the drawn rows are at ss


@pytest.mark.parametrize("figs", [{}, {"lock_below_pct": "nan", "lock_above_pct": "20"},
                                  {"lock_below_pct": "fourteen", "lock_above_pct": "20"}])
def test_a_row_whose_figure_is_missing_or_not_a_number_is_missed(figs):
    lines, ok = bench.judge_rows(figs, bench.ROW_LIMITS, "ss", 320)
    assert not ok and "missed" in lines[0]


def test_unreadable_or_empty_limits_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.judge_rows({}, [str(tmp_path / "none.toml")], "ss", 320)
    (tmp_path / "other.toml").write_text('[[spec]]\nname = "x"\nfigure = "ring.f_low_mhz"\nmin = 1\n')
    with pytest.raises(bench.BenchError):
        bench.judge_rows({}, [str(tmp_path / "other.toml")], "ss", 320)


# ---- make layout's last line: the drawn checks (drawn_checks) ----

PASSED = """signoff 1.6c: foyl_ilfd (analog, sky130); logs in build/signoff/foyl_ilfd
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 5 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
figures: ilfd.area_um2=15232
SIGNOFF PARTIAL foyl_ilfd (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults
"""


def test_drawn_checks_all_passed():
    assert bench.drawn_checks(PASSED) == ("drawn checks: DRC passed, LVS passed, parasitics passed", True)


def test_a_failed_check_is_named_and_fails():
    text = PASSED.replace("PASS  lvs          1 of 1 items passed", "FAIL  lvs          0 of 1 items passed")
    line, ok = bench.drawn_checks(text)
    assert not ok and line == "drawn checks: DRC passed, LVS FAIL (0 of 1 items passed, 2 s), parasitics passed"


@pytest.mark.parametrize("text", ["", PASSED.replace("PASS  drc", "note  drc"), PASSED + "PASS  pex  1 of 1 items passed, 2 s\n",
                                  "signoff: error: no such file signoff/foyl_ilfd.toml\nSIGNOFF ERROR\n"])
def test_a_check_not_reported_once_is_not_passed(text):
    line, ok = bench.drawn_checks(text)
    assert not ok and "passed, LVS passed, parasitics passed" not in line


# ---- a session of ngspice over one deck (Session), and a test run alone when one fails ----

class FakeSim:
    def __init__(self, folder):
        self.dir = folder
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "cells.spice")
        (folder / "header.spice").write_text("* no models\n")
        (folder / "cells.spice").write_text("* no cells\n")
        (folder / "spiceinit").mkdir()
        (folder / "spiceinit/.spiceinit").write_text("set num_threads=1\n")
        self.ran = []


RC = """V1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
.endc
"""


def test_a_session_runs_tests_one_after_another_and_halts_exactly(tmp_path):
    s = bench.Session(FakeSim(tmp_path), "s_rc", RC)
    try:
        s.cmd(["tran 10p 5n 0 10p", "wrdata whole.txt v(b)", "destroy all"])
        s.cmd(["alter @v1[pulse] = [ 0 1 0 10p 10p 1n 2n ]", "tran 10p 5n 0 10p", "wrdata other.txt v(b)", "destroy all",
               "alter @v1[pulse] = [ 0 1 0 10p 10p 0.5n 1n ]"])
        said = s.cmd(["delete all", "stop after 100", "tran 10p 5n 0 10p"])
        assert "simulation interrupted" in said
        s.cmd(["wrdata part.txt v(b)", "resume", "wrdata resumed.txt v(b)", "destroy all"])
    finally:
        s.close()
    whole, other = (np.loadtxt(tmp_path / f, skiprows=1) for f in ("whole.txt", "other.txt"))
    part, resumed = (np.loadtxt(tmp_path / f, skiprows=1) for f in ("part.txt", "resumed.txt"))
    assert not np.array_equal(whole[:200], other[:200])       # the alter took
    assert part.shape[0] == 100 and np.array_equal(resumed, whole)   # halted and resumed: the same run


@pytest.mark.parametrize("bad", ["nosuchcommand 3", "tran 10p -5n", "quit"])
def test_a_session_command_that_fails_raises(tmp_path, bad):
    s = bench.Session(FakeSim(tmp_path), "s_rc", RC)
    try:
        with pytest.raises(bench.SessionError):
            s.cmd([bad])
    finally:
        s.close()


def test_a_deck_that_does_not_read_fails_at_once(tmp_path):
    with pytest.raises(bench.SimError):
        bench.Session(FakeSim(tmp_path), "s_bad", "R1 a\n.control\nnosuchcommand\n.endc\n")


class BrokenSession:
    name, broken, closed = "s_rule", False, False

    def cmd(self, lines):
        raise bench.SessionError("s_rule: Error: timestep too small")

    def close(self):
        self.closed = True


def test_a_test_whose_session_fails_runs_alone(tmp_path, capsys):
    sim = FakeSim(tmp_path)

    def run(name, body, levels=()):        # the test's own deck, as Sim.run runs it
        sim.ran.append(name)
        rows = "\n".join(f" {k * 1e-11:.10e}  {np.sin(k / 5):.10e}  {-np.sin(k / 5):.10e}" for k in range(40))
        (tmp_path / f"{name}.txt").write_text(" time  v(ip)  v(in)\n" + rows + "\n")
        (tmp_path / f"{name}.log").write_text("-ivreg = 8.4e-04\n-ivdd = 5.0e-04\n")
    sim.run = run
    b = bench.Bench.__new__(bench.Bench)
    b.sim, b.vdd, b.vreg, b.edge, b.sessions, b.opened = sim, 1.71, 0.94, 420e-12, {}, {}
    b.band, b.ring_lean = 7, ".subckt ring_lean dp dn vreg b0 b1 b2 op on vss\n.ends"   # the driver
    b.tap_in = ".subckt tap_in in ip in_ qp qn pd vdd vss\n.ends"
    s = BrokenSession()
    t, v, cur = b.tran("free3", 3, None, 110e-9, ["v(ip)", "v(in)"], 20e-12, s)
    assert sim.ran == ["free3"] and s.broken and s.closed
    # ngspice's lines stay in the session's log, out of the bench's output (the first CI run of 63b995d)
    assert capsys.readouterr().err == ("ilfd bench: free3: the run in session s_rule was void "
                                       "(ngspice's lines in s_rule.log); run alone\n")
    assert cur == {"ivreg": 8.4e-04, "ivdd": 5.0e-04} and t.size == 40
    b.sessions["free0"] = s
    b.session_name("free0", s)
    assert b.session_name("free0", s) == "s_free0_2"     # opened again under a new name, its log kept


# signoff 1.6c's own words for the planted fault (tests/faults/ilfd_layout_crossed_gate.patch applied
# to a copy of the tree, its GDS drawn, `signoff run signoff/foyl_ilfd.toml --only drc,lvs,pex`)
CROSSED_GATE = """signoff 1.6c: foyl_ilfd (analog, sky130); logs in build/signoff/foyl_ilfd
FAIL  lvs          0 of 1 items passed, 2 s
        fail ilfd: nfet_01v8_lvt: 13 in the layout, 12 in the schematic (parallel ones as one)
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  drc          1 of 1 items passed, 6 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
figures: ilfd.area_um2=15232
SIGNOFF FAIL foyl_ilfd (not signed off): 2 passed; failed: lvs; not run: lock, lef, spec, rebuilt, goals, faults
"""


def test_the_planted_crossed_gate_fails_lvs_in_the_line():
    line, ok = bench.drawn_checks(CROSSED_GATE)
    assert not ok and line == "drawn checks: DRC passed, LVS FAIL (0 of 1 items passed, 2 s), parasitics passed"


def test_rise_time_of_a_sine_and_of_a_ramped_square():
    t = np.linspace(0, 20e-9, 20001)
    sine = 0.5 + 0.5 * np.sin(2 * np.pi * 640e6 * t)          # 10-90 %: asin(0.8)/pi of a period
    assert bench.rise_time(t, sine, 1.0) == pytest.approx(np.arcsin(0.8) / np.pi / 640e6, rel=2e-3)
    per, e = 1.25e-9, 300e-12                                  # 0..1.2 V ramps of 300 ps: 240 ps 10-90
    ph = np.mod(t, per)
    sq = 1.2 * np.clip(np.minimum(ph / e, (per / 2 + e - ph) / e), 0, 1)
    assert bench.rise_time(t, sq, 1.2) == pytest.approx(0.8 * e, rel=2e-3)


def test_rise_time_with_too_few_edges_is_not_a_number():
    t = np.linspace(0, 2e-9, 2001)
    assert math.isnan(bench.rise_time(t, 0.5 + 0.5 * np.sin(2 * np.pi * 640e6 * t), 1.0))


def drive_bench(band=5):
    b = bench.Bench.__new__(bench.Bench)
    b.vdd, b.vreg, b.edge, b.band = 1.8, 1.0, 280e-12, band
    b.ring_lean = ".subckt ring_lean dp dn vreg b0 b1 b2 op on vss\n.ends"
    b.tap_in = ".subckt tap_in in ip in_ qp qn pd vdd vss\n.ends"
    return b


def test_the_divider_is_driven_by_the_ring_stage_on_supplies_of_its_own():
    c = drive_bench(5).circuit(3, 800e6)
    assert "Xr dp dn vreg_d b0 b1 b2 injp injn 0 ring_lean" in c
    assert "Xtap injp ip in qp qn 0 vdd_d 0 tap_in" in c
    assert "tap_o" not in c                       # no node that only a capacitor would hold
    assert "Vb0 b0 0 1.8" in c and "Vb1 b1 0 0" in c and "Vb2 b2 0 1.8" in c      # band 5
    # dp falls at 0 (op rises), dn the complement; 280 ps ramps, 1.25 ns period
    assert "Vdp dp 0 pulse(1.0 0 0 2.8e-10 2.8e-10 3.45e-10 1.25e-09)" in c
    assert "Vdn dn 0 pulse(0 1.0 0 2.8e-10 2.8e-10 3.45e-10 1.25e-09)" in c
    assert not any(ln.split()[1:2] == ["injp"] for ln in c.splitlines() if ln[:1] == "V")   # no source on op


def test_the_held_drive_keeps_op_low_and_on_high():
    c = drive_bench().circuit(0, None)
    assert "Vdp dp 0 1.0" in c and "Vdn dn 0 0" in c


def test_the_alters_set_the_same_pulses_as_the_deck():
    b = drive_bench()
    cmds = b.sources(3, 800e6)
    dp, dn = b.pulses(800e6)
    assert f"alter @vdp[pulse] = [ {dp} ]" in cmds and f"alter @vdn[pulse] = [ {dn} ]" in cmds
    assert f"pulse({dp})" in b.circuit(3, 800e6)
