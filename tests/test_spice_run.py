"""Known answers of Sim.run's repeats: source stepping after a failed gmin stepping, then the
default solver after KLU failed by both."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

GMIN_FAIL = "Error: 3.71613e+179, 2 out of range for ^\nWarning: Dynamic gmin stepping failed\n"


def fake_sim(tmp_path, monkeypatch, outcomes):
    """A Sim whose ngspice answers each run with the next of outcomes (stdout, exit code) and
    records the deck it was given."""
    monkeypatch.setattr(spice, "under_signoff", lambda: False)
    sim = spice.Sim(tmp_path, corner="tt", rate=400, cells=["bias"])
    decks = []

    def run(cmd, cwd, capture_output, text, env):
        decks.append(Path(cmd[-1]).read_text())
        out, rc = outcomes[len(decks) - 1]
        return subprocess.CompletedProcess(cmd, rc, out, "")
    monkeypatch.setattr(spice.subprocess, "run", run)
    return sim, decks


BODY = "R1 a 0 1k\n.tran 1n 10n\n.control\nrun\necho f = 2\n.endc"


def test_a_clean_run_is_one_deck_on_klu(tmp_path, monkeypatch):
    sim, decks = fake_sim(tmp_path, monkeypatch, [("f = 2\n", 0)])
    assert sim.run("a", BODY, levels=()) == {"f": 2.0}
    assert len(decks) == 1 and spice.KLU in decks[0] and spice.OP_SOURCE not in decks[0]


def test_a_failed_gmin_stepping_is_repeated_by_source_stepping_on_klu(tmp_path, monkeypatch):
    sim, decks = fake_sim(tmp_path, monkeypatch, [(GMIN_FAIL, 1), ("f = 2\n", 0)])
    assert sim.run("a", BODY, levels=()) == {"f": 2.0}
    assert len(decks) == 2 and spice.KLU in decks[1] and spice.OP_SOURCE in decks[1]
    assert (tmp_path / "a_gmin.log").exists()


def test_klu_failed_by_both_goes_to_the_default_solver(tmp_path, monkeypatch):
    sim, decks = fake_sim(tmp_path, monkeypatch,
                          [(GMIN_FAIL, 1), ("Error: source stepping failed\n", 1), ("f = 2\n", 0)])
    assert sim.run("a", BODY, levels=()) == {"f": 2.0}
    assert len(decks) == 3
    assert spice.KLU not in decks[2] and spice.OP_SOURCE not in decks[2]
    assert (tmp_path / "a_klu.log").exists()


def test_every_repeat_failing_fails_the_run(tmp_path, monkeypatch):
    sim, decks = fake_sim(tmp_path, monkeypatch, [(GMIN_FAIL, 1), ("Error: x\n", 1),
                                                   (GMIN_FAIL, 1), ("Error: y\n", 1)])
    with pytest.raises(spice.SimError):
        sim.run("a", BODY, levels=())
    assert len(decks) == 4 and spice.OP_SOURCE in decks[3] and spice.KLU not in decks[3]


def test_a_noise_deck_runs_on_the_default_solver(tmp_path, monkeypatch):
    sim, decks = fake_sim(tmp_path, monkeypatch, [("f = 2\n", 0)])
    sim.run("a", "R1 a 0 1k\nV1 a 0 dc 0 ac 1\n.control\nnoise v(a) V1 dec 1 1 10\n.endc", levels=())
    assert spice.KLU not in decks[0]


def test_klu_failing_past_its_operating_point_goes_to_the_default_solver(tmp_path, monkeypatch):
    sim, decks = fake_sim(tmp_path, monkeypatch,
                          [("Initial Transient Solution\nError: 2.57335e+163, 2 out of range for ^\n", 0),
                           ("f = 2\n", 0)])
    assert sim.run("a", BODY, levels=()) == {"f": 2.0}
    assert len(decks) == 2 and spice.KLU not in decks[1] and spice.OP_SOURCE not in decks[1]
    assert (tmp_path / "a_klu.log").exists()


def test_a_default_solver_failure_past_its_operating_point_is_not_repeated(tmp_path, monkeypatch):
    body = "R1 a 0 1k\nV1 a 0 dc 0 ac 1\n.control\nnoise v(a) V1 dec 1 1 10\n.endc"
    sim, decks = fake_sim(tmp_path, monkeypatch, [("Error: timestep too small\n", 1)])
    with pytest.raises(spice.SimError):
        sim.run("b", body, levels=())
    assert len(decks) == 1
