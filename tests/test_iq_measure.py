"""Known answers for the iq bench's measurements (benches/iq.py)."""
from pathlib import Path

import numpy as np
import pytest

import iq
import spice
import trim

CASES = Path(__file__).resolve().parent / "cases"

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

    def divider_alone_locked(sim, lk, code, rate, tag):
        runs.append(code)
        ok = lo <= code <= hi
        return ok, {"f_i_mhz": 400.0 if ok else 250.0}

    monkeypatch.setattr(iq, "divider_alone_locked", divider_alone_locked)
    monkeypatch.setattr(iq, "log", lambda msg: None)
    return iq.TrimTests(None, {"vctrl": 1.0, "vreg": 1.0, "edge_ps": 300.0}, 400, guess), runs


@pytest.mark.parametrize("guess", [(3, 15), (0, 15), (6, 10), (None, None), (0, 0), (15, 15)])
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
                assert len(runs) <= len(want_tested) + 2 * trim.GUESS_RUNS
            if guess == (3, 15) and 2 <= lo <= 4 and 13 <= hi <= 15:   # near the guess
                assert len(runs) <= len(want_tested)


def test_trim_tests_refuse_an_inverted_guess(monkeypatch):
    """TrimTests is trim.Guessed (model/trim.py), which refuses a guess whose low end is above its
    high end; the bench's own class took (12, 2) and ran the rule to its answer before the two
    were made one."""
    with pytest.raises(ValueError):
        fake_tests(3, 9, (12, 2), monkeypatch)


def test_trim_tests_with_the_right_guess_take_three_runs(monkeypatch):
    # the rule's first question (code 8) lies between the guessed ends, whose runs settle it
    tests, runs = fake_tests(3, 15, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] == 9
    assert runs == [3, 15, 2]
    assert tests.locking() == list(range(3, 16)) and runs == [3, 15, 2]


def test_trim_tests_a_wrong_guess_costs_runs_not_the_answer(monkeypatch):
    tests, runs = fake_tests(5, 11, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] == 8
    assert tests.locking() == list(range(5, 12))


def test_trim_tests_follow_a_guess_one_code_off(monkeypatch):
    tests, runs = fake_tests(4, 14, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] == 9
    assert runs == [3, 8, 4, 15, 14]            # the low end failed: code 8 is run itself


def test_trim_tests_no_locking_code(monkeypatch):
    tests, runs = fake_tests(20, 20, (3, 15), monkeypatch)
    assert iq.trim.trim_pick(tests)[0] is None
    assert sorted(runs) == list(range(16)) and tests.locking() == []


# ---- the falling-edge quadrature ----

def test_falling_edge_quadrature_of_a_known_duty_difference():
    # Q high 2 % of a period longer than I, rising in quadrature: its falling edge 7.2 deg late
    w = waves_of()
    w["clk_q"] = square(w["time"], TI, 0.52, 1e-9 + TI / 4)
    f = iq.judge(w, 1.8, 400, 10e-9, 35e-9)
    assert f["quad_err_deg"] == pytest.approx(0.0, abs=1e-3)
    assert f["quad_fall_err_deg"] == pytest.approx(7.2, abs=1e-3)
    assert f["quad_fall_mean_deg"] == pytest.approx(7.2, abs=1e-3)


def test_falling_edge_quadrature_follows_a_late_q():
    f = iq.judge(waves_of(quad_late=5e-12), 1.8, 400, 10e-9, 35e-9)
    assert f["quad_fall_err_deg"] == pytest.approx(0.72, abs=1e-3)


def test_falling_edge_quadrature_refuses_a_q_with_a_runt():
    w = waves_of()
    t = w["time"]
    w["clk_q"][(t > 19.5e-9) & (t < 19.55e-9)] = 0.0      # a runt low pulse: two Q falls in a cycle
    with pytest.raises(iq.MeasureError):
        iq.judge(w, 1.8, 400, 10e-9, 35e-9)


# ---- the tap's start (start_kept) ----

RING = 1.25e-9                    # the ring at 800 MHz


