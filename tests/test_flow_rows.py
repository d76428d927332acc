# Known-answer tests of the flow's rows (flow/rows.py) on written reports (tests/cases/flow).
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import rows  # noqa: E402
from rows import ReportError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_timing_worst_of_both_corners():
    t = rows.timing(case("report.txt"))
    assert t["ref_period_ns"] == 25.0 and t["apb_period_ns"] == 10.0
    assert t["setup_slack_ns"] == pytest.approx(0.4210)
    assert t["hold_slack_ns"] == pytest.approx(0.0871)
    assert t["slew_cap_violations"] == 3
    assert t["antenna_violations"] == 0


@pytest.mark.parametrize("drop", ["slack hold fast", "clock pclk", "violations max_slew",
                                  "antenna_nets"])
def test_timing_report_cut_short(drop):
    text = "\n".join(l for l in case("report.txt").splitlines() if not l.startswith(drop))
    with pytest.raises(ReportError):
        rows.timing(text)


def test_router_drc():
    assert rows.router_drc(case("route.log"), "") == 0
    assert rows.router_drc(case("route.log"), case("route_drc.rpt")) == 2
    with pytest.raises(ReportError):
        rows.router_drc("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_magic_drc_every_rule():
    assert rows.magic_drc(case("magic.log")) == 140
    assert rows.magic_drc("magic_drc_done\n") == 0
    with pytest.raises(ReportError):
        rows.magic_drc(case("magic.log").replace("magic_drc_done\n", ""))


def test_lvs():
    assert rows.lvs(case("lvs_match.json")) == 0
    # two bad nets, two bad elements, one device class, the net count, one pin
    assert rows.lvs(case("lvs_mismatch.json")) == 7
    with pytest.raises(ReportError):
        rows.lvs(case("lvs_match.json")[:-40])
    assert rows.lvs_matched(case("netgen_match.log")) is True
    assert rows.lvs_matched(case("netgen_mismatch.log")) is False
    with pytest.raises(ReportError):
        rows.lvs_matched(case("netgen_cut.log"))


def work_tree(tmp_path, netgen="netgen_match.log", lvs_json="lvs_match.json"):
    w = tmp_path / "flow"
    (w / rows.REPORTS).mkdir(parents=True)
    (w / rows.LOGS).mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "report.txt"), w / "report.txt")
    shutil.copy(os.path.join(CASES, "route.log"), w / rows.LOGS / "5_2_route.log")
    (w / rows.REPORTS / "5_route_drc.rpt").write_text("")
    shutil.copy(os.path.join(CASES, "magic.log"), w / "magic.log")
    shutil.copy(os.path.join(CASES, lvs_json), w / "lvs.json")
    shutil.copy(os.path.join(CASES, netgen), w / "netgen.log")
    return w


def test_rows_printed(tmp_path, capsys):
    w = work_tree(tmp_path)
    assert rows.main(["rows.py", str(w)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:8] == ["ref_period_ns = 25", "apb_period_ns = 10", "setup_slack_ns = 0.421",
                       "hold_slack_ns = 0.0871", "drc_errors = 140", "lvs_errors = 0",
                       "antenna_violations = 0", "slew_cap_violations = 3"]
    assert len(out) == 8


def test_unmatched_lvs_counts_at_least_one(tmp_path):
    w = work_tree(tmp_path, netgen="netgen_mismatch.log")
    assert rows.rows(str(w))["lvs_errors"] == 1


@pytest.mark.parametrize("missing", ["report.txt", "magic.log", "lvs.json", "netgen.log"])
def test_missing_report_fails(tmp_path, missing, capsys):
    w = work_tree(tmp_path)
    os.remove(w / missing)
    assert rows.main(["rows.py", str(w)]) == 1
    assert capsys.readouterr().out == ""
