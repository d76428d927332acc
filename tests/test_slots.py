"""Known answers for benches/slots.py: the command benches' ngspice runs share FOYL_SLOTS cores."""
import os
import subprocess
import sys
import threading

import pytest

import slots


def test_no_slots_starts_at_once(tmp_path, monkeypatch):
    monkeypatch.delenv("FOYL_SLOTS", raising=False)
    with slots.slot() as held:
        assert held is None
    with slots.slot(0, tmp_path) as held:
        assert held is None
    assert not any(tmp_path.iterdir())


def test_a_second_run_waits_for_the_first(tmp_path):
    order, first_in, release = [], threading.Event(), threading.Event()

    def first():
        with slots.slot(1, tmp_path, poll=0.01):
            order.append("first in")
            first_in.set()
            release.wait()
            order.append("first out")

    def second():
        first_in.wait()
        with slots.slot(1, tmp_path, poll=0.01):
            order.append("second in")

    a, b = threading.Thread(target=first), threading.Thread(target=second)
    a.start(), b.start()
    first_in.wait()
    for _ in range(20):                 # the second asks and keeps waiting while the slot is held
        if list((tmp_path / "wait").iterdir()):
            break
        threading.Event().wait(0.01)
    assert len(list((tmp_path / "wait").iterdir())) == 1 and order == ["first in"]
    release.set()
    a.join(), b.join()
    assert order == ["first in", "first out", "second in"]
    assert not list((tmp_path / "wait").iterdir())


def test_a_lower_niceness_is_served_first(tmp_path):
    wait = tmp_path / "wait"
    wait.mkdir()
    ahead = wait / f"{os.getpriority(os.PRIO_PROCESS, 0) + 20 - 5:02d}-1-{os.getpid()}-1"
    ahead.touch()                      # a live waiter at nice -5 relative to this one
    got = []
    t = threading.Thread(target=lambda: got.append(slots.slot(1, tmp_path, poll=0.01).__enter__()))
    t.start()
    t.join(0.3)
    assert t.is_alive() and not got    # one slot: the waiter ahead takes it first
    ahead.unlink()
    t.join(2)
    assert not t.is_alive() and got and got[0] is not None


def test_a_dead_waiter_is_dropped(tmp_path):
    wait = tmp_path / "wait"
    wait.mkdir()
    dead = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"],
                          capture_output=True, text=True).stdout.strip()
    (wait / f"00-1-{dead}-1").touch()  # ahead of every niceness, but its process has ended
    with slots.slot(1, tmp_path, poll=0.01) as held:
        assert held is not None
    assert not list(wait.iterdir())


def test_a_file_not_a_waiters_fails(tmp_path):
    (tmp_path / "wait").mkdir()
    (tmp_path / "wait" / "stray").touch()
    with pytest.raises(RuntimeError, match="not a waiter's file"):
        with slots.slot(1, tmp_path, poll=0.01):
            pass
