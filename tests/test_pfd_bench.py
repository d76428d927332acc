"""Known answers for the pfd bench's figures (the .control block of benches/pfd.sp)."""
import re
from pathlib import Path

import pytest
from deck_figures import deck_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pfd.sp"
VDD = 1.8

# Ideal waveforms on the nodes the block saves: fb0 rises 5 ps after ref and falls 5 ps before
# it; up0 and dn0 pulses of 300 and 310 ps; dn3 and up4 of 900 and 950 ps; late3 and miss6 fire;
# vctrl dips 30 mV and ends 0.5 mV low, vctrl7 rises 40 mV and ends 1 mV high.
SOURCES = [
    f"Vh half 0 {VDD / 2}",
    f"Vr ra 0 PULSE(0 {VDD} 25n 50p 50p 12.45n 25n)",
    f"Vf fb0 0 PULSE(0 {VDD} 25.005n 50p 50p 12.44n 25n)",
    f"Vu0 up0 0 PULSE(0 {VDD} 25.5n 20p 20p 280p 25n)",
    f"Vd0 dn0 0 PULSE(0 {VDD} 25.5n 20p 20p 290p 25n)",
    f"Vd3 dn3 0 PULSE(0 {VDD} 25.5n 20p 20p 880p 25n)",
    f"Vu4 up4 0 PULSE(0 {VDD} 25.5n 20p 20p 930p 25n)",
    "Vl1 late1 0 0",
    "Vl2 late2 0 0",
    f"Vl3 late3 0 PULSE(0 {VDD} 60n 50p 50p 20n 200n)",
    "Vl4 late4 0 0",
    "Vm5 miss5 0 0",
    f"Vm6 miss6 0 PULSE(0 {VDD} 110n 50p 50p 60n 200n)",
    "Vc vctrl 0 PWL(0 1.0 99n 1.0 110n 0.97 130n 0.9995 175n 0.9995)",
    "Vc7 vctrl7 0 PWL(0 1.0 99n 1.0 110n 1.04 130n 1.001 175n 1.001)",
]
# The flip-flops of cases A, B, C and F (the nodes that the deck counts sets on).
FLOPS = [f"x{c}.{q}" for c in ("a", "b1", "b2", "c3", "c4", "f8") for q in ("qu", "qd")]


def once(node):
    """One set a reference edge: a 300 ps pulse 100 ps after each edge."""
    return f"V{node.replace('.', '_')} {node} 0 PULSE(0 {VDD} 25.1n 20p 20p 280p 25n)"


def pulses(name, node, widths_ps):
    """A pulse of each width from 100 ps after each edge of 50 to 125 ns (20 ps edges: the area is
    the width at its half)."""
    pts = ["0 0"]
    for k, w in enumerate(widths_ps):
        t0 = 50.1e3 + 25e3 * k
        pts += [f"{t0:.0f}p 0", f"{t0 + 20:.0f}p {VDD}", f"{t0 + w:.0f}p {VDD}", f"{t0 + w + 20:.0f}p 0"]
    return f"V{name} {node} 0 PWL({' '.join(pts)})"


# A detector that works: one set at every edge; case F's up - dn of -200, -100, +100 and +200 ps at
# its edges of 50, 75, 100 and 125 ns.
WORKS = [once(n) for n in FLOPS] + [pulses("u8", "up8", [300, 300, 400, 500]),
                                    pulses("d8", "dn8", [500, 400, 300, 300])]
# A broken one (the fault that the deck must show): xb1.qu sets twice an edge, xc3.qd only at
# every other edge; with fb 100 ps early up - dn is +60 ps (the wrong sign), the rest right.
BROKEN = [once(n) for n in FLOPS if n not in ("xb1.qu", "xc3.qd")] + [
    f"Vb1qu xb1.qu 0 PULSE(0 {VDD} 25.1n 20p 20p 280p 12.5n)",
    f"Vc3qd xc3.qd 0 PULSE(0 {VDD} 25.1n 20p 20p 280p 50n)",
    pulses("u8", "up8", [300, 360, 400, 500]), pulses("d8", "dn8", [500, 300, 300, 300])]

EXPECT = {
    "in_skew_rise_ps": 5.0, "in_skew_fall_ps": -5.0, "pfd_reset_ps": 300.0,
    "late_in_lock": 0, "late_fb_early": 1, "late_fb_late": 0, "miss_in_lock": 0,
    "miss_on_lost_ref": 1, "pfd_pulse_max_ps": 950.0, "lost_ref_step_mv": 0.5,
    "lost_ref_step_c3_mv": 1.0, "lost_ref_peak_mv": 40.0,
}
EXPECT_WORKS = {"pfd_sets_min": 1, "pfd_sets_max": 1, "pfd_sign_fb_early": 1, "pfd_sign_fb_late": 1,
                "pfd_net_m200_ps": -200.0, "pfd_net_m100_ps": -100.0, "pfd_net_p100_ps": 100.0,
                "pfd_net_p200_ps": 200.0}
EXPECT_BROKEN = {"pfd_sets_min": 0, "pfd_sets_max": 2, "pfd_sign_fb_early": 0, "pfd_sign_fb_late": 1,
                 "pfd_net_m100_ps": 60.0}


def deck(case):
    """The bench's own .control block on the ideal sources above."""
    control = re.search(r"^\.control$.*?^\.endc$", BENCH.read_text(), re.M | re.S).group(0)
    return "\n".join(["* pfd bench measurement on ideal sources", *SOURCES, *case, control, ".end"]) + "\n"


@pytest.mark.parametrize("case, expect", [(WORKS, {**EXPECT, **EXPECT_WORKS}), (BROKEN, {**EXPECT, **EXPECT_BROKEN})],
                         ids=["works", "broken"])
def test_pfd_bench_figures(tmp_path, case, expect):
    got = deck_figures(tmp_path, "pfd_case", deck(case))
    for name, want in expect.items():
        assert name in got, f"{name} not printed"
        assert got[name] == pytest.approx(want, rel=1e-3, abs=1e-3), name
