"""Known answers for make plots' reading of a finished run (docs/plots.py): the run folder of a
bench at a corner and rate, and the loop bench's phase error table, a broken one among them."""
import numpy as np
import pytest

import plots


def tree(root, rels, files=("phase_error_per_cycle.csv",)):
    for rel in rels:
        d = root / rel
        d.mkdir(parents=True)
        for f in files:
            (d / f).write_text("x")
    return root


def test_the_one_folder_at_a_point(tmp_path):
    spec = tree(tmp_path, ["loop/tt_400", "loop/tt_320", "loop/ff_400", "loop/tt_360"])
    assert plots.run_folder(spec, "loop", "tt", 400, ["phase_error_per_cycle.csv"]) == spec / "loop/tt_400"
    spec2 = tree(tmp_path / "b", ["loop/tt_rate_400.0", "loop/ff_rate_400.0", "loop/ff_rate_320.0"])
    assert plots.run_folder(spec2, "loop", "ff", 400, []) == spec2 / "loop/ff_rate_400.0"
    # several spec folders (signoff sim's, one a bench): the one holding the bench
    spec3 = tree(tmp_path / "c", ["spur/tt_rate_400.0"])
    assert plots.run_folder([spec3, spec2], "loop", "tt", 400, []) == spec2 / "loop/tt_rate_400.0"
    # signoff sim's folders a corner each: the point is looked for in all of them
    spec4 = tree(tmp_path / "d", ["loop/ss_rate_400.0"])
    assert plots.run_folder([spec2, spec4], "loop", "ss", 400, []) == spec4 / "loop/ss_rate_400.0"


def test_no_folder_or_two_fail(tmp_path):
    spec = tree(tmp_path, ["loop/tt_400", "loop/tt_400_again/tt_400"])
    with pytest.raises(plots.Missing, match="2 run folders"):
        plots.run_folder(spec, "loop", "tt", 400, ["phase_error_per_cycle.csv"])
    with pytest.raises(plots.Missing, match="0 run folders"):
        plots.run_folder(spec, "loop", "ss", 400, [])
    with pytest.raises(plots.Missing):
        plots.run_folder(spec, "spur", "tt", 400, [])
    # a folder without the file a plot needs is not the run's
    with pytest.raises(plots.Missing, match="0 run folders"):
        plots.run_folder(spec, "loop", "tt", 400, ["loop.dat"])


def test_step_table(tmp_path):
    rows = np.array([[5e-9 + k * 25e-9, -1e-9 + k * 1e-10, -1e-9 + k * 1.1e-10, -1e-9, -1e-9]
                     for k in range(10)])
    f = tmp_path / "phase_error_per_cycle.csv"
    np.savetxt(f, rows, delimiter=",", header="a,b,c,d,e", comments="")
    a = plots.step_table(tmp_path)
    assert a.shape == (10, 5) and a[3, 1] == pytest.approx(-7e-10)
    np.savetxt(f, rows[:, :4], delimiter=",", header="a,b,c,d", comments="")
    with pytest.raises(plots.Missing, match="five columns"):
        plots.step_table(tmp_path)


def test_unnamed_run_refused(capsys):
    assert plots.main(["--run", " "]) == 1
    assert "name the run" in capsys.readouterr().out
