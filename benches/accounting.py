"""A command bench's own CPU accounting, for CI's count by bench."""
import atexit
import os
import resource

CPU_FILE = "cpu_seconds.txt"


def cpu_seconds():
    """CPU time of this process and of every child it has waited for (ngspice, Icarus)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def _write():
    d = os.environ.get("SIGNOFF_DIR")
    if d and os.path.isdir(d):
        with open(os.path.join(d, CPU_FILE), "w") as f:
            f.write(f"cpu_seconds {cpu_seconds():.2f}\n")


# Importing this module is enough: at exit the run's CPU time goes into its run folder, where
# benches/core_minutes.py adds it up.
atexit.register(_write)
