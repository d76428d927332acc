"""Known answers for make plots' reading of a finished run (docs/plots.py): the run folder of a
bench at a corner and rate, the loop bench's phase error table, the model bench's tuning curves
and the captions' size, a broken input among them; every committed plot shown somewhere."""
from pathlib import Path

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


# ---- the tuning curves from the model bench's run folder (tests/cases/plots/) ----

CASES = Path(__file__).resolve().parent / "cases" / "plots"
ROOT = Path(__file__).resolve().parent.parent


def test_tuning_curves_read_with_their_shapes():
    tc = plots.read_tuning(CASES / "tuning_curves_ok.npz")
    assert tc["vctrl"].tolist() == [0.8, 1.0, 1.2] and tc["f_mhz"].shape == (8, 3)
    assert tc["f_mhz"][5, 2] == pytest.approx(100 + 500 + 200)
    assert tc["run"] == "model bench at ss 400, the case's run"


@pytest.mark.parametrize("case,says", [("tuning_curves_seven_bands.npz", r"not \[n\] and \[8, n\]"),
                                       ("tuning_curves_no_run.npz", "no array run"),
                                       ("not_there.npz", "not there")])
def test_broken_tuning_curves_stop_the_plot(case, says):
    with pytest.raises(plots.Missing, match=says):
        plots.read_tuning(CASES / case)


def test_tuning_plot_draws_every_band_from_the_run_folder(tmp_path):
    spec = tmp_path / "spec"
    d = spec / "model" / "ss_rate_400.0"
    d.mkdir(parents=True)
    (d / "tuning_curves.npz").write_bytes((CASES / "tuning_curves_ok.npz").read_bytes())
    folder = plots.run_folder([spec], "model", "ss", 400, ["tuning_curves.npz"])
    out = tmp_path / "tuning.png"
    plots.DRAWN.clear()
    with plots.legible_saves():
        plots.tuning_plot(folder, out, "ss", "model bench, run Z")
    assert out.stat().st_size > 1000
    fig = plots.DRAWN[-1]
    ax = fig.axes[0]
    bands = [ln for ln in ax.get_lines() if ln.get_label().startswith("band")]
    assert len(bands) == 8
    assert bands[3].get_ydata().tolist() == pytest.approx([400, 500, 600])
    title = ax.get_title()
    assert "run Z" in title and "the case's run" in title and "dirty" not in title
    assert ax.title.get_fontsize() == plots.CAPTION_PT


def test_every_text_legible_and_long_captions_wrapped():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4.2))
    ax.plot([0, 1], [0, 1], label="a")
    ax.legend(fontsize=7)
    ax.set_xlabel("x", fontsize=6)
    ax.set_title("Foyl ring tuning curves on transistors, ss\n(" + "a long run name " * 8 + ")", fontsize=9)
    plots.legible(fig)
    from matplotlib.text import Text
    sizes = [t.get_fontsize() for t in fig.findobj(Text) if t.get_text()]
    assert min(sizes) >= plots.MIN_PT
    lines = ax.get_title().split("\n")
    assert len(lines) >= 3 and max(len(l) for l in lines) <= int(6 * 72 * ax.get_position().width / (0.55 * 11)) + 1
    plt.close(fig)


def test_every_committed_plot_is_shown_by_the_readme_or_the_datasheet():
    import datasheet
    shown = (ROOT / "README.md").read_text() + " ".join(f"plots/{n}" for n, _ in datasheet.PLOTS)
    for png in sorted((ROOT / "docs" / "plots").glob("*.png")):
        assert f"plots/{png.name}" in shown, png.name
