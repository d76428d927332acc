"""One ngspice process for many runs: known answers against one process a run."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import iq
import ngsession
import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_a_deck_splits_into_its_circuit_and_its_commands():
    circ, ctl = ngsession.split_deck("V1 a 0 1\nR1 a 0 1k\n.control\nrun\nprint v(a)\nquit\n.endc\n"
                                     ".ic v(a)=0")
    assert circ == ["V1 a 0 1", "R1 a 0 1k", ".ic v(a)=0"] and ctl == ["run", "print v(a)"]


def test_plain_sources_are_altered_and_nothing_else():
    old = ["Vdd vdd 0 1.8", "Vt0 t0 0 0.0", "Vctl vctrl 0 0.977658", "R1 a b 1k"]
    new = ["Vdd vdd 0 1.8", "Vt0 t0 0 1.8", "Vctl vctrl 0 0.974526", "R1 a b 1k"]
    assert ngsession.alters(old, new) == ["alter vt0 dc = 1.8", "alter vctl dc = 0.974526"]
    assert ngsession.alters(old, old) == []
    assert ngsession.alters(None, new) is None
    assert ngsession.alters(old, new[:3]) is None                                # a line fewer
    assert ngsession.alters(old, old[:3] + ["R1 a b 2k"]) is None                # not a source
    assert ngsession.alters(old, ["Vdd vdd 0 1.8", "Vt0 t1 0 1.8"] + old[2:]) is None  # its nodes
    assert ngsession.alters(["Vr r 0 PULSE(0 1.8 5n)"], ["Vr r 0 PULSE(0 1.8 5.1n)"]) is None


def test_an_error_voids_a_run_but_an_echoed_command_does_not():
    assert ngsession.bad_lines("ngspice 3 -> echo error\nerror\n") == ["error"]
    assert ngsession.bad_lines("ngspice 3 -> tran 1n 10n\nError: timestep too small\n")
    assert ngsession.bad_lines("bogus: no such command available in ngspice\n")
    assert not ngsession.bad_lines("ngspice 3 -> echo no error\nno error\ndone = 1\n")


def test_figures_are_read_as_sim_run_reads_them():
    assert ngsession.figures("ngspice 4 -> echo f = 2\nf = 2\nvr = 1.5e-3 from= 1 to= 2\n") == {"f": 2.0}


# A divider-like deck with a stop at a look, as the trim test has it: a session runs it at two
# source values, one stopped early, and each run's waveform is the one a fresh process writes.
DECK = """V1 a 0 {v}
Vs s 0 sin(0 1 400meg)
B1 b 0 v = v(a) * v(s)
R1 b c 1k
C1 c 0 1p
.options method=trap
.tran 20p 60n 0 20p
.save v(c)
.control
set num_threads=1
{ctl}
set wr_singlescale
wrdata {dat} v(c)
echo done = 1
.endc"""
STOPPED = "stop when time gt 20n\nrun\nlet going = 0"


def batch(tmp_path, name, body):
    """The deck run alone, with the solver line a session's deck gets (spice.solver)."""
    solver = "".join(x + "\n" for x in spice.solver(body))
    (tmp_path / f"{name}.sp").write_text(f"* {name}\n{solver}{body}\n.end\n")
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True,
                       env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path / "spiceinit")})
    assert p.returncode == 0 and "rror" not in p.stdout + p.stderr
    return np.loadtxt(tmp_path / f"{name}.dat")


class ToySim:
    def __init__(self, folder):
        self.dir, self.runs = folder, 0
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* none\n")
        self.netlist.write_text("* none\n")
        spice.write_spiceinit(folder / "spiceinit")


@pytest.fixture
def toy(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "under_signoff", lambda: False)
    return ToySim(tmp_path)


