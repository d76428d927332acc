"""Known answers for the behavioural loop's figures (benches/foyl.py behav_figures) and the corner
and rate check of make loop, make model and make ilfd (check_point)."""
from pathlib import Path

import pytest

import foyl
import spice

CASES = Path(__file__).resolve().parent / "cases" / "loop_behav"


def test_figures_not_measure_lines():
    figs = foyl.behav_figures((CASES / "run_400_cut.txt").read_text())
    assert list(figs) == list(foyl.BEHAV_FIGURES)
    assert figs["locked"] == 1 and figs["f_i_mhz"] == 400
    assert figs["quad_err_deg"] == pytest.approx(0.1205)
    assert figs["power_mw"] == pytest.approx(5.22)
    assert "pa" not in figs and "ivdd" not in figs and "vc" not in figs


def test_a_missing_figure_fails():
    text = (CASES / "run_400_cut.txt").read_text().replace("lock_us = 1.175\n", "")
    with pytest.raises(spice.SimError, match="lock_us"):
        foyl.behav_figures(text)


def test_nan_and_twice_printed_fail():
    text = (CASES / "run_400_cut.txt").read_text()
    with pytest.raises(spice.SimError, match="quad_err_deg"):
        foyl.behav_figures(text.replace("quad_err_deg = 0.1205", "quad_err_deg = nan"))
    with pytest.raises(spice.SimError, match="twice"):
        foyl.behav_figures(text + "locked = 0\n")


def test_point_check():
    assert foyl.check_point("ss", "320") == 320
    assert foyl.check_point("tt", 400) == 400
    for corner, rate in (("tt", "500"), ("tt", "abc"), ("xx", "400"), ("tt", "")):
        with pytest.raises(SystemExit) as e:
            foyl.check_point(corner, rate)
        assert "valid" in str(e.value)