def tap_run(start, lost_at=None, first_late=0):
    """The ring from its kick at 0.2 ns and a tap that toggles on each ring rising edge from the
    start given, skipping the first first_late edges and the edge at index lost_at."""
    t = np.arange(0, 40e-9, 5e-12)
    ring = square(t, RING, 0.5, 0.2e-9, vdd=1.0)
    edges = 0.2e-9 + np.arange(40) * RING
    state = np.full_like(t, float(start))
    s = float(start)
    for k, e in enumerate(edges):
        if k < first_late or k == lost_at:
            continue
        s = 1.0 - s
        state[t >= e + 30e-12] = s
    return t, 1.8 * state, 1.8 * (1.0 - state), ring


@pytest.mark.parametrize("start", [0, 1])
def test_a_tap_that_keeps_its_start(start):
    t, state, tap, ring = tap_run(start)
    assert iq.start_kept(t, state, tap, ring, start, 1.8, 39e-9) == (True, "")


def test_a_tap_started_the_other_way_is_refused():
    t, state, tap, ring = tap_run(1)
    kept, why = iq.start_kept(t, state, tap, ring, 0, 1.8, 39e-9)
    assert not kept and "began at 1.800 V" in why


def test_a_tap_that_misses_the_ring_s_first_edges_is_refused():
    t, state, tap, ring = tap_run(0, first_late=3)       # as seed 2 before the tap's input start
    kept, why = iq.start_kept(t, state, tap, ring, 0, 1.8, 39e-9)
    assert not kept and "after" in why


def test_a_tap_that_loses_an_edge_later_is_refused():
    t, state, tap, ring = tap_run(0, lost_at=12)
    kept, why = iq.start_kept(t, state, tap, ring, 0, 1.8, 39e-9)
    assert not kept and "two expected" in why


def test_a_tap_that_does_not_run_is_refused():
    t, state, tap, ring = tap_run(0)
    kept, _ = iq.start_kept(t, state, np.zeros_like(t), ring, 0, 1.8, 39e-9)
    assert not kept


# ---- the split: mismatch on one contributor at a time ----

BODY = """Vdd vdd 0 1.8
Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias
XDcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
Xilfd op on t0 t1 t2 t3 ib_ilfd ip in qp qn vreg vss ilfd
Xri clk_i_n clk_i vss strobe_route
.ic v(op)=0"""
LEAVES = {"bias", "ilfd"}


def test_split_body_sets_each_instance_and_wraps_a_kit_device():
    got = iq.split_body(BODY, "divider", LEAVES).splitlines()
    assert got[:3] == [".subckt mmw_xdcp p1 p2 p3 p4 mismatch_factor=1",
                       "XW p1 p2 p3 p4 sky130_fd_pr__nfet_01v8 L=1 W=2", ".ends"]
    assert "Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias mismatch_factor=0" in got
    assert "XDcp ib_cp ib_cp vss vss mmw_xdcp mismatch_factor=0" in got
    assert "Xilfd op on t0 t1 t2 t3 ib_ilfd ip in qp qn vreg vss ilfd mismatch_factor=1" in got
    assert "Xri clk_i_n clk_i vss strobe_route" in got          # ideal routes: untouched
    assert "Vdd vdd 0 1.8" in got and ".ic v(op)=0" in got
    rest = iq.split_body(BODY, "rest", LEAVES)
    assert "XDcp ib_cp ib_cp vss vss mmw_xdcp mismatch_factor=1" in rest
    assert all(l.endswith("=0") for l in iq.split_body(BODY, None, LEAVES).splitlines()
               if l.startswith("X") and not l.startswith("XW ") and "strobe_route" not in l)


def test_split_body_refuses_an_instance_of_no_contributor():
    with pytest.raises(spice.SimError):
        iq.split_body(BODY + "\nXinv op opb vreg vss inv", "divider", LEAVES)


def test_with_factor_puts_the_parameter_on_the_subckt_statement():
    text, names = iq.with_factor(".subckt a x y\n*.PININFO x:I\nR1 x y 1\n.ends\n"
                                 ".subckt B p q\n+ r s\nR1 p q 1\n.ends")
    assert text.splitlines()[0] == ".subckt a x y mismatch_factor=1"
    assert text.splitlines()[5] == "+ r s mismatch_factor=1"
    assert names == {"a", "b"}


def test_device_names_from_a_listing():
    names = iq.device_names((CASES / "iq_listing.txt").read_text())
    assert names == ["m.xbias.xmn1.msky130_fd_pr__nfet_01v8",
                     "m.xilfd.xm4i.msky130_fd_pr__nfet_01v8_lvt",
                     "m.xdcp.xw.msky130_fd_pr__nfet_01v8", "r.xilfd.xr1i.rhead",
                     "c.xoi.xrlka.xc0.c0", "c.xoi.cw_fb2_m1", "c.xri.c4"]
    assert iq.normal_name(names[2]) == "m.xdcp.msky130_fd_pr__nfet_01v8"


