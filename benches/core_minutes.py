#!/usr/bin/env python3
"""Core-minutes of each bench of the last signoff run (design review R13).

Every run of a bench is one single-threaded ngspice or command process in its own folder
under build/signoff/foyl/spec/<bench>/<run>/; its time is taken from the first file written
there to the last, so a bench's core-minutes are the sum over its runs.
Usage: python3 benches/core_minutes.py [build/signoff/foyl/spec]
"""
import sys
from pathlib import Path

BUDGET = 200  # core-minutes, architecture's budget table


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/foyl/spec")
    if not root.is_dir():
        print(f"core-minutes: no run folders under {root}")
        return 1
    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'core-min':>9}")
    for bench in sorted(p for p in root.iterdir() if p.is_dir()):
        runs, mins = 0, 0.0
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            times = [f.stat().st_mtime for f in run.rglob("*") if f.is_file()]
            if not times:
                continue
            runs += 1
            mins += (max(times) - min(times)) / 60.0
        total += mins
        print(f"{bench.name:<10} {runs:>5} {mins:>9.1f}")
    print(f"{'total':<10} {'':>5} {total:>9.1f}  (budget {BUDGET})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
