"""Known-answer tests of the tuning curves' staircase windows and of the run counter."""
import json
from pathlib import Path

import numpy as np
import pytest

import measure
import runcost
import spice

CASE = Path(__file__).parent / "cases" / "model" / "tuning_zeros_ss.json"


def saved():
    return json.loads(CASE.read_text())


def windows_in(run, hold, count):
    """The committed windows (hold after each step, count long) laid on the saved run's steps."""
    _, wins, _ = measure.tuning_schedule(run["vctrl"], run["first_ns"], run["hold_ns"],
                                         run["count_ns"])
    out = []
    for k, (a, _) in enumerate(wins):
        start = a if k == 0 else a - run["hold_ns"] * 1e-9 + hold * 1e-9
        out.append((start, start + count[k] * 1e-9))
    return out, wins


@pytest.mark.parametrize("band", [0, 7])
def test_committed_windows_read_the_settled_plateau(band):
    # the saved run (ss, make-model cells, bands 0 and 7) held every plateau 40 ns longer than
    # the committed count; its last 40 ns are the reference the committed window must meet
    run = saved()
    z = run[f"zeros_b{band}"]
    ours, long_wins = windows_in(run, measure.TUNE_HOLD_NS, measure.TUNE_COUNT_NS)
    ref = measure.plateau_freqs_z(z, [(b - 40e-9, b) for _, b in long_wins])
    got = measure.plateau_freqs_z(z, ours)
    assert np.all(np.abs(got / ref - 1) < 2e-3), (got, ref)
    assert np.all(np.diff(ref) < 0)          # 1.2, 1.0, 0.8 V: the ring slows down the staircase


def test_the_schedule_is_the_committed_one():
    pts, wins, t_stop = measure.tuning_schedule(list(measure.TUNE_VCTRL))
    assert [round(a * 1e9, 3) for a, _ in wins] == [22.0, 62.0, 107.0]
    assert round(t_stop * 1e9, 1) == 137.2
    assert pts[0] == (0.0, 1.2) and pts[-1][1] == 0.8


def test_the_shortest_windows_read_the_settled_plateau():
    # band 7's windows as short as 3.2 of its own cycles (the band above any band counts 3.2 of
    # the slower band below): still within 0.2 % of the settled plateau
    run = saved()
    z = run["zeros_b7"]
    ours, long_wins = windows_in(run, measure.TUNE_HOLD_NS, measure.TUNE_COUNT_NS)
    ref = measure.plateau_freqs_z(z, [(b - 40e-9, b) for _, b in long_wins])
    cnt, _ = measure.tuning_next(ref)
    short, _ = windows_in(run, measure.TUNE_HOLD_NS, cnt)
    got = measure.plateau_freqs_z(z, short)
    assert np.all(np.abs(got / ref - 1) < 2e-3), (got, ref)


def test_next_band_windows_and_step():
    cnt, st = measure.tuning_next([318.0, 212.0, 106.0])
    assert cnt == (10.063, 15.094, 30.189) and st == 40         # 477 MHz guessed: 41 ps, cap 40
    cnt, st = measure.tuning_next([1000.0, 700.0, 400.0], [900.0, 600.0, 300.0])
    assert cnt == (3.2, 4.571, 8.0) and st == 18                 # 1111 MHz guessed: 18.0 ps
    assert measure.tuning_step_ps(318.0) == 40 and measure.tuning_step_ps(1162.0) == 17


def test_a_window_cut_too_early_is_refused():
    # band 7's 0.8 V plateau read 10 ns after its step: the ring is still slowing
    run = saved()
    ours, _ = windows_in(run, 10.0, measure.TUNE_COUNT_NS)
    with pytest.raises(measure.RingError, match="not settled"):
        measure.plateau_freqs_z(run["zeros_b7"], ours)


def test_too_few_zeros_and_broken_zeros_raise():
    with pytest.raises(measure.RingError, match="rising zeros"):
        measure.plateau_freqs_z([1e-9, 2e-9], [(0, 3e-9)])
    with pytest.raises(measure.RingError, match="finite"):
        measure.plateau_freqs_z([1e-9, np.nan, 3e-9], [(0, 4e-9)])
    with pytest.raises(measure.RingError, match="finite"):
        measure.plateau_freqs_z([1e-9, 3e-9, 2e-9], [(0, 4e-9)])


def test_a_steady_ring_reads_its_frequency():
    z = np.arange(40) * 2e-9 + 0.3e-9            # 500 MHz
    f = measure.plateau_freqs_z(z, [(5e-9, 25e-9), (30e-9, 70e-9)])
    assert np.allclose(f, 500.0)


def test_counted_sim_runs_a_repeated_deck_once(monkeypatch, tmp_path):
    calls = []

    def fake_run(self, name, body, levels=(), netlist=None):
        calls.append(name)
        return {"f_mhz": 100.0 + len(calls)}

    monkeypatch.setattr(spice.Sim, "run", fake_run)
    monkeypatch.setattr(spice.Sim, "__init__", lambda self, *a, **k: None)
    s = runcost.CountedSim(tmp_path)
    a = s.run("ring_b7_vmid", "deck A")
    b = s.run("ring_b7_vmid", "deck A")
    c = s.run("ring_b7_vmid", "deck B")          # another text is another run
    s.run("isf_b7", "deck C")
    assert calls == ["ring_b7_vmid", "ring_b7_vmid", "isf_b7"]
    assert a == b and c != a
    kinds = s.by_kind()
    assert kinds["ring run (40 ns)"][:2] == (2, 1) and kinds["ISF kicks"][:2] == (1, 0)
    s.write(tmp_path / "runs.csv")
    rows = (tmp_path / "runs.csv").read_text().splitlines()
    assert rows[0] == "name,kind,cpu_s,repeat" and len(rows) == 5 and rows[2].endswith(",1")


def test_write_tuning_csv(tmp_path):
    import foyl
    tune = {"bands": np.arange(2), "vctrl": np.array([1.2, 1.0]),
            "f_mhz": np.array([[318.0, 212.0], [400.0, 300.0]]),
            "vreg": np.array([[1.2, 1.0], [1.2, 1.0]]), "step_ps": np.array([40, 20])}
    foyl.write_tuning(tmp_path / "t.csv", tune)
    lines = (tmp_path / "t.csv").read_text().splitlines()
    assert lines[0] == "band,vctrl_v,f_mhz,vreg_v,step_ps" and len(lines) == 5
    assert lines[3] == "1,1.2000,400.0000,1.20000,20"


def test_counted_sim_counts_a_failed_run_and_raises(monkeypatch, tmp_path):
    def bad_run(self, name, body, levels=(), netlist=None):
        raise spice.SimError(f"{name}: ngspice failed")

    monkeypatch.setattr(spice.Sim, "run", bad_run)
    monkeypatch.setattr(spice.Sim, "__init__", lambda self, *a, **k: None)
    s = runcost.CountedSim(tmp_path, csv=tmp_path / "runs.csv")
    with pytest.raises(spice.SimError):
        s.run("tuning_b0", "deck")
    rows = (tmp_path / "runs.csv").read_text().splitlines()
    assert len(rows) == 2 and rows[1].startswith("tuning_b0,tuning curves,")
    with pytest.raises(spice.SimError):          # a failed deck is never answered as a repeat
        s.run("tuning_b0", "deck")