def test_a_session_runs_each_deck_as_a_fresh_process_does(toy, tmp_path):
    s = ngsession.Session(toy)
    runs = [("a", 1.0, "run"), ("b", 0.7, STOPPED), ("c", 0.7, "run"), ("d", 1.0, "run")]
    try:
        for name, v, ctl in runs:
            s.run(name, DECK.format(v=v, ctl=ctl, dat=tmp_path / f"{name}.dat"), (), None)
            (tmp_path / f"{name}_s.dat").write_bytes((tmp_path / f"{name}.dat").read_bytes())
    finally:
        s.close()
    assert s.sources == 1 and toy.runs == 4
    for name, v, ctl in runs:
        got = np.loadtxt(tmp_path / f"{name}_s.dat")
        want = batch(tmp_path, name, DECK.format(v=v, ctl=ctl, dat=tmp_path / f"{name}.dat"))
        assert got.shape == want.shape and np.array_equal(got, want), name
    assert np.loadtxt(tmp_path / "b_s.dat")[-1, 0] < 21e-9 < np.loadtxt(tmp_path / "c_s.dat")[-1, 0]


def test_a_session_sources_another_circuit_in_place_of_the_last(toy, tmp_path):
    s = ngsession.Session(toy)
    try:
        s.run("a", DECK.format(v=1.0, ctl="run", dat=tmp_path / "a.dat"), (), None)
        s.run("b", DECK.format(v=1.0, ctl="run", dat=tmp_path / "b.dat").replace("1p", "2p"), (), None)
    finally:
        s.close()
    assert s.sources == 2


def test_an_error_in_a_session_raises_and_closes_it(toy, tmp_path):
    s = ngsession.Session(toy)
    with pytest.raises(ngsession.SessionError):
        s.run("a", DECK.format(v=1.0, ctl="run\nmeas tran x when v(c)=5", dat=tmp_path / "a.dat"), (), None)
    assert s.proc is None
    with pytest.raises(ngsession.SessionError):
        s.run("b", DECK.format(v=1.0, ctl="bogus", dat=tmp_path / "b.dat"), (), None)
    s.close()


def test_a_session_whose_process_died_raises(toy, tmp_path):
    s = ngsession.Session(toy)
    s.run("a", DECK.format(v=1.0, ctl="run", dat=tmp_path / "a.dat"), (), None)
    s.proc.kill()
    s.proc.wait()
    with pytest.raises(ngsession.SessionError):
        s.run("b", DECK.format(v=0.5, ctl="run", dat=tmp_path / "b.dat"), (), None)
    s.close()


def test_the_bench_makes_a_failed_session_run_again_as_its_own_deck(tmp_path, monkeypatch):
    """The session sees an unknown command as a failure; the deck run alone does not, so the
    run's figures are the deck's; a deck that fails alone too raises SimError. ngspice's lines of
    the void run stay in its session log, out of the bench's output (the first CI run of 63b995d:
    signoff took them, printed there, for the command's own)."""
    said = []
    monkeypatch.setattr(iq, "log", said.append)
    sim = iq.BenchSim(tmp_path, corner="tt", rate=400, cells=["bias"])
    deck = DECK.format(v=1.0, ctl="run\nbogus", dat=tmp_path / "a.dat")
    assert sim.run("a", deck, levels=(), raw=True)["done"] == 1 and sim.fallbacks == 1
    assert "bogus" in (tmp_path / "a_session.log").read_text()
    assert said == ["a: the session's run was void (ngspice's lines in a_session.log); "
                    "made again as its own deck"]
    with pytest.raises(spice.SimError):
        sim.run("b", DECK.format(v=1.0, ctl="run\nmeas tran x when v(c)=5", dat=tmp_path / "b.dat"),
                levels=(), raw=True)
    assert sim.fallbacks == 2
    sim.close()


TOY = """Vdd vdd 0 1.8
Vt t 0 0
Xci a1 vss cml2cmos
Ra1 a1 vdd 10k
XDcp b2 b2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
Rb2 b2 t 10k
Xilfd a3 b3 vss ilfd
Ra3 a3 vdd 10k
Rb3 b3 vdd 10k
Vss vss 0 0"""


