"""Cores for the sign-off runs' ngspice processes while every run is in flight (make test)."""
import contextlib
import fcntl
import os
import select
import sys
import threading
import time
from pathlib import Path

# make test puts the sign-off runs in flight at once (Makefile, JOBS). Their ngspice runs then
# share FOYL_SLOTS cores (make test: all of them) through lock files in FOYL_SLOT_DIR: a run
# waits for a slot, and the waiters are served by rank, the lowest first (the process's
# niceness unless the bench sets `rank`: the loop's whole run -10, its points -5,
# benches/foyl.py), then by the time their process first asked, then by the time of the ask.
# So a run that has begun goes ahead of one that has not, and finishes before the next starts:
# few half-done runs (an idle ngspice session holds up to 0.6 GB) wait at once. A command
# bench's ngspice run takes a slot for each command (slot()); a deck bench's ngspice takes one
# for its whole life (hold(), from signoff/foyl.toml's [spice] init). Outside make test (no
# FOYL_SLOTS) a run starts at once.
POLL_S = 0.25
rank = None                 # this process's rank; None: its niceness
_first = None               # the time (ns) this process first asked for a slot


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def waiters(folder):
    """The live waiters' file names, first served first: rank (+20, two digits), the time its
    process first asked (ns), the time of this ask (ns), pid and thread. A file whose process
    has ended is removed."""
    live = []
    for f in folder.iterdir():
        parts = f.name.split("-")
        try:
            if len(parts) != 5:
                raise ValueError
            pid = int(parts[3])
        except ValueError:
            raise RuntimeError(f"{f}: not a waiter's file (RANK-FIRST-NS-PID-THREAD)") from None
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


def _acquire(n, folder, poll, first=None):
    """Wait for and return an open, locked slot file, served in the waiters' order."""
    global _first
    wait = folder / "wait"
    wait.mkdir(parents=True, exist_ok=True)
    now = time.time_ns()
    if first is None:
        _first = _first or now
        first = _first
    r = os.getpriority(os.PRIO_PROCESS, 0) if rank is None else rank
    me = f"{r + 20:02d}-{first}-{now}-{os.getpid()}-{threading.get_ident()}"
    (wait / me).touch()
    held = None
    try:
        while held is None:
            if me in waiters(wait)[:n]:
                held = _try_slot(folder, n)
            if held is None:
                time.sleep(poll)
    finally:
        (wait / me).unlink(missing_ok=True)
    return held


def _count(n):
    return int(os.environ.get("FOYL_SLOTS") or 0) if n is None else n


@contextlib.contextmanager
def slot(n=None, folder=None, poll=POLL_S):
    """Hold one of n slots (default $FOYL_SLOTS) in folder (default $FOYL_SLOT_DIR) while the
    block runs. Among the waiters only the first n in order may take a free slot."""
    n = _count(n)
    if n <= 0:
        yield None
        return
    held = _acquire(n, Path(folder or os.environ["FOYL_SLOT_DIR"]), poll)
    try:
        yield held
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()


def hold(pid, n=None, folder=None, poll=POLL_S):
    """Wait for one of n slots for process pid (a deck bench's ngspice, which calls this from
    its init and goes on once it returns), then leave a child process holding it until pid
    ends. Returns the child's pid, or None where there are no slots."""
    n = _count(n)
    if n <= 0:
        return None
    held = _acquire(n, Path(folder or os.environ["FOYL_SLOT_DIR"]), poll, first=time.time_ns())
    child = os.fork()
    if child:
        held.close()            # the child's copy of the file keeps the lock
        return child
    try:
        os.setsid()
        null = os.open(os.devnull, os.O_RDWR)
        for fd in (0, 1, 2):    # nothing of the deck's output stays open in the holder
            os.dup2(null, fd)
        try:
            fd = os.pidfd_open(pid)
            select.select([fd], [], [])
        except OSError:
            while _alive(pid):
                time.sleep(poll)
    finally:
        os._exit(0)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "hold":
        sys.exit("usage: slots.py hold PID")
    hold(int(sys.argv[2]))
