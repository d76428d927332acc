"""Known answers for benches/core_minutes.py: CPU time from each run's own accounting."""
import os
import re
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import core_minutes

ROOT = Path(__file__).resolve().parent.parent


def make_tree(root, runs):
    for rel, files in runs.items():
        d = root / "foyl" / "spec" / rel
        d.mkdir(parents=True)
        for name, text in files.items():
            (d / name).write_text(text)
    return root / "foyl" / "spec"


def test_sums_command_and_deck_runs(tmp_path, capsys):
    spec = make_tree(tmp_path, {
        "loop/tt_400": {"run.log": "x", "cpu_seconds.txt": "cpu_seconds 600.0\n"},
        "loop/ss_400": {"run.log": "x", "cpu_seconds.txt": "cpu_seconds 120\n"},
        "obuf/tt": {"run.log": "Total analysis time (seconds) = 30\nTotal analysis time (seconds) = 90\n"},
        # a deck run with its own CPU figure: that, not ngspice's wall time in run.log
        "pfd/tt": {"run.log": "Total analysis time (seconds) = 900\n",
                   "cpu_seconds.txt": "cpu_seconds 450.5\n"},
    })
    t = core_minutes.tally([spec])
    assert t[("foyl", "loop")][:2] == (2, pytest.approx(720.0))
    assert t[("foyl", "loop")][4] == pytest.approx(600.0)      # the longest run
    assert t[("foyl", "obuf")][:2] == (1, pytest.approx(90.0))  # the last, cumulative line
    assert t[("foyl", "obuf")][5] == 1                          # counted from wall time
    assert t[("foyl", "pfd")][:2] == (1, pytest.approx(450.5))
    assert t[("foyl", "pfd")][5] == 0
    assert core_minutes.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "12.0" in out and "within the budget of 450" in out
    total = [l for l in out.splitlines() if l.startswith("total")][0]
    assert total.split()[1] == "21.0"                            # 12.0 + 1.5 + 7.5
    assert "user + system CPU time" in out
    assert "wall: 1 deck runs without cpu_seconds.txt" in out
    obuf = [l for l in out.splitlines() if " obuf " in l][0]
    assert obuf.split()[-1] == "1"                               # its wall column


def test_timeline_from_file_times(tmp_path, capsys):
    spec = make_tree(tmp_path, {
        "loop/tt_400": {"a.sp": "x", "cpu_seconds.txt": "cpu_seconds 2100\n"},
        "spur/tt_400": {"a.sp": "x", "cpu_seconds.txt": "cpu_seconds 60\n"},
    })
    t0 = 1_800_000_000
    # signoff writes every run's files first (a.sp at t0): a run starts its CPU time before its end
    for rel, b in (("loop/tt_400", 2400), ("spur/tt_400", 60)):
        os.utime(spec / rel / "a.sp", (t0, t0))
        os.utime(spec / rel / "cpu_seconds.txt", (t0 + b, t0 + b))
    t = core_minutes.tally([spec])
    assert t[("foyl", "loop")][2:4] == (t0 + 300, t0 + 2400)
    assert core_minutes.main([str(spec)]) == 0
    line = [l for l in capsys.readouterr().out.splitlines() if " loop " in l][0]
    assert line.split()[-4:] == ["35.0", "35.0", "5.0", "40.0"]   # CPU, longest, from, to


def test_over_budget_is_said(tmp_path, capsys):
    spec = make_tree(tmp_path, {"loop/tt_400": {"cpu_seconds.txt": "cpu_seconds 30000\n"}})
    assert core_minutes.main([str(spec)]) == 0
    assert "OVER the budget of 450" in capsys.readouterr().out


def test_a_run_without_accounting_fails(tmp_path):
    spec = make_tree(tmp_path, {"pfd/tt": {"run.log": "no figure here\n"}})
    assert core_minutes.main([str(spec)]) == 1
    spec2 = make_tree(tmp_path / "b", {"cal/tt": {"cpu_seconds.txt": "cpu_seconds lots\n"}})
    assert core_minutes.main([str(spec2)]) == 1


def test_a_broken_cpu_file_fails(tmp_path):
    # the deck's shell line failed after awk opened its file, or wrote a negative time: never
    # a zero and never the wall figure beside it
    for i, text in enumerate(("", "cpu_seconds -3\n", "cpu_seconds nan\n",
                              "cpu_seconds 1\ncpu_seconds 2\n")):
        spec = make_tree(tmp_path / str(i), {"tap/tt": {
            "run.log": "Total analysis time (seconds) = 30\n", "cpu_seconds.txt": text}})
        assert core_minutes.main([str(spec)]) == 1, text


def deck_benches():
    conf = tomllib.loads((ROOT / "signoff/foyl.toml").read_text())
    return [b["deck"] for b in conf["bench"] if "deck" in b]


def cpu_lines(deck):
    """The deck's accounting lines, from its .control block."""
    text = (ROOT / deck).read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S).group(0)
    return [l for l in control.splitlines()
            if l.startswith("shell ") or l.strip() in ("set noglob", "unset noglob")]


def test_every_deck_writes_its_cpu_time():
    decks = deck_benches()
    assert len(decks) == 9                 # tap and tap_ring among them
    lines = {d: cpu_lines(d) for d in decks}
    first = lines[decks[0]]
    assert len(first) == 3 and "cpu_seconds.txt" in first[1]
    for d in decks:
        assert lines[d] == first, d


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_deck_line_reads_ngspice_cpu_time(tmp_path):
    """The decks' own line, run at the end of a busy deck, writes ngspice's CPU time: within
    0.3 s of getrusage's count for the whole ngspice process (which adds its exit)."""
    deck = "\n".join(["* busy deck", "R1 a 0 1k", "V1 a 0 1", ".control",
                       "set num_threads=1", "op", "let i = 0", "while i < 60000",
                       "let i = i + 1", "end", *cpu_lines(deck_benches()[0]), ".endc", ".end", ""])
    (tmp_path / "busy.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run(["ngspice", "-b", "busy.sp"], cwd=tmp_path, capture_output=True,
                       text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert p.returncode == 0, p.stdout + p.stderr
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    sec, basis = core_minutes.run_seconds(tmp_path)
    assert basis == "cpu"
    assert used > 0.5                                   # the loop did cost something
    assert sec == pytest.approx(used, abs=0.3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_deck_line_that_cannot_read_fails(tmp_path):
    """The same line told to look for another program's name in /proc writes nothing: the run
    has then only its wall time, which the table marks; with no run.log it fails."""
    lines = [l.replace("-v c=ngspice", "-v c=nosuchprogram") for l in cpu_lines(deck_benches()[0])]
    deck = "\n".join(["* deck", "R1 a 0 1k", "V1 a 0 1", ".control", "op", *lines, ".endc",
                       ".end", ""])
    (tmp_path / "bad.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "bad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert not (tmp_path / "cpu_seconds.txt").exists()
    with pytest.raises(core_minutes.NoAccounting):
        core_minutes.run_seconds(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert core_minutes.main([str(tmp_path / "nothing")]) == 1
