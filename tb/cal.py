# Foyl cal bench: builds the logic in Icarus, runs every case, prints failures and lock_us.
import os
import sys

from cocotb_tools.runner import get_runner

import cal_report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import accounting  # noqa: E402,F401  (this run's CPU time goes into its run folder at exit)
RTL = ["foyl_pkg", "foyl_sync", "foyl_bus_sync", "foyl_rstsync", "foyl_fcnt", "foyl_slip", "foyl_lock",
       "foyl_lor", "foyl_align", "foyl_regs", "foyl_seq", "foyl_logic"]


def rtl_sources(modules):
    return [os.path.join(ROOT, "rtl", m + ".sv") for m in modules]


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "cal"))
    os.makedirs(out, exist_ok=True)
    results = os.path.join(out, "cal_results.jsonl")
    if os.path.exists(results):
        os.remove(results)
    os.environ["CAL_RESULTS"] = results
    os.environ["FOYL_ROOT"] = ROOT
    tb = os.path.join(ROOT, "tb")
    runner = get_runner("icarus")

    def build(top, sources, build_dir, log):
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, build_args=["-g2012"],
                     timescale=("1ps", "1ps"), always=True, log_file=os.path.join(out, log))

    def test(top, module, build_dir, log, xml, test_filter=None):
        runner.test(hdl_toplevel=top, test_module=module, test_dir=tb, build_dir=build_dir,
                    test_filter=test_filter,
                    extra_env={"CAL_RESULTS": results, "FOYL_ROOT": ROOT, "PYTHONPATH": tb},
                    log_file=os.path.join(out, log), seed=20261222,
                    results_xml=os.path.join(out, xml))

    cal_dir = os.path.join(out, "sim_build")
    build("foyl_tb", rtl_sources(RTL) + [os.path.join(tb, "foyl_tb.sv")], cal_dir, "build.log")
    # the trim rule on foyl_seq alone, every run of matching codes (one record, trim_rule)
    rule_dir = os.path.join(out, "rule_build")
    build("foyl_seq", rtl_sources(("foyl_pkg", "foyl_seq")), rule_dir, "rule_build.log")
    only = os.environ.get("CAL_CASE")
    if not only or "trim_rule" in only:
        test("foyl_seq", "trim_rule", rule_dir, "rule_sim.log", "rule_results.xml")
    test("foyl_tb", "cal_cases", cal_dir, "sim.log", "results.xml", test_filter=only)
    if only:
        with open(results) as f:
            print(f.read())
        return 0
    return cal_report.main(results)


if __name__ == "__main__":
    sys.exit(main())
