# Known-answer tests of the cal bench's figures (tb/cal_report.py).
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import cal_report  # noqa: E402
from cal_report import CASES, RATE_CASES, ReportError, summarize  # noqa: E402


def log(skip=(), fail=(), lock=None, extra=""):
    """A record a case; rate case i locked at 10 + i / 10 us unless lock says otherwise."""
    lines = []
    for i, c in enumerate(CASES):
        if c in skip:
            continue
        t = (lock or {}).get(c, 10.0 + i / 10) if c in RATE_CASES else None
        lines.append(json.dumps({"case": c, "ok": c not in fail, "why": "x" if c in fail else "ok",
                                 "lock_us": t, "rate": c in RATE_CASES}))
    return "\n".join(lines) + "\n" + extra


def test_clean_log():
    n, lock_us, misses = summarize(log())
    assert n == 0 and misses == []
    assert lock_us == pytest.approx(10.0 + (len(RATE_CASES) - 1) / 10)


def test_failures_counted_and_listed():
    n, _, misses = summarize(log(fail=("slip", "bypass")))
    assert n == 2 and [m[0] for m in misses] == ["slip", "bypass"]


def test_worst_rate_case():
    _, lock_us, _ = summarize(log(lock={"rate_360": 24.5}))
    assert lock_us == 24.5


@pytest.mark.parametrize("text", [
    "",                                               # no records at all
    log(skip=("rate_400",)),                          # a case with no record
    log(extra="failures = 0\n"),                      # a line that is no record
    log(extra='{"case": "slip", "ok": true}\n'),      # a record cut short (and a repeat)
    log().replace('"ok": true', '"ok": "yes"', 1),    # a flag that is not a flag
    log(lock={"rate_320": float("nan")}),             # nan is never a time
    log(lock={"rate_320": -1.0}),
    log().replace('"case": "rate_320"', '"case": "rate_999"'),   # an unknown case
])
def test_garbled_or_missing_fails(text):
    with pytest.raises(ReportError):
        summarize(text)


def test_main_prints_nothing_on_missing_file(tmp_path, capsys):
    assert cal_report.main(str(tmp_path / "none.jsonl")) == 1
    assert capsys.readouterr().out == ""


def test_main_no_lock_time_when_a_rate_case_never_locked(tmp_path, capsys):
    p = tmp_path / "r.jsonl"
    p.write_text(log(fail=("rate_320",), lock={"rate_320": None}))
    assert cal_report.main(str(p)) == 1
    out = capsys.readouterr().out
    assert "failures = 1" in out and "lock_us" not in out


def test_main_prints_both(tmp_path, capsys):
    p = tmp_path / "r.jsonl"
    p.write_text(log())
    assert cal_report.main(str(p)) == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out and f"lock_us = {10.0 + (len(RATE_CASES) - 1) / 10:.3f}" in out


REQUEST_CASES = ["override_s_undefined", "refused_ctrl", "recal_pairs", "recal_in_wake_bias",
                 "rate_in_wake_bias", "recal_with_standby"]


@pytest.mark.parametrize("case", REQUEST_CASES)
def test_register_and_request_cases_counted(case):
    # the register and request cases (RF1 of the review table): each is required, and its miss is counted and named
    with pytest.raises(ReportError):
        summarize(log(skip=(case,)))
    n, lock_us, misses = summarize(log(fail=(case,)))
    assert n == 1 and misses == [(case, "x")]
    assert lock_us == pytest.approx(10.0 + (len(RATE_CASES) - 1) / 10)


def test_wake_time_of_the_standby_case(tmp_path, capsys):
    text = log().replace('"case": "standby_wake", "ok": true, "why": "ok", "lock_us": null',
                         '"case": "standby_wake", "ok": true, "why": "ok", "lock_us": null, '
                         '"info": {"wake_us": 6.125}')
    assert cal_report.wake_us(text) == 6.125
    f = tmp_path / "r.jsonl"
    f.write_text(text)
    assert cal_report.main(str(f)) == 0
    assert "wake_us = 6.125" in capsys.readouterr().out


def test_no_wake_time_prints_no_figure(tmp_path, capsys):
    assert cal_report.wake_us(log()) is None
    f = tmp_path / "r.jsonl"
    f.write_text(log())
    assert cal_report.main(str(f)) == 0
    got = capsys.readouterr()
    assert "wake_us" not in got.out and "no wake time" in got.err
