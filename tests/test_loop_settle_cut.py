"""Known answers of the settling run's end state on its saved per-cycle waveform (tests/cases/,
the loop bench's runs at ff 320 and tt 320 on 77180f1): the state the ten cycles start from, and
what a shorter settling run would have left."""
from pathlib import Path

import numpy as np
import pytest

import foyl

CASES = Path(__file__).resolve().parent / "cases"
# settle_state of the whole 2.5 us waveform (build/work/probe.py on the runs' settle.dat)
FULL = {"ff_320": (1.066715870670742, 1.0667217060169318, 30.372, 30.571),
        "tt_320": (1.0028361606905551, 1.0028348202299888, 29.136, 27.726)}


def case(name, t_end=None):
    """The case as settle_state reads a run: vctrl and C1 at the mid-cycle points, the ref edges
    with one more at the end (the run's last edge), fb - ref and up - dn; cut at t_end (s)."""
    d = np.loadtxt(CASES / f"settle_{name}.csv", delimiter=",", skiprows=2)
    ref = d[:, 0] * 1e-9
    keep = ref + foyl.TREF <= (t_end if t_end is not None else np.inf)
    d, ref = d[keep], ref[keep]
    w = {"time": ref + foyl.TREF / 2, "vctrl": d[:, 3], "v1": d[:, 4]}
    res = {"ref_edges": np.append(ref, ref[-1] + foyl.TREF), "ee": d[:, 1] * 1e-12,
           "pe": d[:, 2] * 1e-12}
    return w, res


@pytest.mark.parametrize("name", FULL)
def test_the_saved_run_reads_its_own_state(name):
    st = foyl.settle_state(*case(name))
    vc, v1, e, pe = FULL[name]
    assert st["vctrl"] == pytest.approx(vc, abs=2e-7)
    assert st["v1"] == pytest.approx(v1, abs=2e-7)
    assert st["e_rest"] * 1e12 == pytest.approx(e, abs=0.02)
    assert st["pe_rest"] * 1e12 == pytest.approx(pe, abs=0.02)


@pytest.mark.parametrize("name", FULL)
def test_a_settling_run_of_1p75_us_leaves_the_same_state(name):
    """Cut 0.75 us short (the run's 2.5 us after its four cycles and the step less 0.75), the last
    ten cycles still lock by R18's rule and the state is within 10 uV (20 ppm of the ring, 0.5 ps
    a cycle) and 2 ps of the whole run's: the cut the loop bench's cost share asks, not yet
    taken."""
    w, res = case(name)
    t0 = res["ref_edges"][0] - foyl.STEP_NS * 1e-9          # the step's edge less the step
    cut = case(name, t0 + 1.75e-6)
    st, full = foyl.settle_state(*cut), foyl.settle_state(w, res)
    assert abs(st["v1"] - full["v1"]) < 10e-6
    assert abs(st["vctrl"] - full["vctrl"]) < 10e-6
    assert abs(st["e_rest"] - full["e_rest"]) < 2e-12
    ref = cut[1]["ref_edges"]
    fb = ref[:-1] + cut[1]["ee"]
    assert foyl.judge_lock(ref, fb, ref, fb)["locked"] == 1


@pytest.mark.parametrize("name", FULL)
def test_a_run_cut_in_its_step_response_fails(name):
    """Cut 0.3 us after its step the loop is still closing the 1 ns step: not locked, and its
    state far from the whole run's; a slipped cycle at the end refuses the state."""
    w, res = case(name)
    t0 = res["ref_edges"][0] - foyl.STEP_NS * 1e-9
    cut = case(name, t0 + 0.3e-6)
    ref = cut[1]["ref_edges"]
    fb = ref[:-1] + cut[1]["ee"]
    assert foyl.judge_lock(ref, fb, ref, fb)["locked"] == 0
    assert abs(foyl.settle_state(*cut)["e_rest"] - foyl.settle_state(w, res)["e_rest"]) > 20e-12
    res["ee"][-4] = np.nan
    with pytest.raises(foyl.spice.SimError):
        foyl.settle_state(w, res)
