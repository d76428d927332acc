"""Known answers for the psdiv bench's figures (the .control block of benches/psdiv.sp)."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from deck_figures import deck_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/psdiv.sp"
CASES = json.loads((ROOT / "tests/cases/psdiv_bench.json").read_text())
VDD = 1.8
TIN = 2.5e-9             # iclk, as the bench drives it
TTAP = 1 / 350e6         # tap
IC2 = 10e-9 + 25e-12 + TIN   # iclk's 2nd rising crossing, the first after rst falls


def deck(case):
    """The bench's own .tran and .control lines on ideal sources: iclk an ideal edge into 2 fF
    on X0's pin through the bench's ammeter Vqi, fb0..fb5 squares of (8 + S) clock periods whose
    first edge follows iclk's cycle first_cycles by delay_ns, and a 32.4 kohm load on X2's
    supply."""
    text = BENCH.read_text()
    tran = re.search(r"^\.tran .*$", text, re.M).group(0)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S).group(0)
    lines = ["* psdiv bench measurement on ideal sources", f"Vdd vdd 0 {VDD}",
             f"Vdp vdp 0 {VDD}", "Rdp vdp 0 32.4k",
             f"Vic iclk 0 pulse(0 {VDD} 10n 50p 50p {TIN / 2 - 50e-12:.6g} {TIN:.6g})",
             "Vqi iclk iclk0 0", "Cic iclk0 0 2f"]
    t1 = IC2 + (case["first_cycles"] - 1) * TIN + case["delay_ns"] * 1e-9
    for k, n in enumerate(case["periods"]):
        per = n * (TIN if k < 3 else TTAP)
        lines.append(f"Vf{k} fb{k} 0 PULSE(0 {VDD} {t1 - 10e-12:.9g} 20p 20p "
                     f"{per / 2 - 20e-12:.9g} {per:.9g})")
    return "\n".join(lines + [tran, control, ".end"]) + "\n"


def figures(tmp_path, case):
    return deck_figures(tmp_path, "psdiv_case", deck(case))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_psdiv_bench_figures(tmp_path, case):
    got = figures(tmp_path, case)
    for name, want in case["expect"].items():
        assert name in got, f"{name} not printed"
        assert got[name] == pytest.approx(want, rel=1e-3, abs=1e-3), name
