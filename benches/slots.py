"""Cores for the command benches' ngspice runs while every sign-off run is in flight (make test)."""
import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

# make test starts every sign-off run at once (Makefile, JOBS), so that the longest starts first.
# The command benches' ngspice runs then share FOYL_SLOTS cores (make test: the cores; the loop's
# whole run takes none) through lock files in FOYL_SLOT_DIR: a run waits for a slot, and the
# waiters are served by niceness, the lowest first (the loop's points at -5 ahead of the rest,
# signoff/foyl.toml), then in the order they asked. This bounds the ngspice runs in flight, and
# so the memory, where the deck benches and the flow run beside them. Outside make test (no
# FOYL_SLOTS) a run starts at once.
POLL_S = 0.25


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def waiters(folder):
    """The live waiters' file names, first served first: niceness (+20, two digits), the time
    asked (ns), pid and thread. A file whose process has ended is removed."""
    live = []
    for f in folder.iterdir():
        try:
            pid = int(f.name.split("-")[2])
        except (IndexError, ValueError):
            raise RuntimeError(f"{f}: not a waiter's file (NICE-NS-PID-THREAD)") from None
        if _alive(pid):
            live.append(f.name)
        else:
            f.unlink(missing_ok=True)
    return sorted(live)


def _try_slot(folder, n):
    """An open, locked slot file, or None where all n are held."""
    for i in range(n):
        f = open(folder / f"slot{i}", "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            f.close()
            continue
        return f
    return None


@contextlib.contextmanager
def slot(n=None, folder=None, poll=POLL_S):
    """Hold one of n slots (default $FOYL_SLOTS) in folder (default $FOYL_SLOT_DIR) while the
    block runs. Among the waiters only the first n by niceness and time may take a free slot."""
    n = int(os.environ.get("FOYL_SLOTS") or 0) if n is None else n
    if n <= 0:
        yield None
        return
    folder = Path(folder or os.environ["FOYL_SLOT_DIR"])
    wait = folder / "wait"
    wait.mkdir(parents=True, exist_ok=True)
    me = f"{os.getpriority(os.PRIO_PROCESS, 0) + 20:02d}-{time.time_ns()}-{os.getpid()}-{threading.get_ident()}"
    (wait / me).touch()
    held = None
    try:
        while held is None:
            if me in waiters(wait)[:n]:
                held = _try_slot(folder, n)
            if held is None:
                time.sleep(poll)
        (wait / me).unlink(missing_ok=True)
        yield held
    finally:
        (wait / me).unlink(missing_ok=True)
        if held is not None:
            fcntl.flock(held, fcntl.LOCK_UN)
            held.close()
