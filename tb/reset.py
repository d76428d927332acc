# Foyl reset bench: runs the reset test in Icarus and prints unknown_outputs.
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import accounting  # noqa: E402,F401  (this run's CPU time goes into its run folder at exit)
from cal import RTL, rtl_sources  # noqa: E402  the logic's files, in the cal bench's order
NOUT = 54   # output bits of foyl_logic, as the test lists them


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset"))
    os.makedirs(out, exist_ok=True)
    vvp = os.path.join(out, "reset.vvp")
    src = rtl_sources(RTL) + [os.path.join(ROOT, "tb", "foyl_reset_tb.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-s", "foyl_reset_tb", "-o", vvp] + src,
                       capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stdout + r.stderr, file=sys.stderr)
        print("reset: iverilog failed", file=sys.stderr)
        return 1
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=out)
    with open(os.path.join(out, "reset.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    checked = re.findall(r"^checked_outputs = (\d+)$", r.stdout, re.M)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or len(checked) != 1 or len(unknown) != 1 or int(checked[0]) != NOUT:
        print(r.stdout + r.stderr, file=sys.stderr)
        print("reset: the test did not run to its end", file=sys.stderr)
        return 1
    for line in r.stdout.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"unknown_outputs = {int(unknown[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
