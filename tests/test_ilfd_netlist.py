# Known-answer tests of the divider bench's reading of the divider's netlist, schematic or extracted
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("ilfd_bench", ROOT / "benches/ilfd.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

SCHEMATIC = """.subckt ilfd injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss
XM1I in qn tii vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='x'
+ ps='y' m=1
XM2I ip qp tii vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='x'
+ ps='y' m=1
XM1Q qn ip tiq vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4
.ends
"""
EXTRACTED = (ROOT / "tests/cases/ilfd_pair_extracted.spice").read_text()


def test_schematic_pair_and_signs():
    sub = bench.ilfd_subckt(SCHEMATIC)
    assert [f[0] for f in bench.input_pair(sub)] == ["XM1I", "XM2I"]
    assert bench.tail_probes(sub) == [
        ("@m.xd.xm1i.msky130_fd_pr__nfet_01v8_lvt[id]", 1.0),
        ("@m.xd.xm2i.msky130_fd_pr__nfet_01v8_lvt[id]", 1.0)]


def test_extracted_fingers_either_orientation():
    sub = bench.ilfd_subckt(EXTRACTED)
    assert [f[0] for f in bench.input_pair(sub)] == ["X0", "X1", "X2", "X3"]   # not the dummy, not Q's
    signs = dict((p.split(".")[2], k) for p, k in bench.tail_probes(sub))
    assert signs == {"x0": 1.0, "x1": 1.0, "x2": 1.0, "x3": 1.0}   # BSIM4's id: forward sense either way


def test_open_stage_moves_only_stage_i_pair_gates():
    for text, n in ((SCHEMATIC, 2), (EXTRACTED, 4)):
        opened = bench.open_stage(bench.ilfd_subckt(text))
        assert opened.startswith(".subckt ilfd_open xn xp injp")
        rows = [ln.split() for ln in opened.splitlines() if ln[:1] in "Xx"]
        assert sum(1 for f in rows if f[2] in ("xn", "xp") and "tii" in (f[1], f[3])) == n
        assert not any(f[2] in ("qn", "qp") and "tii" in (f[1], f[3]) for f in rows)
        assert any(f[2] == "ip" and "tiq" in (f[1], f[3]) for f in rows)        # stage Q untouched
    assert "C0 qn tii 1.5f" in bench.open_stage(bench.ilfd_subckt(EXTRACTED))   # wires stay on qn


def test_missing_pair_is_an_error():
    with pytest.raises(bench.BenchError):
        bench.input_pair(bench.ilfd_subckt(SCHEMATIC.replace("qp tii", "qp tix")))
    with pytest.raises(bench.BenchError):
        bench.ilfd_subckt("* nothing here\n")


RING = """.subckt ring vreg b0 b1 b2 op on vss
XMNP2 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad='x'
+ ps='y' m=3
XMNP3 op p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad='x'
+ ps='y' m=3
XMPP3f1 op p2 spP31 vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.4 nf=1 m=2
XMNN3 on n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 m=3
XMCN2ab n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 m=1
XMNP1 p1 op vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 m=3
Cwp2 p2 vss 7f m=1
.ends
"""


def test_open_ring_cuts_only_the_last_stage_gates():
    opened = bench.open_ring(bench.ring_subckt(RING))
    assert opened.startswith(".subckt ring_open dp dn vreg b0 b1 b2 op on vss")
    rows = {ln.split()[0]: ln.split() for ln in opened.splitlines() if ln[:1] in "XxCc"}
    assert rows["XMNP3"][2] == "dp" and rows["XMPP3f1"][2] == "dp" and rows["XMNN3"][2] == "dn"
    assert rows["XMNP2"][2] == "p1" and rows["XMCN2ab"][2] == "p2"      # the coupler at p2 stays
    assert rows["XMNP1"][2] == "op" and rows["Cwp2"][1] == "p2"         # the next stage's gates stay
    assert "+ ps='y' m=3" in opened                                     # continuation lines kept


def test_open_ring_without_its_last_stage_is_an_error():
    with pytest.raises(bench.BenchError):
        bench.open_ring(bench.ring_subckt(RING.replace("XMNN3 on n2", "XMNN3 on n1")))
    with pytest.raises(bench.BenchError):
        bench.ring_subckt("* nothing here\n")


def test_the_ring_netlist_opens_at_its_last_stage():
    ring = ROOT / "build/netlist/ring.spice"
    if not ring.exists():
        pytest.fail("build/netlist/ring.spice is missing (make netlists)")
    rows = [ln.split() for ln in bench.open_ring(bench.ring_subckt(ring.read_text())).splitlines()
            if ln[:1] in "Xx" and "fet" in ln]
    cut = [f[0] for f in rows if f[2] in ("dp", "dn")]
    assert len(cut) == 16 and all(f[1] in ("op", "on") for f in rows if f[2] in ("dp", "dn"))
    assert not any(f[2] in ("p2", "n2") and ("op" in (f[1], f[3]) or "on" in (f[1], f[3])) for f in rows)


def test_drive_ring_drops_only_the_second_stage():
    drive = bench.drive_ring(bench.open_ring(bench.ring_subckt(RING)))
    assert drive.startswith(".subckt ring_drive dp dn vreg b0 b1 b2 op on vss")
    names = {ln.split()[0] for ln in drive.splitlines() if ln[:1] in "XxCc"}
    assert names == {"XMNP3", "XMPP3f1", "XMNN3", "XMNP1"}               # stage 2, its coupler and route gone
    assert any(ln.startswith("XMNP3 op dp") and ln.endswith("ps='y' m=3") for ln in drive.splitlines())


def test_the_ring_netlist_drives_without_its_second_stage():
    ring = ROOT / "build/netlist/ring.spice"
    if not ring.exists():
        pytest.fail("build/netlist/ring.spice is missing (make netlists)")
    opened = bench.open_ring(bench.ring_subckt(ring.read_text()))
    rows = [ln.split() for ln in bench.drive_ring(opened).splitlines() if ln[:1] in "Xx" and "fet" in ln]
    assert len(rows) == 76                                              # 108 less 32
    assert not any(n in ("p2", "n2") for f in rows for n in f[1:5])
    assert sum(f[2] in ("op", "on") for f in rows) > 0                  # the first stage's gates stay


def _netlist(name):
    f = ROOT / "build/netlist" / f"{name}.spice"
    if not f.exists():
        pytest.fail(f"build/netlist/{name}.spice is missing (make netlists)")
    return f.read_text()


def test_the_lean_ring_keeps_every_card_on_op_and_on():
    opened = bench.open_ring(bench.ring_subckt(_netlist("ring")))
    lean = bench.lean_ring(opened)
    assert lean.startswith(".subckt ring_lean dp dn vreg b0 b1 b2 op on vss")
    on_out = [c for c in bench.cards(opened) if {"op", "on"} & set(bench.card_nodes(c)[0])]
    assert on_out and all(c in lean for c in on_out)                 # last stage, next stage, couplers, dummy
    nodes = {n for c in bench.cards(lean) for n in bench.card_nodes(c)[0]}
    assert not {"p2", "n2"} & nodes and {"p1", "n1"} <= nodes        # stage 2's outputs go, p1 / n1 swing
    loads = [bench.card_nodes(c)[0] for c in bench.cards(lean) if bench.card_nodes(c)[0][1] in ("p1", "n1")
             and bench.card_nodes(c)[0][0] not in ("p1", "n1")]
    assert len(loads) == 16 and all(d == s == b for d, g, s, b in loads)   # stage 2's gates, channels on bulk
    assert bench.floating(lean) == []


def test_the_tap_input_keeps_its_inputs_and_their_dc():
    tap = bench.tap_subckt(_netlist("tap"))
    lean = bench.lean_tap(tap)
    assert lean.startswith(".subckt tap_in in ip in_ qp qn pd vdd vss")
    on_in = [c for c in bench.cards(tap) if {"in", "ip", "in_", "qp", "qn"} & set(bench.card_nodes(c)[0])]
    assert len(on_in) == 5 and all(c in lean for c in on_in)         # the five input MIMs
    assert bench.floating(lean) == []
    assert bench.floating(lean.replace("XRF x1 xi vss", "XRF x1 x1 vss")) == ["xi"]   # RF sets xi's DC
    with pytest.raises(bench.BenchError):
        bench.lean_tap(tap.replace("XMA1n ", "XMA1x "))


def test_the_band_fingers_merge_by_their_switches_state():
    opened = bench.open_ring(bench.ring_subckt(_netlist("ring")))
    whole = bench.lean_ring(opened)
    mos = lambda sub: [c for c in bench.cards(sub) if bench.card_nodes(c)[1]]
    total = lambda sub, d, g: sum(bench._mult(c) for c in mos(sub) if bench.card_nodes(c)[0][:2] == [d, g])
    for band, n in ((7, 52), (5, 68), (0, 52)):
        lean = bench.lean_ring(opened, band)
        assert len(mos(lean)) == n and bench.floating(lean) == []
        assert total(lean, "op", "dp") == total(whole, "op", "dp")       # every finger's share kept
        on = [c for c in mos(lean) if bench.card_nodes(c)[0][1] == "b0" and bench.card_nodes(c)[0][0].startswith("snp3")]
        assert bench._mult(on[0]) == (1 + 2 * ((band >> 1) & 1) + 4 * ((band >> 2) & 1) if band & 1 else
                                      1 + 2 * (1 - ((band >> 1) & 1)) + 4 * (1 - ((band >> 2) & 1)))
