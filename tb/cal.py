# Foyl cal bench: builds the logic in Icarus, runs every case, prints failures and lock_us.
import os
import sys

from cocotb_tools.runner import get_runner

import cal_report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import accounting  # noqa: E402,F401  (this run's CPU time goes into its run folder at exit)
RTL = ["foyl_pkg", "foyl_sync", "foyl_bus_sync", "foyl_rstsync", "foyl_fcnt", "foyl_slip", "foyl_lock",
       "foyl_lor", "foyl_align", "foyl_regs", "foyl_seq", "foyl_logic"]


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "cal"))
    os.makedirs(out, exist_ok=True)
    results = os.path.join(out, "cal_results.jsonl")
    if os.path.exists(results):
        os.remove(results)
    os.environ["CAL_RESULTS"] = results
    os.environ["FOYL_ROOT"] = ROOT
    sources = [os.path.join(ROOT, "rtl", m + ".sv") for m in RTL] + [os.path.join(ROOT, "tb", "foyl_tb.sv")]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="foyl_tb", build_dir=os.path.join(out, "sim_build"),
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(out, "build.log"))
    # the trim rule on foyl_seq alone, every run of matching codes (one record, trim_rule)
    rule_dir = os.path.join(out, "rule_build")
    runner.build(sources=[os.path.join(ROOT, "rtl", m + ".sv") for m in ("foyl_pkg", "foyl_seq")],
                 hdl_toplevel="foyl_seq", build_dir=rule_dir, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=os.path.join(out, "rule_build.log"))
    only = os.environ.get("CAL_CASE")
    if not only or "trim_rule" in only:
        runner.test(hdl_toplevel="foyl_seq", test_module="trim_rule",
                    test_dir=os.path.join(ROOT, "tb"), build_dir=rule_dir,
                    extra_env={"CAL_RESULTS": results, "FOYL_ROOT": ROOT,
                               "PYTHONPATH": os.path.join(ROOT, "tb")},
                    log_file=os.path.join(out, "rule_sim.log"), seed=20261222,
                    results_xml=os.path.join(out, "rule_results.xml"))
    runner.test(hdl_toplevel="foyl_tb", test_module="cal_cases", test_dir=os.path.join(ROOT, "tb"),
                build_dir=os.path.join(out, "sim_build"), test_filter=only,
                extra_env={"CAL_RESULTS": results, "FOYL_ROOT": ROOT,
                           "PYTHONPATH": os.path.join(ROOT, "tb")},
                log_file=os.path.join(out, "sim.log"), seed=20261222,
                results_xml=os.path.join(out, "results.xml"))
    if only:
        with open(results) as f:
            print(f.read())
        return 0
    return cal_report.main(results)


if __name__ == "__main__":
    sys.exit(main())
