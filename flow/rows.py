"""Foyl logic: the flow's rows from its reports (build/flow, written by flow/flow.tcl)."""
import json
import os
import re
import sys

RESULTS = "results/sky130hd/foyl_logic/base"
REPORTS = "reports/sky130hd/foyl_logic/base"
LOGS = "logs/sky130hd/foyl_logic/base"


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report: {path}")
    with open(path) as f:
        return f.read()


def timing(text):
    """Clock periods, worst setup and hold slack of the slow and fast corners, slew and cap counts."""
    clocks = dict(re.findall(r"^clock (\S+) period_ns (\S+)$", text, re.M))
    slack = {}
    for check, corner, value in re.findall(r"^slack (setup|hold) (slow|fast) (\S+)$", text, re.M):
        slack[(check, corner)] = float(value)
    need = [(c, k) for c in ("setup", "hold") for k in ("slow", "fast")]
    missing = [f"{c} {k}" for c, k in need if (c, k) not in slack]
    if missing:
        raise ReportError("timing report lacks slack: " + ", ".join(missing))
    for name in ("ref_clk", "pclk"):
        if name not in clocks:
            raise ReportError(f"timing report lacks clock {name}")
    viol = dict(re.findall(r"^violations (max_slew|max_capacitance) (\d+)$", text, re.M))
    if set(viol) != {"max_slew", "max_capacitance"}:
        raise ReportError("timing report lacks the slew and capacitance counts")
    ant = re.findall(r"^antenna_nets (\d+)$", text, re.M)
    if not ant:
        raise ReportError("timing report lacks the antenna count")
    return {
        "ref_period_ns": float(clocks["ref_clk"]),
        "apb_period_ns": float(clocks["pclk"]),
        "setup_slack_ns": min(slack[("setup", "slow")], slack[("setup", "fast")]),
        "hold_slack_ns": min(slack[("hold", "slow")], slack[("hold", "fast")]),
        "slew_cap_violations": int(viol["max_slew"]) + int(viol["max_capacitance"]),
        "antenna_violations": int(ant[-1]),
    }


def router_drc(log, rpt):
    """Violations the detailed router left: its last count in the route log, or the entries of its
    final report (-output_drc) if more."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ReportError("the route log has no violation count (routing did not finish)")
    return max(int(counts[-1]), len(re.findall(r"^\s*violation type:", rpt, re.M)))


def magic_drc(text):
    """Magic's full-style DRC count on the final GDS, every rule, as extract.tcl prints it."""
    if not re.search(r"^magic_drc_done\s*$", text, re.M):
        raise ReportError("Magic's log has no DRC result (the run did not finish)")
    return sum(int(n) for n in re.findall(r"^magic_drc_rule (\d+) ", text, re.M))


def lvs(text):
    """Errors in Netgen's JSON: unmatched nets and devices, pin and property mismatches, and a
    count difference; a comparison that did not match and counts none is one error."""
    try:
        data = json.loads(text)
    except ValueError as e:
        raise ReportError(f"Netgen's JSON report does not parse: {e}")
    if not isinstance(data, list) or not data:
        raise ReportError("Netgen's JSON report holds no comparison")
    top = data[-1]
    errors = 0
    for key in ("badnets", "badelements"):
        errors += len(top.get(key, []))
    devices = top.get("devices")
    if devices and len(devices) == 2:
        a, b = (dict((c, n) for c, n in side) for side in devices)
        errors += sum(1 for c in set(a) | set(b) if a.get(c) != b.get(c))
    nets = top.get("nets")
    if nets and len(nets) == 2 and nets[0] != nets[1]:
        errors += 1
    pins = top.get("pins")
    if pins and len(pins) == 2:
        errors += sum(1 for a, b in zip(*pins) if a != b)
        errors += abs(len(pins[0]) - len(pins[1]))
    errors += len(top.get("properties", []) or [])
    for cell in data[:-1]:
        errors += len(cell.get("badnets", [])) + len(cell.get("badelements", []))
        errors += len(cell.get("properties", []) or [])
    return errors


def lvs_matched(log):
    """Netgen's own verdict line from its log, for the count's sanity."""
    if "Circuits match uniquely" in log or "Netlists match uniquely" in log:
        return True
    if re.search(r"Netlists do not match|Top level cell failed pin matching", log):
        return False
    raise ReportError("Netgen's log has no verdict (the run did not finish)")


def rows(work):
    figures = timing(read(os.path.join(work, "report.txt")))
    drc = router_drc(read(os.path.join(work, LOGS, "5_2_route.log")),
                     read(os.path.join(work, REPORTS, "5_route_drc.rpt")))
    figures["drc_errors"] = drc + magic_drc(read(os.path.join(work, "magic.log")))
    errors = lvs(read(os.path.join(work, "lvs.json")))
    if not lvs_matched(read(os.path.join(work, "netgen.log"))) and errors == 0:
        errors = 1
    figures["lvs_errors"] = errors
    return figures


ORDER = ["ref_period_ns", "apb_period_ns", "setup_slack_ns", "hold_slack_ns", "drc_errors",
         "lvs_errors", "antenna_violations", "slew_cap_violations"]


def main(argv):
    work = argv[1] if len(argv) > 1 else os.path.join("build", "flow")
    try:
        figures = rows(work)
    except ReportError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name in ORDER:
        v = figures[name]
        print(f"{name} = {v:g}" if isinstance(v, float) else f"{name} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
