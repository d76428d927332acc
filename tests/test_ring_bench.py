"""Known answers for the ring bench's figures (the .control block of benches/ring.sp)."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from deck_figures import deck_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/ring.sp"
CASES = json.loads((ROOT / "tests/cases/ring_bench.json").read_text())
VDD = 1.8


def deck(case):
    """The bench's own .control lines on an ideal ring: op and on a sine pair at
    (100 + 50 k) MHz in band k at vctrl = 0.8 V and 2.25 times that at 1.2 V, so band 0 and 1
    take the slow run (band 0 without its 40 ns try) and band 2 sits at its edge; 1 mA through
    Vsr (1.8 mW). The case's dead band has no swing; its fast band runs at 3 times its
    frequency, past the step that the bands above it give."""
    text = BENCH.read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S).group(0)
    k = "((v(b0) + 2*v(b1) + 4*v(b2))/1.8)"
    fast = f"(abs({k} - {case.get('fast_band', -1)}) < 0.5 ? 3 : 1)"
    f = f"((100e6 + 50e6*{k}) * (v(vctrl) > 1.0 ? 2.25 : 1) * {fast})"
    a = f"(abs({k} - {case['dead_band']}) < 0.5 ? 0 : 0.4)"
    lines = ["* ring bench measurement on an ideal ring", f"Vdd vdd 0 {VDD}",
             "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vctl vctrl 0 1.0",
             f"Bop op 0 V = 0.5 + {a}*sin(6.283185307*{f}*time)",
             f"Bon on 0 V = 0.5 - {a}*sin(6.283185307*{f}*time)",
             "Vsr 0 sr 0", "Isr sr 0 1m", ".options method=trap"]
    return "\n".join(lines + [control, ".end"]) + "\n"


def figures(tmp_path, case):
    return deck_figures(tmp_path, "ring_case", deck(case))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_ring_bench_figures(tmp_path, case):
    got = figures(tmp_path, case)
    for name, want in case["expect"].items():
        assert name in got, f"{name} not printed"
        assert got[name] == pytest.approx(want, rel=1e-4, abs=1e-3), name
