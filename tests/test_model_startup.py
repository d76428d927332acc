"""Known answers of the start-up model: foyl_pkg's counts and the lock rule in events."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import startup  # noqa: E402

CASES = ROOT / "tests/cases/model"
F = np.logspace(3, 9, 61)


def params(**kw):
    p = {"icp": 15e-6, "r": 8e3, "c1": 45e-12, "c2": 0.7e-12, "kvco": 2e9,
         "kreg_f": F, "kreg_h": 1 / (1 + 1j * F / 40e6), "n": 20}
    p.update(kw)
    return p


def test_pkg_counts_are_read():
    pkg = startup.read_pkg(CASES / "pkg_ok.sv")
    assert pkg["W_STEP"] == 36 and pkg["T_TAP_LOCK"] == 120 and pkg["CP_I_S2_B4"] == 3


def test_pkg_missing_file_or_count_raises():
    with pytest.raises(FileNotFoundError):
        startup.read_pkg(CASES / "no_such_pkg.sv")
    with pytest.raises(KeyError):
        startup.read_pkg(CASES / "pkg_missing.sv")
    with pytest.raises(KeyError):
        startup.cp_table(startup.read_pkg(CASES / "pkg_ok.sv"))   # only one cp_i entry


def test_fixed_steps_add_up_by_hand():
    """Bias and preset 80 cycles (2 us), band search 4 x 36 (3.6 us), trim 9 x 36 (8.1 us);
    with the ring on target at vmid and no phase error the tap lock ends when asked (3 us) and
    the close after T_ALIGN + W cycles of lock rule (the rule also wants W cycles of counts)."""
    pkg = startup.read_pkg(CASES / "pkg_ok.sv")
    st = startup.lock_time(params(), pkg, 0.0, 0.0)
    t = loop.TREF
    assert st["bias+reg"] == pytest.approx(80 * t)
    assert st["band search"] == pytest.approx(144 * t)
    assert st["trim"] == pytest.approx(324 * t)
    assert st["lock on tap"] == pytest.approx(120.5 * t)
    assert st["close"] == pytest.approx((2 + 32 + 0.5) * t)
    assert st["total"] == pytest.approx(sum(v for k, v in st.items() if k != "total"))


def test_a_large_phase_error_takes_longer_to_close():
    pkg = startup.read_pkg(CASES / "pkg_ok.sv")
    small = startup.lock_time(params(), pkg, 0.0, 1e-9)["close"]
    large = startup.lock_time(params(), pkg, 0.0, 10e-9)["close"]
    assert large > small + 5 * loop.TREF


def test_a_loop_that_never_locks_raises():
    pkg = startup.read_pkg(CASES / "pkg_ok.sv")
    with pytest.raises(RuntimeError):
        startup.lock_time(params(icp=1e-9), pkg, 40e6, 1e-9)


def test_a_limited_pulse_is_late_and_holds_off_lock():
    """With the detector's pulse limit a 5 ns phase error gives pulses of the limit, never over
    1 ns: the cycles the limit ends are late (the same line), so the lock rule does not count
    them; without the limit the same cycles are late by their width."""
    lim = 0.6e-9
    p = params()
    free = loop.simulate(p, 60, step_s=5e-9)
    cut = loop.simulate({**p, "pfd_lim_up": lim, "pfd_lim_dn": lim}, 60, step_s=5e-9)
    assert np.max(np.abs(cut["pe"])) <= lim * (1 + 1e-6)
    assert cut["late"][0] and not free["late"].any()
    # the first cycle of each is late by one rule or the other
    assert np.abs(free["pe"][0]) > startup.LATE_S
    n_late = int(np.count_nonzero(cut["late"]))
    assert n_late >= 3                                    # 5 ns closes at under 0.6 ns a cycle
    assert np.all(np.abs(cut["ee"][cut["late"]]) >= lim * (1 - 1e-6))
    t_cut = startup.lock_rule_time(cut, 0.0, 8, 8)
    last_late = cut["t_ref"][np.nonzero(cut["late"])[0][-1]]
    assert t_cut is not None and t_cut >= last_late + 8 * loop.TREF - 1e-12
