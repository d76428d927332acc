#!/usr/bin/env python3
"""CPU-minutes of each bench of the last sign-off runs, from the runs' own accounting."""
import math
import re
import sys
from pathlib import Path

BUDGET = 450  # CPU-minutes for CI in all processes (architecture, Budgets; design review R19, R25, R37)
NGSPICE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
OWN = re.compile(r"^cpu_seconds ([0-9.eE+-]+)\s*$", re.M)


class NoAccounting(RuntimeError):
    """A run folder that holds no CPU figure of its own."""


def run_seconds(run):
    """(seconds, basis) of one run folder. basis "cpu": its cpu_seconds.txt, a command bench's
    (getrusage of its process and waited-for children) or a deck's (ngspice's own utime + stime
    from /proc, written by the deck's last shell line). basis "wall": a deck run without that
    file, from the last 'Total analysis time' that `rusage time` printed in run.log, which is
    wall time in this OpenMP build of ngspice (it grows when runs share the cores)."""
    own = run / "cpu_seconds.txt"
    if own.is_file():
        m = OWN.findall(own.read_text())
        if len(m) != 1:
            raise NoAccounting(f"{own}: not one 'cpu_seconds N' line")
        sec = float(m[0])
        if not math.isfinite(sec) or sec < 0:
            raise NoAccounting(f"{own}: {m[0]} is not a CPU time")
        return sec, "cpu"
    log = run / "run.log"
    if log.is_file():
        m = NGSPICE.findall(log.read_text(errors="replace"))
        if m:
            return float(m[-1]), "wall"
    raise NoAccounting(f"{run}: no cpu_seconds.txt and no 'Total analysis time' in run.log")


def runs(spec):
    """Each run folder under a configuration's spec/ folder, with its bench's name."""
    for d in sorted(p for p in spec.rglob("*") if p.is_dir()):
        if (d / "run.log").is_file() or (d / "cpu_seconds.txt").is_file():
            yield d.relative_to(spec).parts[0], d


def span(run, seconds):
    """(start, end) of one run folder in epoch seconds: its newest file's mtime (the log, as the
    run ends), less its CPU seconds (one thread a run). Not the oldest file: signoff writes
    every run's header, cells and command line before the first run starts."""
    times = [f.stat().st_mtime for f in run.iterdir() if f.is_file()]
    if not times:
        raise NoAccounting(f"{run}: no files")
    return max(times) - seconds, max(times)


def tally(roots):
    """{(configuration, bench): [runs, seconds, first start, last end, longest run's seconds,
    runs counted from wall time]} over the configurations' spec folders."""
    out = {}
    for spec in roots:
        for bench, d in runs(spec):
            key = (spec.parent.name, bench)
            sec, basis = run_seconds(d)
            a, b = span(d, sec)
            n, s, a0, b0, top, nw = out.get(key, (0, 0.0, a, b, 0.0, 0))
            out[key] = (n + 1, s + sec, min(a0, a), max(b0, b), max(top, sec),
                        nw + (basis == "wall"))
    return out


def main(argv):
    roots = [Path(a) for a in argv] or sorted(Path("build/signoff").glob("*/spec"))
    roots = [r for r in roots if not r.parent.name.startswith("foyl.sim.")]   # signoff sim, not CI
    if not roots or not all(r.is_dir() for r in roots):
        print(f"core-minutes: no sign-off run folders ({', '.join(map(str, roots)) or 'none'})")
        return 1
    try:
        table = tally(roots)
    except NoAccounting as e:
        print(f"core-minutes: {e}")
        return 1
    if not table:
        print("core-minutes: no runs in the sign-off folders")
        return 1
    total = 0.0
    walls = 0
    t0 = min(v[2] for v in table.values())
    print("CPU-min: each run's own user + system CPU time, summed by bench (cpu_seconds.txt: "
          "a command bench's getrusage of itself and its children, a deck's ngspice utime + "
          "stime from /proc); a run marked wall has only ngspice's 'Total analysis time', its "
          "wall time, which over-counts when the runs share the cores")
    print(f"{'configuration':<14} {'bench':<10} {'runs':>5} {'CPU-min':>8} {'longest':>8} "
          f"{'from':>6} {'to':>6}  wall")
    for (conf, bench), (n, s, a, b, top, nw) in sorted(table.items()):
        total += s / 60
        walls += nw
        print(f"{conf:<14} {bench:<10} {n:>5} {s / 60:>8.1f} {top / 60:>8.1f} "
              f"{(a - t0) / 60:>6.1f} {(b - t0) / 60:>6.1f}  {nw if nw else ''}")
    state = "within" if total <= BUDGET else "OVER"
    print(f"{'total':<14} {'':<10} {'':>5} {total:>8.1f}  ({state} the budget of {BUDGET})")
    if walls:
        print(f"wall: {walls} deck runs without cpu_seconds.txt, counted from ngspice's wall "
              "time (not CPU time)")
    print("longest: the bench's longest run (CPU-min); from, to: minutes from the first run's "
          "start to the bench's first start and last end (a run ends at its newest file and "
          "starts its CPU time before). Not in this table: signoff's own process, a deck's post "
          "script, faults, tests and the behavioural loop; .ci/run's last line counts every "
          "process.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
