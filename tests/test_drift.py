"""Known answers for the drift bench's measurements (benches/drift.py)."""
import json
from pathlib import Path

import pytest

import drift

CASES = json.loads((Path(__file__).resolve().parent / "cases/drift_cases.json").read_text())


@pytest.mark.parametrize("case", CASES["band_reaches"])
def test_band_reaches(case):
    assert drift.band_reaches(case["f_low"], case["f_high"], case["target"]) is case["reaches"]


def test_band_falling_is_refused():
    with pytest.raises(ValueError):
        drift.band_reaches(900.0, 700.0, 800.0)


@pytest.mark.parametrize("case", CASES["code_place"])
def test_code_place(case):
    assert drift.code_place(case["code"], case["locking"]) == (case["locks"], case["margin"])


def test_code_place_gap_is_refused():
    with pytest.raises(ValueError):
        drift.code_place(8, [4, 5, 7, 8])
