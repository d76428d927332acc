"""Known answers for the standby bench's figures (the .tran and .control lines of benches/standby.sp):
a resistor, the saved tt run's supply current replayed, and the analog left on or feeding vdd."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from deck_figures import deck_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches/standby.sp").read_text()
WAVE = ROOT / "tests/cases/standby/tt_200ns_ivdd.csv"   # signoff sim standby at tt, run to 200 ns
VDD = 1.8

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def window():
    """The bench's measured window (s), from its meas line of i(vdd)."""
    m = re.search(r"^meas tran ivdd avg i\(vdd\) from=([0-9.]+)n to=([0-9.]+)n", BENCH, re.M)
    assert m, "benches/standby.sp: no meas of i(vdd)"
    return float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-9


def wave():
    a = np.loadtxt(WAVE, delimiter=",", skiprows=1)
    return a[:, 0], a[:, 1]


def mean(t, i, t0, t1):
    """The trapezoidal mean of i over [t0, t1], its ends interpolated."""
    m = (t > t0) & (t < t1)
    tt = np.r_[t0, t[m], t1]
    ii = np.r_[np.interp(t0, t, i), i[m], np.interp(t1, t, i)]
    return np.trapezoid(ii, tt) / (t1 - t0)


def deck(sources):
    """The bench's own .tran and .control on ideal sources named as the bench's nets."""
    tran = re.search(r"^\.tran .*$", BENCH, re.M).group(0)
    control = re.search(r"^\.control$.*?^\.endc$", BENCH, re.M | re.S).group(0)
    return "\n".join(["* standby bench measurement on ideal sources", f"Vdd vdd 0 {VDD}"] + sources
                     + [tran, control, ".end"]) + "\n"


def test_the_window_holds_the_figure():
    """One cycle from the first fall, against four whole cycles from 88 ns of the same run."""
    t, i = wave()
    t0, t1 = window()
    assert (t0, t1) == (pytest.approx(13e-9), pytest.approx(38e-9))
    short = -mean(t, i, t0, t1) * VDD * 1e6
    long = -mean(t, i, 88e-9, 188e-9) * VDD * 1e6
    assert short == pytest.approx(1036.07, abs=0.01)        # the run's own figure (ngspice's meas)
    assert long == pytest.approx(1026.82, abs=0.01)
    assert abs(short / long - 1) < 0.01


@needs_ngspice
def test_a_resistor(tmp_path):
    got = deck_figures(tmp_path, "standby_r", deck(["R1 vdd 0 18k", "Vvr vreg 0 0", "Vck clk_i 0 0"]))
    assert got["standby_power_uw"] == pytest.approx(180.0, rel=1e-4)
    assert got["standby_vreg_mv"] == pytest.approx(0, abs=1e-6)
    assert got["standby_clk_i_mv"] == pytest.approx(0, abs=1e-6)


@needs_ngspice
def test_the_saved_run_replayed(tmp_path):
    """The tt run's supply current drawn from vdd by a PWL source: the deck's mean is the run's."""
    t, i = wave()
    pwl = " ".join(f"{a:.7e} {-b:.7e}" for a, b in zip(t, i))
    got = deck_figures(tmp_path, "standby_pwl", deck([f"Iw vdd 0 pwl({pwl})", "Vvr vreg 0 0.7m",
                                                      "Vck clk_i 0 0"]))
    assert got["standby_power_uw"] == pytest.approx(1036.07, rel=2e-3)
    assert got["standby_vreg_mv"] == pytest.approx(0.7, rel=1e-3)


@needs_ngspice
@pytest.mark.parametrize("name,sources,says", [
    ("vreg_up", ["R1 vdd 0 18k", "Vvr vreg 0 1.0", "Vck clk_i 0 0"], "not off, vreg reached"),
    ("clock_on", ["R1 vdd 0 18k", "Vvr vreg 0 0", "Vck clk_i 0 pulse(0 1.8 1n 50p 50p 1.2n 2.5n)"],
     "not off, clk_i swings"),
    ("vdd_fed", ["I1 0 vdd 100u", "Vvr vreg 0 0", "Vck clk_i 0 0"], "vdd takes current in"),
])
def test_broken_inputs_print_no_figure(tmp_path, name, sources, says):
    import subprocess
    sp = tmp_path / f"{name}.sp"
    sp.write_text(deck(sources))
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=tmp_path, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert says in out
    assert not re.search(r"^standby_power_uw = ", out, re.M)