FULL = {"m.xilfd.a": 0.011, "r.xilfd.b": 5120.0, "m.xci.c": -0.004, "m.xbias.d": 0.002}
NOMINAL = {"m.xilfd.a": 0.0, "r.xilfd.b": 5000.0, "m.xci.c": 0.0, "m.xbias.d": 0.0}


def test_compare_draws_known_answer():
    split = {"m.xilfd.a": 0.011, "r.xilfd.b": 5120.0, "m.xci.c": 0.0, "m.xbias.d": 0.0}
    assert iq.compare_draws(FULL, split, NOMINAL, "divider") == (2, 2)


@pytest.mark.parametrize("split", [
    {"m.xilfd.a": 0.012, "r.xilfd.b": 5120.0, "m.xci.c": 0.0, "m.xbias.d": 0.0},   # another draw
    {"m.xilfd.a": 0.011, "r.xilfd.b": 5120.0, "m.xci.c": -0.004, "m.xbias.d": 0.0},  # leak
    {"m.xilfd.a": 0.011, "r.xilfd.b": 5120.0, "m.xci.c": 0.0},                       # a device lost
])
def test_compare_draws_refuses_a_broken_split(split):
    with pytest.raises(iq.MeasureError):
        iq.compare_draws(FULL, split, NOMINAL, "divider")


def test_compare_draws_refuses_a_seed_that_reaches_nothing():
    with pytest.raises(iq.MeasureError):
        iq.compare_draws(NOMINAL, NOMINAL, NOMINAL, "divider")


TOY = """Vdd vdd 0 1.8
Xci a1 vss cml2cmos
Ra1 a1 vdd 10k
XDcp b2 b2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
Rb2 b2 vdd 10k
Xilfd a3 b3 vss ilfd
Ra3 a3 vdd 10k
Rb3 b3 vdd 10k
Xcq a4 vss cml2cmos
Ra4 a4 vdd 10k
Vss vss 0 0"""


@pytest.fixture(scope="module")
def toy_sim(tmp_path_factory):
    d = tmp_path_factory.mktemp("split")
    sim = iq.BenchSim(d, corner="tt", rate=400, cells=["bias"])
    spice.write_header(sim.header, "tt", 400, seed="7")
    sim.plain_netlist = str(CASES / "iq_split_cells.spice")
    text, sim.leaves = iq.with_factor((CASES / "iq_split_cells.spice").read_text())
    (d / "cells_split.spice").write_text(text)
    sim.netlist = str(d / "cells_split.spice")
    full = iq.deck_params(sim, "full", TOY, sim.plain_netlist, levels=())
    nominal = iq.deck_params(sim, "nominal", iq.split_body(TOY, None, sim.leaves), sim.netlist,
                             levels=())
    return sim, full, nominal


@pytest.mark.parametrize("group,n_on", [("divider", 2), ("converters", 2), ("rest", 1)])
def test_split_on_ngspice_keeps_the_draws_of_the_whole_run(toy_sim, group, n_on):
    sim, full, nominal = toy_sim
    split = iq.deck_params(sim, f"split_{group}", iq.split_body(TOY, group, sim.leaves),
                           sim.netlist, levels=())
    on, off = iq.compare_draws(full, split, nominal, group)
    assert on >= n_on and on + off == len(full)


def test_split_on_ngspice_with_the_blocks_reordered_loses_the_draws(toy_sim):
    sim, full, nominal = toy_sim
    lines = iq.split_body(TOY, "divider", sim.leaves).splitlines()
    moved = [l for l in lines if l.startswith("Xilfd")] + [l for l in lines if not l.startswith("Xilfd")]
    split = iq.deck_params(sim, "split_moved", "\n".join(moved), sim.netlist, levels=())
    with pytest.raises(iq.MeasureError):
        iq.compare_draws(full, split, nominal, "divider")


