"""Known answers for benches/slots.py: the sign-off runs' ngspice processes share FOYL_SLOTS cores."""
import os
import subprocess
import sys
import threading
from pathlib import Path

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
    ahead = wait / f"{os.getpriority(os.PRIO_PROCESS, 0) + 20 - 5:02d}-9{'0' * 18}-9{'0' * 18}-{os.getpid()}-1"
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
    (wait / f"00-1-1-{dead}-1").touch()  # ahead of every niceness, but its process has ended
    with slots.slot(1, tmp_path, poll=0.01) as held:
        assert held is not None
    assert not list(wait.iterdir())


def test_a_file_not_a_waiters_fails(tmp_path):
    (tmp_path / "wait").mkdir()
    (tmp_path / "wait" / "stray").touch()
    with pytest.raises(RuntimeError, match="not a waiter's file"):
        with slots.slot(1, tmp_path, poll=0.01):
            pass


def test_the_rank_set_goes_ahead_of_niceness(tmp_path, monkeypatch):
    wait = tmp_path / "wait"
    wait.mkdir()
    ahead = wait / f"{20 - 5:02d}-1-1-{os.getpid()}-1"      # a live waiter at rank -5
    ahead.touch()
    monkeypatch.setattr(slots, "rank", -10)
    with slots.slot(1, tmp_path, poll=0.01) as held:        # rank -10 is served before it
        assert held is not None
    ahead.unlink()


def test_a_begun_process_goes_ahead_of_a_later_one(tmp_path, monkeypatch):
    wait = tmp_path / "wait"
    wait.mkdir()
    monkeypatch.setattr(slots, "_first", None)
    with slots.slot(1, tmp_path, poll=0.01):               # this process's first ask
        pass
    r = os.getpriority(os.PRIO_PROCESS, 0) + 20
    later = wait / f"{r:02d}-{slots._first + 1}-{slots._first + 1}-{os.getpid()}-1"
    later.touch()               # a process that first asked after this one, waiting before its next ask
    with slots.slot(1, tmp_path, poll=0.01) as held:        # this one's second ask still goes first
        assert held is not None
    assert sorted(p.name for p in wait.iterdir()) == [later.name]
    later.unlink()


def test_hold_keeps_the_slot_until_its_process_ends(tmp_path):
    sleeper = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    try:
        holder = subprocess.run([sys.executable, str(Path(slots.__file__)), "hold", str(sleeper.pid)],
                                env=os.environ | {"FOYL_SLOTS": "1", "FOYL_SLOT_DIR": str(tmp_path)},
                                timeout=10)
        assert holder.returncode == 0               # it returns once the slot is taken
        got = []
        t = threading.Thread(target=lambda: got.append(slots.slot(1, tmp_path, poll=0.01).__enter__()))
        t.start()
        t.join(0.5)
        assert t.is_alive() and not got             # the held slot is not free
    finally:
        sleeper.kill()
        sleeper.wait()
    t.join(5)
    assert not t.is_alive() and got and got[0] is not None   # free once the process has ended


def test_hold_without_slots_returns_at_once(tmp_path):
    assert slots.hold(os.getpid(), 0, tmp_path) is None
    assert not any(tmp_path.iterdir())


def test_a_deck_takes_a_slot_through_the_configurations_init(tmp_path):
    import tomllib
    root = Path(slots.__file__).resolve().parents[1]
    init = tomllib.loads((root / "signoff/foyl.toml").read_text())["spice"]["init"]
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = tmp_path / "toy.sp"                  # about a second of transient on one thread
    deck.write_text("* toy\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.control\n"
                    "shell touch start_$$\ntran 10p 2u\nshell touch end_$$\n.endc\n.end\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path / "init"), "FOYL_SLOTS": "1",
                        "FOYL_SLOT_DIR": str(tmp_path / "slots"),
                        "FOYL_SLOT_HOLD": str(Path(slots.__file__).resolve())}
    runs = [subprocess.Popen(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                             stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL) for _ in range(2)]
    assert [r.wait(60) for r in runs] == [0, 0]
    span = sorted((tmp_path / f"start_{r.pid}").stat().st_mtime_ns for r in runs)
    ends = sorted((tmp_path / f"end_{r.pid}").stat().st_mtime_ns for r in runs)
    assert ends[0] <= span[1]                   # one slot: the second began after the first ended
    without = {k: v for k, v in env.items() if k != "FOYL_SLOT_HOLD"}
    solo = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=without,
                          capture_output=True, text=True, timeout=60)
    assert solo.returncode == 0 and "rror" not in solo.stdout + solo.stderr


def test_a_command_benchs_ngspice_reads_the_init_without_the_hold(tmp_path, monkeypatch):
    import spice
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SPICE_USERINIT_DIR", "signoffs")
    monkeypatch.setenv("FOYL_SLOT_HOLD", "slots.py")
    env = spice.ngspice_env(tmp_path)
    assert "FOYL_SLOT_HOLD" not in env and env["SPICE_USERINIT_DIR"] == "signoffs"
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert spice.ngspice_env(tmp_path)["SPICE_USERINIT_DIR"] == str(tmp_path)
