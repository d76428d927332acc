"""Known answers for benches/core_minutes.py: CPU time from each run's own accounting."""
import os

import pytest

import core_minutes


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
    })
    t = core_minutes.tally([spec])
    assert t[("foyl", "loop")][:2] == (2, pytest.approx(720.0))
    assert t[("foyl", "loop")][4] == pytest.approx(600.0)      # the longest run
    assert t[("foyl", "obuf")][:2] == (1, pytest.approx(90.0))  # the last, cumulative line
    assert core_minutes.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "12.0" in out and "13.5" in out and "within the budget of 240" in out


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
    spec = make_tree(tmp_path, {"loop/tt_400": {"cpu_seconds.txt": "cpu_seconds 15000\n"}})
    assert core_minutes.main([str(spec)]) == 0
    assert "OVER the budget of 240" in capsys.readouterr().out


def test_a_run_without_accounting_fails(tmp_path):
    spec = make_tree(tmp_path, {"pfd/tt": {"run.log": "no figure here\n"}})
    assert core_minutes.main([str(spec)]) == 1
    spec2 = make_tree(tmp_path / "b", {"cal/tt": {"cpu_seconds.txt": "cpu_seconds lots\n"}})
    assert core_minutes.main([str(spec2)]) == 1


def test_missing_folder_fails(tmp_path):
    assert core_minutes.main([str(tmp_path / "nothing")]) == 1