def test_sigma_over_seeds_and_too_few_seeds():
    figs = [{"quad_mean_deg": q, "quad_fall_mean_deg": 2 * q, "duty_i_pct": 50 + q,
             "duty_q_pct": 50.0} for q in (-1.0, 0.0, 1.0)]
    s = iq.spread(figs)
    assert s["quad_sigma_deg"] == pytest.approx(1.0)
    assert s["quad_fall_sigma_deg"] == pytest.approx(2.0)
    assert s["duty_sigma_pct"] == pytest.approx(1.0)
    with pytest.raises(iq.MeasureError):
        iq.spread(figs[:1])


# ---- the draw order and the divider-alone trim test ----

def test_in_draw_order_moves_only_instances():
    body = "\n".join(["Vdd vdd 0 1.8", "Xreg a b reg", "Vsr x y 0", "Xring c d ring", "Cw op vss 1f",
                      "Xilfd e f ilfd", "Xtap g h tap", ".ic v(op)=0"])
    assert iq.in_draw_order(body).splitlines() == [
        "Vdd vdd 0 1.8", "Xilfd e f ilfd", "Vsr x y 0", "Xtap g h tap", "Cw op vss 1f",
        "Xreg a b reg", "Xring c d ring", ".ic v(op)=0"]
    with pytest.raises(spice.SimError):
        iq.in_draw_order(body + "\nXnew a b new")


def test_a_deck_that_keeps_the_first_blocks_keeps_their_draws(toy_sim):
    sim, full, _ = toy_sim
    lines = TOY.splitlines()
    prefix = [l for l in lines if not l.startswith("Xcq")]          # the last block dropped
    got = iq.deck_params(sim, "prefix", "\n".join(prefix), sim.plain_netlist, levels=())
    assert got and all(got[n] == full[n] for n in got)
    gap = [l for l in lines if not l.startswith("XDcp")]            # a block before them dropped
    got = iq.deck_params(sim, "gap", "\n".join(gap), sim.plain_netlist, levels=())
    assert any(got[n] != full[n] for n in got if n.split(".")[1] == "xilfd")


FIG = {"quad_err_deg": 1.0, "quad_fall_err_deg": 1.1, "duty_min_pct": 49.5, "duty_max_pct": 50.5,
       "quad_mean_deg": 0.9, "quad_fall_mean_deg": -1.0, "duty_i_pct": 49.5, "duty_q_pct": 50.5,
       "tap_phase": 0.2, "ref_retries": 0}


def seed_with_starts(kept, monkeypatch):
    """mismatch_sample on stand-ins: the ring's point, a divider locking at 3-15, and an iq run
    whose tap keeps only the starts in kept."""
    asked = []
    lk = {"vctrl": 1.0, "vreg": 1.0, "edge_ps": 380.0, "f_mhz": 800.0}
    monkeypatch.setattr(iq, "log", lambda msg: None)
    monkeypatch.setattr(iq, "ring_point", lambda sim, rate: (5, lk))
    monkeypatch.setattr(iq, "alone_check", lambda sim, lk, rate: (247, {}))
    monkeypatch.setattr(iq, "trims_kept", lambda sim, lk, rate, alone: 247)
    monkeypatch.setattr(iq, "divider_alone_locked",
                        lambda sim, lk, code, rate, tag: (3 <= code <= 15, {"f_i_mhz": 400.0}))

    def iq_run(sim, band, lk, code, rate, phase, tag, kick=1):
        asked.append(phase)
        if phase not in kept:
            raise iq.StartLost(f"{tag}: the tap did not keep its start {phase}")
        return dict(FIG)

    monkeypatch.setattr(iq, "iq_run", iq_run)
    return asked


def test_a_seed_takes_its_one_start(monkeypatch):
    asked = seed_with_starts({0, 1}, monkeypatch)
    out = iq.mismatch_sample(None, 400, None)
    assert asked == [iq.TAP_START] and out["tap_start"] == iq.TAP_START and out["trim_code"] == 9


def test_a_refused_start_is_asked_the_other_way(monkeypatch):
    asked = seed_with_starts({1 - iq.TAP_START}, monkeypatch)
    out = iq.mismatch_sample(None, 400, None)
    assert asked == [iq.TAP_START, 1 - iq.TAP_START] and out["tap_start"] == 1 - iq.TAP_START


def test_a_seed_whose_tap_keeps_no_start_fails(monkeypatch):
    seed_with_starts(set(), monkeypatch)
    with pytest.raises(iq.MeasureError):
        iq.mismatch_sample(None, 400, None)


