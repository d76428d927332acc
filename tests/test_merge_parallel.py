# Known-answer tests of the merge of parallel extracted devices (layout/merge_parallel.py)
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout/merge_parallel.py")
mp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mp)
CASE = (ROOT / "tests/cases/merge_parallel_case.spice").read_text()


def rows(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx"]


def test_counts_and_dummy_dropped():
    merged, n_in, n_out, dropped = mp.merge(CASE)
    assert (n_in, n_out, dropped) == (4, 2, 1)
    assert not any(r[1:5] == ["vss"] * 4 for r in rows(merged))


def test_fingers_either_orientation_merge_with_summed_areas():
    merged, *_ = mp.merge(CASE)
    mos = [r for r in rows(merged) if "fet" in r[5]]
    w18 = [r for r in mos if "w=18" in r]
    assert len(w18) == 1
    r = w18[0]
    assert r[1:5] == ["a", "g", "s", "vss"]          # the first finger's drain and source
    p = dict(x.split("=") for x in r[6:])
    # on a: X1's ad 2 + X2's as 0; on s: X1's as 4 + X2's ad 6; each over the 2 fingers
    assert float(p["ad"]) == pytest.approx(2 / 2) and float(p["pd"]) == pytest.approx(10 / 2)
    assert float(p["as"]) == pytest.approx(10 / 2) and float(p["ps"]) == pytest.approx(50 / 2)
    assert p["m"] == "2" and p["mult"] == "2"
    assert any("w=12" in r and "m=1" in r for r in mos)   # another width is not merged


def test_resistors_and_capacitors_kept():
    merged, *_ = mp.merge(CASE)
    assert sum(1 for r in rows(merged) if "res_high_po" in r[4]) == 2
    assert "C0 a s 1.5e-15" in merged
    assert merged.splitlines()[0] == "* ilfd, extracted by Magic"


def test_k_suffix_and_bad_parameter():
    assert mp.num("2.31794k") == pytest.approx(2317.94)
    with pytest.raises(ValueError):
        mp.merge(CASE.replace("w=12 l=0.45\nX4", "w=12 l=0.45 nf=2\nX4"))