def test_a_seed_keeps_its_draws_across_alters_and_sources(tmp_path, monkeypatch):
    """The kit's mismatch on a seed: each device's drawn parameter read in a session, after an
    operating point on it with a source altered, and after another circuit was sourced in
    between, is what a fresh process draws, to the last printed digit."""
    monkeypatch.setattr(iq, "log", lambda msg: None)
    sim = iq.BenchSim(tmp_path, corner="tt", rate=400, cells=["bias"])
    spice.write_header(sim.header, "tt", 400, seed="7")
    sim.netlist = str(CASES / "iq_split_cells.spice")
    high = TOY.replace("Vt t 0 0", "Vt t 0 1.8")
    try:
        first = iq.deck_params(sim, "first", TOY, sim.netlist, levels=())
        sim.run("op", high + "\n.control\nop\necho done = 1\n.endc", (), raw=True)
        altered = iq.deck_params(sim, "altered", high, sim.netlist, levels=())
        n_alter = sum(s.sources for s in sim._sessions)
        other = iq.deck_params(sim, "other", TOY.replace("10k", "11k"), sim.netlist, levels=())
        again = iq.deck_params(sim, "again", TOY, sim.netlist, levels=())
    finally:
        sim.close()
    plain = spice.Sim(tmp_path / "fresh", corner="tt", rate=400, cells=["bias"])
    spice.write_header(plain.header, "tt", 400, seed="7")
    prints = "\n".join(f"print @{n}[{iq.PARAM[n[0]]}]" for n in first)
    plain.run("fresh", TOY + f"\n.control\n{prints}\necho done = 1\nquit\n.endc", levels=(),
              netlist=sim.netlist)
    fresh = {n: float(v) for n, v in re.findall(r"^@(\S+)\[\w+\]\s*=\s*(\S+)",
                                                (plain.dir / "fresh.log").read_text(), re.M)}
    assert n_alter == 1 and sum(s.sources for s in sim._sessions) == 3 and sim.fallbacks == 0
    assert first and first == altered == other == again == fresh
    assert any(v != 0 for n, v in first.items() if n.startswith("m."))


def test_two_sessions_in_one_folder_each_run_their_own_circuit(toy, tmp_path):
    """A sweep's threads share the run folder: each session sources its own file, so each run's
    waveform is its own deck's even when both are sourced at once."""
    from concurrent.futures import ThreadPoolExecutor
    sims = [ngsession.Session(toy, "a"), ngsession.Session(toy, "b")]
    decks = {name: DECK.format(v=v, ctl="run", dat=tmp_path / f"{name}.dat").replace("1p", cap)
             for name, v, cap in (("x", 1.0, "1p"), ("y", 0.5, "3p"))}
    try:
        with ThreadPoolExecutor(2) as pool:
            list(pool.map(lambda sn: sn[0].run(sn[1], decks[sn[1]], (), None), zip(sims, decks)))
    finally:
        for s in sims:
            s.close()
    for name in decks:
        got = np.loadtxt(tmp_path / f"{name}.dat")
        assert np.array_equal(got, batch(tmp_path, name, decks[name])), name
    assert {p.name for p in tmp_path.glob("session_*.sp")} == {"session_a_1.sp", "session_b_1.sp"}


def test_a_transient_stopped_at_its_first_point_voids_the_run():
    """CI run L, seed 14's trim test at code 4: 'Timestep too small; initial timepoint' in the
    session, one data row written; the run must be made again as its own deck."""
    text = ("No. of Data Rows : 1\n"
            "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\n"
            "run simulation(s) aborted\n")
    assert ngsession.bad_lines(text) == [text.splitlines()[1]]
    assert ngsession.bad_lines("No. of Data Rows : 7125\n") == []


def test_the_solver_is_klu_but_where_a_deck_holds_a_noise_analysis():
    assert spice.solver(DECK) == [".options klu"]
    assert spice.solver("R1 a 0 1k\n.noise v(a) v1 dec 10 1 1e6\n") == []
    assert spice.solver(".control\n  noise v(out) vin dec 10 1e3 1e9\n.endc\n") == []
    assert spice.solver(".control\nprint onoise_total\n.endc\n") == [".options klu"]
