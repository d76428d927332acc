"""Known answers for the tap and tap_ring benches' figures (the .control blocks of benches/tap.sp and tap_ring.sp)."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from deck_figures import deck_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/tap.sp"            # the quadrant cases and the power
RING_BENCH = ROOT / "benches/tap_ring.sp"  # the ring-driven points
CASES = json.loads((ROOT / "tests/cases/tap_bench.json").read_text())
VDD = 1.8
VREG = (0.8, 0.8, 1.0, 1.0, 1.2, 1.2)     # the ring points' vreg, as the bench sets them
TSW = 100e-9                              # the tap bench's switch from the locked to the slipping case


def clock(node, high, period, delay=0.0):
    """A 50 % square wave, 20 ps edges."""
    w = period / 2 - 20e-12
    return f"V{node} {node} 0 PULSE(0 {high} {delay:.6g} 20p 20p {w:.6g} {period:.6g})"


def bench_lines(path):
    """A bench's own .tran and .control lines."""
    text = path.read_text()
    tran = re.search(r"^\.tran .*$", text, re.M).group(0)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S).group(0)
    return [tran, control, ".end"]


def decks(case):
    """The benches' own .tran and .control lines on ideal sources standing in for their taps and
    rings; the case (tests/cases/tap_bench.json) sets the sources and the figures expected. Each
    tap's bits a0k, a1k hold the locked case's code until TSW, then the slipping case's count."""
    lines = ["* tap bench measurement on ideal sources", f"Vd2 vd2 0 {VDD}",
             f"Rd2 vd2 0 {VDD / case['idd_ua'] * 1e6:.6g}", "Vr2 vr2 0 1.0"]
    for k in (1, 2, 3):
        lo, lq = case["locked"][k - 1]
        if lo == "toggle":
            lines.append(clock(f"la0{k}", VDD, 10e-9, 30e-9))
        else:
            lines.append(f"Vla0{k} la0{k} 0 {VDD * lo}")
        lines.append(f"Vla1{k} la1{k} 0 {VDD * lq}")
        # slipping: I and Q bits as squares, Q a quarter period behind I (a Gray count),
        # or, for a skip, at the same time
        per, lag = case["slip_period_ns"] * 1e-9, case["slip_q_lag"]
        lines.append(clock(f"sa0{k}", VDD, per, TSW))
        lines.append(clock(f"sa1{k}", VDD, per, TSW + lag * per))
        for b in (0, 1):
            lines.append(f"Ba{b}{k} a{b}{k} 0 V = time <= {TSW:g} ? v(la{b}{k}) : v(sa{b}{k})")
        lines.append(clock(f"out{k}", VDD, 5e-9))
    ring = ["* tap_ring bench measurement on ideal sources", f"Vd2 vd2 0 {VDD}"]
    for k in range(6):
        f_ring, div = case["ring_mhz"][k] * 1e6, case["divide"][k]
        ring.append(f"Vvrr{k} vrr{k} 0 {VREG[k]}")
        if f_ring > 0:
            ring.append(clock(f"rop{k}", VREG[k], 1 / f_ring, 0.3e-9))
            ring.append(clock(f"rout{k}", VDD, div / f_ring, 0.5e-9))
        else:
            ring += [f"Vrop{k} rop{k} 0 0", f"Vrout{k} rout{k} 0 0"]
    return ("\n".join(lines + bench_lines(BENCH)) + "\n",
            "\n".join(ring + bench_lines(RING_BENCH)) + "\n")


def figures(tmp_path, case):
    quad, ring = decks(case)
    got = deck_figures(tmp_path, "tap_case", quad)
    got.update(deck_figures(tmp_path, "tap_ring_case", ring))
    return got


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_tap_bench_figures(tmp_path, case):
    got = figures(tmp_path, case)
    for name, want in case["expect"].items():
        assert name in got, f"{name} not printed"
        assert got[name] == pytest.approx(want, abs=case.get("tol", {}).get(name, 1e-3)), name