def test_compare_draws_with_no_block_under_test():
    assert iq.compare_draws(FULL, NOMINAL, NOMINAL, "none") == (0, 4)
    with pytest.raises(iq.MeasureError):
        iq.compare_draws(FULL, FULL, NOMINAL, "none")


# ---- the operating point's retry by source stepping ---------------------------------------------

def test_a_failed_gmin_homotopy_is_seen():
    log = ("Note: Starting dynamic gmin stepping\nError: 2.81455e+154, 2 out of range for ^\n"
           "    in line b.xoq.xrlka.brbody\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert spice.op_stepping_failed(log)


def test_a_transient_stopped_at_its_first_point_is_seen():
    log = ("Note: Dynamic gmin stepping completed\n"
           "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\n")
    assert spice.op_stepping_failed(log)


def test_a_clean_operating_point_is_not_retried():
    assert not spice.op_stepping_failed("Note: Starting dynamic gmin stepping\n"
                                     "Note: Dynamic gmin stepping completed\n")
    assert not spice.op_stepping_failed("")


def test_the_source_stepping_option_leaves_gmin_stepping_out():
    assert spice.OP_SOURCE.split() == [".options", "gminsteps=0"]


def test_both_converters_averages_start_equal_at_mid_rail():
    assert set(iq.CONV_AVG) == {"xci.va", "xci.vab", "xcq.va", "xcq.vab"}
    assert 0.45 < iq.CONV_MID < 0.5


# ---- the trim test that stops once its lock test has failed (failed_early, alone_control) ------

INJ = np.arange(0, 300e-9, 1.25e-9) + 0.3e-9          # the drive's rising edges at 800 MHz


def divider_edges(f_hz, t_to, t0=0.7e-9):
    return np.arange(t0, t_to, 1 / f_hz)


def test_a_beating_divider_has_failed_on_the_part_run():
    part = INJ[INJ <= 125e-9]
    failed, info = iq.failed_early(divider_edges(420e6, 125e-9), part, 100e-9)
    assert failed and info["drift_turns"] >= 0.25


def test_a_locked_divider_decides_nothing_on_the_part_run():
    part = INJ[INJ <= 125e-9]
    failed, info = iq.failed_early(divider_edges(400e6, 125e-9), part, 100e-9)
    assert not failed and info["drift_turns"] < 0.05


def test_a_slow_beat_decides_nothing_early_and_fails_on_the_whole():
    """3 MHz of beat: 0.08 turns by 125 ns, 0.6 over the whole window."""
    part = INJ[INJ <= 125e-9]
    assert not iq.failed_early(divider_edges(403e6, 125e-9), part, 100e-9)[0]
    ok, info = iq.trim.lock_test(divider_edges(403e6, 300e-9), INJ, 100e-9, INJ[-1])
    assert not ok and info["drift_turns"] > 0.5


def test_what_fails_on_a_part_fails_on_the_whole():
    for f in np.linspace(380e6, 420e6, 41):
        out = divider_edges(f, 300e-9)
        for t_part in iq.T_LOOKS:
            if iq.failed_early(out[out <= t_part], INJ[INJ <= t_part], 100e-9)[0]:
                assert not iq.trim.lock_test(out, INJ, 100e-9, INJ[-1])[0], (f, t_part)


def test_a_part_with_too_few_divider_edges_decides_nothing():
    part = INJ[INJ <= 104e-9]
    assert iq.failed_early(divider_edges(400e6, 104e-9), part, 100e-9) == (False, {})
    assert iq.failed_early(np.array([]), INJ[INJ <= 100e-9], 100e-9) == (False, {})


def test_garbled_edges_are_refused():
    with pytest.raises(ValueError):
        iq.failed_early(divider_edges(400e6, 125e-9)[::-1], INJ[INJ <= 125e-9], 100e-9)


def stops_at(tmp_path, f_hz, q_deg=90):
    """ngspice on the trim test's .control lines with sine I and Q at f_hz (Q q_deg after I)
    against a 400 MHz target: the time the run stopped at."""
    ctl = "\n".join(iq.alone_control(400, 300e-9))
    deck = f"""* I and Q as sines
Vi ip 0 sin(0 0.3 {f_hz:.6g} 0 0 0)
Vq qp 0 sin(0 0.3 {f_hz:.6g} 0 0 {-q_deg})
Vn in 0 0
Vm qn 0 0
Vo op 0 sin(0 1 800meg)
.tran 20p 300n 0 20p
.control
set num_threads=1
{ctl}
wrdata {tmp_path}/run.dat v(ip) v(qp)
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    p = __import__("subprocess").run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                                     capture_output=True, text=True)
    assert p.returncode == 0 and "rror" not in p.stdout + p.stderr
    return float(np.loadtxt(tmp_path / "run.dat", skiprows=1)[-1, 0])


@pytest.mark.parametrize("f_hz, q_deg, t_ns", [
    (460e6, 90, 120.0),      # 0.6 turns a 10 ns: stopped at the first look
    (340e6, -90, 120.0),     # turning the other way, slow
    (430e6, 90, 120.0),      # 0.6 turns by 120 ns
    (420e6, -90, 130.0),     # 0.4 turns by 120 ns, 0.6 by 130 (a seed's code 9)
    (410e6, 90, 165.0),      # 0.45 turns by 145 ns, 0.65 by 165
    (400e6, 90, 300.0),      # locked: run whole
    (400e6, -90, 300.0),     # locked, Q the other side of I
    (404e6, 90, 300.0),      # 0.4 turns by 200 ns: run whole, for the lock test to judge
])
def test_the_run_stops_at_the_first_look_past_the_limit(tmp_path, f_hz, q_deg, t_ns):
    assert stops_at(tmp_path, f_hz, q_deg) * 1e9 == pytest.approx(t_ns, abs=0.05)


def test_a_divider_that_does_not_run_stops_at_the_first_look(tmp_path):
    assert stops_at(tmp_path, 1.0, 0) * 1e9 == pytest.approx(120.0, abs=0.05)


def test_the_first_look_holds_three_edges_of_the_slowest_divider():
    """ss code 0 ran at 211 MHz on the ring (CI run H): three I edges in the part window."""
    assert (iq.T_LOOKS[0] - iq.foyl.T_TRIM_SET) * 200e6 >= 3


class StoppingSim:
    """A stand-in for spice.Sim: each trim run writes I of a divider at f_hz against an ideal
    800 MHz drive, up to stop_s (up to 300 ns for a run made whole); runs are listed."""

    def __init__(self, folder, f_hz, stop_s):
        self.dir, self.f, self.stop, self.names = folder, f_hz, stop_s, []

    def run(self, name, body, levels=()):
        self.names.append(name)
        t_end = 300e-9 if name.endswith("_whole") else self.stop
        t = np.arange(0, t_end + 1e-15, 20e-12)
        op = square(t, 1.25e-9, 0.5, 0.3e-9, vdd=1.0)
        i = np.sin(2 * np.pi * self.f * t)
        np.savetxt(self.dir / f"{name}.dat", np.column_stack([t, op, i, -i]),
                   header="time v(op) v(ip) v(in)", comments="")


@pytest.fixture
def alone_stub(monkeypatch):
    monkeypatch.setattr(iq, "alone_circuit", lambda sim, lk, code, rate: [])
    monkeypatch.setattr(iq, "log", lambda msg: None)
    return {"vreg": 1.0, "edge_ps": 300.0}


def test_a_run_stopped_where_it_failed_is_not_made_again(tmp_path, alone_stub):
    sim = StoppingSim(tmp_path, 440e6, 110e-9)
    ok, info = iq.divider_alone_locked(sim, alone_stub, 12, 400, "trim12")
    assert not ok and sim.names == ["trim12"] and info["stopped_ns"] == pytest.approx(110, abs=0.1)


def test_a_run_stopped_where_it_has_not_failed_is_made_whole(tmp_path, alone_stub):
    sim = StoppingSim(tmp_path, 400e6, 110e-9)          # locked, but stopped early: run whole
    ok, info = iq.divider_alone_locked(sim, alone_stub, 5, 400, "trim5")
    assert ok and sim.names == ["trim5", "trim5_whole"]


def test_a_whole_run_is_judged_on_the_whole_window(tmp_path, alone_stub):
    sim = StoppingSim(tmp_path, 403e6, 300e-9)          # a slow beat the looks let through
    ok, info = iq.divider_alone_locked(sim, alone_stub, 9, 400, "trim9")
    assert not ok and sim.names == ["trim9"] and info["drift_turns"] > 0.5
    sim = StoppingSim(tmp_path, 400e6, 300e-9)
    assert iq.divider_alone_locked(sim, alone_stub, 5, 400, "trim5")[0]


class DeckSim:
    """Records the deck bodies it is given; runs nothing."""

    class Stop(Exception):
        pass

    def __init__(self, folder):
        self.dir, self.cond, self.bodies = folder, {"vdd": 1.8}, []
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(".subckt tap a b\n.ends\n")

    def run(self, name, body, levels=()):
        self.bodies.append(body)
        raise DeckSim.Stop


def test_the_sweeps_trim_test_is_the_sequencers(tmp_path):
    """ring_locked's deck made whole is foyl.divider_locked's, but for the saved vectors."""
    lk = {"band": 5, "vctrl": 0.9777, "f_mhz": 800.0, "vreg": 0.98}
    sim = DeckSim(tmp_path)
    with pytest.raises(DeckSim.Stop):
        iq.foyl.divider_locked(sim, 5, 0.9777, 6, 400, "trim6")
    with pytest.raises(DeckSim.Stop):
        iq.trim_run(sim, "trim6", iq.ring_circuit(sim, lk, 6), 400e6, iq.ring_edges)
    theirs, ours = sim.bodies
    drop = lambda b: [l for l in b.replace("20p", "2e-11").splitlines()   # noqa: E731
                      if not l.startswith((".save", "wrdata")) and l.strip()]
    ctl = iq.alone_control(400, 300e-9)
    assert drop(ours)[:len(drop(theirs)) - 5] == drop(theirs)[:-5]           # up to `run`
    assert "\n".join(ctl) in ours and drop(theirs)[-5] == "run"


def test_the_ring_edges_are_taken_at_the_middle_of_its_settled_swing():
    t = np.arange(0, 200e-9, 10e-12)
    op = 0.2 + 0.8 * (np.sin(2 * np.pi * 800e6 * t) > 0) * (t > 20e-9)
    e = iq.ring_edges(t, op)
    assert len(e) == len(np.arange(20e-9, 200e-9, 1.25e-9))
    assert iq.ring_edges(t[t < 90e-9], op[t < 90e-9]).size == 0


def test_the_divider_alone_is_driven_by_the_rings_last_stage(tmp_path):
    """The trim test's op and on come from the ring's last stage at the ring's band (ring_lean),
    its inputs from the pulses at p2's edge; no source drives op or on."""
    ring = Path(__file__).resolve().parent.parent / "build/netlist/ring.spice"
    if not ring.exists():
        pytest.fail("build/netlist/ring.spice is missing (make netlists)")
    sim = DeckSim(tmp_path)
    sim.netlist.write_text(ring.read_text() + ".subckt tap a b\n.ends\n")
    lk = {"vreg": 1.0, "edge_ps": 390.0, "edge_cut_ps": 350.0, "band": 5}
    lines = iq.alone_circuit(sim, lk, 8, 400)
    inst = {ln.split()[0].lower(): ln.split() for ln in lines if ln[:1] in "VvXx"}
    assert "vop" not in inst and "von" not in inst
    assert inst["xring"][1:9] == ["dp", "dn", "vreg", "b0", "b1", "b2", "op", "on"]
    assert inst["xring"][-1] == "ring_lean"
    assert [inst[f"vb{k}"][3] for k in range(3)] == ["1.8", "0.0", "1.8"]    # band 5
    assert "pulse(1.00000 0 0 3.5e-10 3.5e-10" in " ".join(inst["vdp"])      # p2 falls as op rises
    inc = [ln.split()[1] for ln in lines if ln.startswith(".include")]
    assert inc == [str(tmp_path / "ring_lean_b5.spice")]
    assert ".subckt ring_lean dp dn vreg b0 b1 b2 op on vss" in Path(inc[0]).read_text()


def test_the_divider_alone_trim_step_is_fifty_a_drive_cycle():
    assert iq.alone_step(400) == pytest.approx(25e-12)          # the drive at 800 MHz
    assert iq.alone_step(320) == pytest.approx(31.25e-12)
    deck = iq.trim_deck(["* circuit"], iq.alone_step(400))
    assert ".tran 2.5e-11 3e-07 0 2.5e-11" in deck
    assert ".tran 2e-11 3e-07 0 2e-11" in iq.trim_deck(["* circuit"])   # the ring's test keeps STEP
