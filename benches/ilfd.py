# ilfd bench: the injection-locked divider with its converters, at the ring's point, trimmed by the sequencer's rule
import argparse
import math
import os
import re
import sys
import tomllib
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from spice import Sim, SimError, op_stepping_failed, solver  # noqa: E402
from trim import trim_pick, lock_test, DRIFT_MAX, Guessed  # noqa: E402
import ngsession  # noqa: E402
import waves  # noqa: E402
import measure  # noqa: E402

SETTLE = 60e-9         # injection locking settles within a few tens of ns (lock bandwidth tens of MHz)
WINDOW = 200e-9        # the picked code's run: 64-80 I cycles for quadrature, duty and the tail current
TEST_WINDOW = 100e-9   # a lock test's window: a beat of 10 MHz or more slips a turn within it; past an
                       # edge e (fraction of the target f) the beat f sqrt(2 e d) hides only within
                       # d = (10 MHz)^2 / (2 e f^2): under the search's 0.3125 % for e over 15.6 % at
                       # 320 MHz and 10 % at 400 (beat after Adler's equation, as section 2.2 uses it)
FREE_STOP = 110e-9     # free-running run: 30 ns for the kick to grow, 80 ns (>= 10 cycles) to count
FREE_FROM = 30e-9
UNIT_PCT = 0.3125      # the edge search's grid, 40 % / 128: the old search's last bracket
STEP_UNITS = 16        # the bracket's step out from the first test while it locks (5 %)
STEP_IN_UNITS = 8      # and in while it does not (2.5 %): a test that has lost lock stops early
START_UNITS = 6        # the first test this far past the rule's guess (1.9 %): the guesses fell short
                       # of the edge in 12 of 16 sides (CI run H and the extracted ss 320 and tt 400)
SPLIT = 0.6            # a bracket is split at 0.6 of its width from the locked end: a test past the
                       # edge stops once lost (lost_already), about half a locked test's cost, so
                       # on those 16 sides this costs 11 % less than halving (tests/test_ilfd_measure.py)
LIMIT_PCT = {-1: 95.0, 1: 300.0}   # no divider locks this far out; a lock there fails the run
CHECKS = [67e-9, 70e-9, 75e-9, 80e-9, 90e-9, 105e-9, 120e-9, 140e-9]
                       # a lock test's halts: at each the partial waveform is judged (lost_already)
ROWS_PER_STEP = 1.4    # time points a step of the limit, first guess for placing a halt (the drive's
                       # edges add points: 7192 for 5120 steps, ss 320); then from the points so far
PHASES = 12            # injection phases of the opened stage (section 2.2's angle), 30 degrees of 2f apart
PARALLEL = 2           # ngspice processes at once (this bench's share of the machine)
# The matching codes' ends on the drawn divider at CI's points, as this bench's rule found them in
# CI run AD: a guess for trim.Guessed, which runs the guessed ends in place of the rule's inner
# questions. A wrong guess costs runs, never the answer (model/trim.py); elsewhere the rule runs
# every question it asks.
RULE_GUESS = {("tt", 320): (2, 8), ("tt", 400): (4, 12), ("ss", 320): (4, 11), ("ss", 400): (7, 15),
              ("ff", 320): (0, 9), ("ff", 400): (2, 11)}
# The lock range's edges on the drawn divider at CI's points (picked code, below, above; %), as
# this bench found them in CI run AD: search_edge_from tests each edge and the grid point past it
# first, and only where those two do not bracket it searches as before.
EDGE_AT = {("tt", 320): (5, 35.3125, 37.5), ("tt", 400): (8, 23.125, 25.3125),
           ("ss", 320): (7, 16.5625, 16.5625), ("ss", 400): (11, 20.0, 15.9375),
           ("ff", 320): (4, 38.125, 53.125), ("ff", 400): (6, 40.0, 39.375)}
RING_LEAVES = ["bias", "reg", "ring", "tap", "ilfd", "cml2cmos"]
PAIR_GATES = {"qn": "xn", "qp": "xp"}   # stage I's input pair: gates on stage Q's outputs, sources on tii
CUT_GATES = {"p2": "dp", "n2": "dn"}     # the ring's last stage: gates on p2 / n2, drains on op / on


class BenchError(RuntimeError):
    """A figure the bench could not compute: it prints nothing for it and exits non-zero."""


def out(line):
    """Print one 'name = number' figure; a figure that is not a finite number fails the run."""
    name, value = (x.strip() for x in line.split("=", 1))
    if not math.isfinite(float(value)):
        raise BenchError(f"{name} could not be computed")
    print(line, flush=True)


def ilfd_subckt(text):
    sub = re.search(r"^\.subckt ilfd .*?^\.ends", text, re.S | re.M | re.I)
    if not sub:
        raise BenchError("no .subckt ilfd in the netlist")
    return sub.group(0)


def ring_subckt(text):
    sub = re.search(r"^\.subckt ring .*?^\.ends", text, re.S | re.M | re.I)
    if not sub:
        raise BenchError("no .subckt ring in the netlist")
    return sub.group(0)


def open_ring(sub):
    """The ring subcircuit as ring_open, opened before its last stage: every MOS whose gate is p2
    (n2) and whose drain or source is op (on), the stage's base inverter and its band fingers, is
    gated from a new port dp (dn). The rest stays: the couplers, the next stage's gates on op and
    on and the tap's dummy load the outputs as in the loop; the first two stages, no longer a loop,
    follow op and on."""
    out_of = {"p2": "op", "n2": "on"}
    lines, cut = [], set()
    for line in sub.splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "Xx" and "fet" in f[5].lower():
            g = f[2].lower()
            if g in CUT_GATES and out_of[g] in (f[1].lower(), f[3].lower()):
                f[2] = CUT_GATES[g]
                cut.add(g)
                line = " ".join(f)
        lines.append(line)
    if cut != set(CUT_GATES):
        raise BenchError("the ring's last stage (gates p2 and n2, drains on op and on) not found in its netlist")
    return re.sub(r"^\.subckt ring ", ".subckt ring_open dp dn ", "\n".join(lines), count=1, flags=re.I | re.M)


def drive_ring(opened):
    """ring_open less its second stage: every MOS with a drain or source on p2 or n2 (the base
    inverters, the band fingers and their switches, the couplers on p2 and n2) and the route on
    them. Nothing reaches op or on from there once the ring is opened; the first stage stays, its
    gates being op's and on's load, with the couplers and route on p1 and n1 (the tap bench)."""
    lines = []
    for line in opened.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    gone, nets, more = set(), {"p2", "n2"}, True
    while more:
        more = False
        for i, line in enumerate(lines):
            f = line.split()
            if i in gone or len(f) < 6 or f[0][0] not in "Xx" or "fet" not in f[5].lower():
                continue
            if f[1].lower() in nets or f[3].lower() in nets:
                gone.add(i)
                more = True
                nets |= {n.lower() for n in (f[1], f[3])} - {"vss", "vreg", "op", "on"}
    if not gone:
        raise BenchError("the ring's second stage (drains on p2 and n2) not found in ring_open")
    keep = [line for i, line in enumerate(lines) if i not in gone
            and not (line[:1] in "Cc" and len(line.split()) > 2 and line.split()[1].lower() in nets)]
    return re.sub(r"^\.subckt ring_open ", ".subckt ring_drive ", "\n".join(keep), count=1, flags=re.I | re.M)


def cards(sub):
    """A subcircuit's element cards, each with its continuation lines; comments and the
    .subckt / .ends lines left out."""
    out = []
    for line in sub.splitlines():
        if line.startswith("+") and out:
            out[-1] += "\n" + line
        elif line.strip() and line.lstrip()[0] not in "*." :
            out.append(line)
    return out


def card_nodes(card):
    """An element card's nodes in order (a kit device's: those before its model name, the
    first word followed by parameters) and whether it is a MOS (then d, g, s, b)."""
    f = card.split()
    if f[0][0] in "Xx":
        end = next((i for i, x in enumerate(f) if "=" in x), len(f)) - 1
        return [n.lower() for n in f[1:end]], "fet" in f[end].lower()
    return [n.lower() for n in f[1:3]], False


def as_gate_load(card):
    """A MOS kept only for its gate: drain and source on its bulk, so the gate sees its own
    capacitance (inversion or depletion as its gate swings) and the device draws no current."""
    lines = card.splitlines()
    f = lines[0].split()
    f[1] = f[3] = f[4]
    return "\n".join([" ".join(f)] + lines[1:])


def dangling_pruned(kept, ports):
    """kept less every card with a node (not a port) that no other card touches, until none is
    left: a finger's switch whose finger is gone, a wire cap on a node no longer driven."""
    ports = {p.lower() for p in ports}
    while True:
        count = {}
        for c in kept:
            for n in set(card_nodes(c)[0]):
                count[n] = count.get(n, 0) + 1
        left = [c for c in kept if not any(count[n] == 1 and n not in ports for n in set(card_nodes(c)[0]))]
        if len(left) == len(kept):
            return kept
        kept = left


def floating(sub):
    """The inner nodes of a subcircuit that no element holds at DC: touched only by capacitors
    and gates (an operating point has nothing to set them by)."""
    ports = {p.lower() for p in subckt_ports(sub)}
    held, seen = set(), set()
    for c in cards(sub):
        nodes, mos = card_nodes(c)
        seen.update(nodes)
        cap = c[0] in "Cc" or (c[0] in "Xx" and "cap_" in c.split()[len(nodes) + 1].lower())
        if mos:
            held.update([nodes[0], nodes[2], nodes[3]])
        elif not cap:
            held.update(nodes)
    return sorted(seen - held - ports)


def subckt_ports(sub):
    return sub.splitlines()[0].split()[2:]


def _mult(card):
    m = re.search(r"(?<![\w.])m=(\d+)", card)
    return int(m.group(1)) if m else 1


def _with_mult(card, m):
    card = re.sub(r"(?<![\w.])m=\d+", f"m={m}", card)
    return re.sub(r"(?<![\w.])mult=\d+", f"mult={m}", card)


def _shape(card):
    """A MOS card's model and parameters, less its multiplicity."""
    f = card.split()
    return tuple([f[5].lower()] + sorted(x for x in f[6:] if x != "+" and not re.match(r"(m|mult)=", x)))


def merged_fingers(kept, band):
    """Band fingers merged where they are one circuit: each finger of a stage is a MOS (drain on
    the output, gate on the input) in series with its band switch (gate on b_k for an NMOS,
    bb_k = not b_k for a PMOS), the finger and switch of bit k both of multiplicity 2^k; the
    chains of the bits that are on (or off) at this band carry equal voltages at their inner
    nodes, so each group is one chain of their summed multiplicity, exactly. Gate loads (drain,
    source and bulk on one node) of one gate and shape merge the same way. Fewer devices to
    evaluate at each time point, the same equations."""
    def level(g):
        m = re.fullmatch(r"(bb|b)(\d)", g)
        if not m:
            return None
        on = (band >> int(m.group(2))) & 1
        return on if m.group(1) == "b" else 1 - on
    nodes = [card_nodes(c) for c in kept]
    touch = {}
    for i, (ns, mos) in enumerate(nodes):
        for n in set(ns):
            touch.setdefault(n, []).append(i)
    groups, drop = {}, set()
    for n, idx in touch.items():          # a chain: two MOS alone on an inner node, finger then switch
        if len(idx) != 2 or not all(nodes[i][1] for i in idx):
            continue
        f, w = sorted(idx, key=lambda i: nodes[i][0][2] != n)   # the finger's source is the inner node
        fd, fg, fs, fb = nodes[f][0]
        wd, wg, ws, wb = nodes[w][0]
        if fs != n or wd != n or level(wg) is None or _mult(kept[f]) != _mult(kept[w]):
            continue
        key = ("chain", fd, fg, fb, _shape(kept[f]), ws, wb, _shape(kept[w]), level(wg))
        groups.setdefault(key, []).append((f, w))
    for i, (ns, mos) in enumerate(nodes):
        if mos and ns[0] == ns[2] == ns[3]:
            groups.setdefault(("load", ns[1], ns[3], _shape(kept[i])), []).append((i,))
    out = list(kept)
    for key, members in groups.items():
        if len(members) < 2:
            continue
        total = sum(_mult(kept[m[0]]) for m in members)
        for j in members[0]:
            out[j] = _with_mult(kept[j], total)
        drop.update(j for m in members[1:] for j in m)
    return [c for i, c in enumerate(out) if i not in drop]


def lean_ring(opened, band=None):
    """The opened ring (open_ring) as the load of op and on alone, as ring_lean: its last stage
    whole (base inverter, band fingers and their switches, on dp / dn), the couplers between op
    and on, the dummy, and the next stage's gates on op and on with their drains p1 / n1 swinging
    as in the loop (the stage whole, its couplers between p1 and n1); of the stage after it only
    its gates on p1 and n1 stay, as gate loads (as_gate_load), and its outputs p2 / n2, which
    after the cut drive nothing but its couplers, go with their switches and wires. With the
    ring's band, its fingers merged by their switches' state (merged_fingers)."""
    ports = subckt_ports(opened)
    kept = []
    for c in cards(opened):
        nodes, mos = card_nodes(c)
        if mos and ({nodes[0], nodes[2]} & set(CUT_GATES)):
            if nodes[1] in ("p1", "n1"):
                kept.append(as_gate_load(c))        # stage 2's gates: p1 / n1 keep their load
            continue                                 # stage 2's couplers: gates on p2 / n2
        kept.append(c)
    kept = dangling_pruned(kept, ports)
    if band is not None:
        kept = merged_fingers(kept, band)
    head = opened.splitlines()[0].replace(".subckt ring_open ", ".subckt ring_lean ", 1)
    lean = "\n".join([head] + kept + [".ends"])
    if floating(lean):
        raise BenchError(f"the ring cut to its last stage's load leaves {', '.join(floating(lean))} without a DC path")
    return lean


def tap_subckt(text):
    sub = re.search(r"^\.subckt tap .*?^\.ends", text, re.S | re.M | re.I)
    if not sub:
        raise BenchError("no .subckt tap in the netlist")
    return sub.group(0)


# The tap's input networks, the load it puts on op and on the divider's outputs (its cards by name):
TAP_INPUT = [
    "XCC", "XRF", "CW_xi", "XMA1n", "XMA1p",    # op's input: the MIM into the first inverter, self-biased by RF
    "XMSX", "XMPX", "XMIPn", "XMIPp",           # its power-down switches (xs, x1) and their gate pdb, pd low
    "XMA2n", "XMA2p", "CW_cl",                  # x1's load, the second inverter, so x1 swings as in the tap
    "XMPB", "XRB1", "XRB2", "XCB",              # vb, the bias of the comparators' preamps (DC of cii .. crq)
    "XCIi", "XRIi", "XCRi", "XRRi", "CW_cii", "CW_cri",       # ip / in into the I preamp's gates
    "XMPi1", "XMPi2", "XRLi1", "XRLi2", "XRTi", "CWpai", "CWpbi",   # the I preamp, its drains swinging
    "XCIq", "XRIq", "XCRq", "XRRq", "CW_ciq", "CW_crq",       # qp / qn, the same
    "XMPq1", "XMPq2", "XRLq1", "XRLq2", "XRTq", "CWpaq", "CWpbq",
]


def lean_tap(sub):
    """The tap as the load of its inputs alone, as tap_in (ports in ip in_ qp qn pd vdd vss):
    the input networks (TAP_INPUT), each with what sets its DC, and as gate loads (as_gate_load)
    the devices gated by their inner nodes (cl's divide-by-two clock gates, the comparators'
    input gates on the preamps' drains); the divide-by-two, the comparators, the latches and the
    output buffers, whose nodes none of its inputs sees but through a gate, go. No port is left
    on a node that only a capacitor holds (the tap's out, q0 and q1 leave the deck)."""
    ports = {p.lower() for p in subckt_ports(sub)}
    named = {c.split()[0]: c for c in cards(sub)}
    missing = [n for n in TAP_INPUT if n not in named]
    if missing:
        raise BenchError(f"the tap's input cards {', '.join(missing)} not found in its netlist")
    kept = [named[n] for n in TAP_INPUT]
    inner = {n for c in kept for n in card_nodes(c)[0]} - ports
    for name, c in named.items():
        nodes, mos = card_nodes(c)
        if name not in TAP_INPUT and mos and nodes[1] in inner:
            kept.append(as_gate_load(c))
    bad = {n for c in kept for n in card_nodes(c)[0]} & {"out", "q0", "q1", "vreg"}
    if bad:
        raise BenchError(f"the tap's input networks reach {', '.join(sorted(bad))}")
    lean = "\n".join([".subckt tap_in in ip in_ qp qn pd vdd vss"] + kept + [".ends"])
    if floating(lean):
        raise BenchError(f"the tap's input networks leave {', '.join(floating(lean))} without a DC path")
    return lean


def input_pair(sub):
    """Stage I's input pair in the divider's netlist, schematic or extracted (where each finger is
    a device of its own, named by the extractor): every MOS whose gate is qn or qp and whose drain
    or source is tii. Returns (name, drain, gate, source, model) a finger; both gates must be there."""
    fingers = []
    for line in sub.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0][0] in "Xx" or "fet" not in f[5].lower():
            continue
        name, d, g, s_, model = f[0], f[1].lower(), f[2].lower(), f[3].lower(), f[5]
        if g in PAIR_GATES and "tii" in (d, s_):
            fingers.append((name, d, g, s_, model))
    if {x[2] for x in fingers} != set(PAIR_GATES):
        raise BenchError("stage I's input pair (gates qn and qp, sources on tii) not found in the divider's netlist")
    return fingers


def tail_probes(sub):
    """The input pair's drain currents to save, with their weights in the tail current. The
    extractor writes a finger's drain and source in either order; the kit's BSIM4 reports id in its
    own forward sense (from the higher node to tii) whichever order, so each counts +1 (the eight
    fingers of the first extracted layout, both orders, read equal)."""
    return [(f"@m.xd.{n.lower()}.m{m.lower()}[id]", 1.0) for n, d, g, s_, m in input_pair(sub)]


def complete_netlist(sim, cells):
    """Under a configuration that lists the divider alone, add the leaves it needs from build/netlist."""
    text = Path(sim.netlist).read_text()
    have = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    extra = []
    for c in cells:
        if c in have:
            continue
        f = ROOT / "build/netlist" / f"{c}.spice"
        if not f.exists():
            if c == "tap":        # measure.circuit loads the ring with the tap's gates instead
                continue
            raise BenchError(f"leaf {c} is neither in {sim.netlist} nor in build/netlist (make netlists)")
        extra.append(f.read_text())
    if extra:
        out = sim.dir / "cells_all.spice"
        out.write_text(text + "\n" + "\n".join(extra) + "\n")
        sim.netlist = str(out)


class Session(ngsession.Session):
    """The tests of a search on one circuit in one ngspice in pipe mode (benches/ngsession.py),
    one after another, each a few commands (an alter of a source, tran, wrdata), so the circuit
    is read and set up once, not once a test. The deck is written as NAME.sp and sourced once, and
    all that ngspice says goes to NAME.log; an error line, an unknown command or an ngspice that
    ends fails the command (SessionError), as an error fails Sim.run."""

    def __init__(self, sim, name, body):
        super().__init__(sim, tag=name)
        self.name, self.broken = name, False
        deck = (f"* Foyl {name}\n.include {sim.header}\n.include {sim.netlist}\n"
                + "".join(x + "\n" for x in solver(body)) + body.strip() + "\n.end\n")
        (sim.dir / f"{name}.sp").write_text(deck)
        self.log = open(sim.dir / f"{name}.log", "w")
        self._start()
        self.cmd([f"source {name}.sp"])   # the deck read: any error in it fails here

    def cmd(self, lines):
        """Send lines, wait for ngspice to answer them all; returns what it printed."""
        try:
            text = self._do(list(lines))
        except ngsession.SessionError as e:
            self.log.write(str(e) + "\n")
            raise SessionError(f"{self.name}: {e}; see {self.log.name}") from None
        self.log.write(text)
        self.log.flush()
        bad = ngsession.bad_lines(text)
        if bad:
            raise SessionError(f"{self.name}: " + "; ".join(x.strip() for x in bad[:3]),
                               gmin=op_stepping_failed(text))
        return text

    def close(self):
        super().close()
        self.log.close()


class SessionError(SimError):
    """A command of a session that ngspice failed: the test is run again alone (Sim.run)."""

    def __init__(self, msg, gmin=False):
        super().__init__(msg)
        self.gmin = gmin


def read_columns(path, save, name):
    """A wrdata table (wr_singlescale, wr_vecnames): time and one column a saved vector."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")        # an empty table fails below, not as a warning
            d = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{name}: no waveform ({e})")
    if d.shape[0] < 10 or d.shape[1] != len(save) + 1 or not np.all(np.isfinite(d)):
        raise BenchError(f"{name}: no waveform")
    return d[:, 0], {x: d[:, i + 1] for i, x in enumerate(save)}


def supply_currents(text, name):
    """The averages that a run's `print -ivreg` and `print -ivdd` wrote, both or a failure."""
    cur = {k: float(v) for k, v in re.findall(r"^-(ivreg|ivdd)\s*=\s*(\S+)", text, re.M)}
    if set(cur) != {"ivreg", "ivdd"}:
        raise BenchError(f"{name}: no supply currents in the log")
    return cur


def lost_already(t, vi, vinj, level, t_from=SETTLE):
    """A lock test already lost on the first part of its waveform: the phase of the I edges
    against the injection (model/trim.py's lock_test) has spanned DRIFT_MAX turns between t_from
    and the last injection edge so far. That span only grows as the window grows, and a test
    fails on it alone, so the whole run would fail too. False while there is too little to judge
    (under three I edges after t_from); a waveform that is not one fails (BenchError)."""
    t, vi, vinj = (np.asarray(x, dtype=float) for x in (t, vi, vinj))
    if t.ndim != 1 or t.size < 2 or vi.shape != t.shape or vinj.shape != t.shape \
            or not (np.all(np.isfinite(t)) and np.all(np.isfinite(vi)) and np.all(np.isfinite(vinj))) \
            or np.any(np.diff(t) <= 0):
        raise BenchError("partial lock test: no waveform to judge")
    out = waves.crossings(t, vi, 0.0, True)
    inj = waves.crossings(t, vinj, level, True)
    if inj.size < 2 or inj[0] > t_from or inj[-1] <= t_from:
        return False
    try:
        _, info = lock_test(out, inj, t_from, inj[-1])
    except ValueError:                     # under three I edges in the window so far
        return False
    return info["drift_turns"] >= DRIFT_MAX


def bias_lines(two_converters=True):
    """The real bias on its own supply vbs (so the vdd current stays the divider's and converters'),
    pd low: ib_ilfd into the divider (ibd), ib_conv's 20 uA shared by the converters (ibc) as in
    netlist/foyl_analog.spice; its other outputs into the diodes of the blocks that take them
    (the pump's and the regulator's), and, where a deck holds the I converter alone, the Q
    converter's input diode (4/1) takes its half."""
    lines = ["Xbias 0 vmid_b ib_cpb ib_regb ibd ibc vbs 0 bias",
             measure.diode("XDcp", "ib_cpb", 2).replace(" vss vss ", " 0 0 "),
             measure.diode("XDrg", "ib_regb", 2).replace(" vss vss ", " 0 0 "),
             "Cw_vmid vmid_b 0 10f", "Cw_ibil ibd 0 10f", "Cw_ibcv ibc 0 20f"]
    if not two_converters:
        lines.append(measure.diode("XDcq", "ibc", 4).replace(" vss vss ", " 0 0 "))
    return "\n".join(lines)


class Bench:
    def __init__(self, sim, rate, vreg, edge_ps, band):
        self.sim, self.rate, self.vreg, self.edge, self.band = sim, rate, vreg, edge_ps * 1e-12, band
        text = Path(sim.netlist).read_text()
        self.ring_lean = lean_ring(open_ring(ring_subckt(text)), band)
        self.tap_in = lean_tap(tap_subckt(text))
        self.vdd = sim.cond["vdd"]
        self.ftarget = rate * 1e6          # the I clock's target; the ring runs at twice it
        self.tail = tail_probes(ilfd_subckt(Path(sim.netlist).read_text()))
        self.sessions, self.opened = {}, {}

    def driver(self, pulses):
        """The ring's last stage driving injp (op) and injn (on) with the node's whole load, from
        ideal pulses at its inputs dp and dn (pulses: their two pulse specs; None: held, op low)."""
        vdd, vr = self.vdd, self.vreg
        if pulses is None:
            src = f"Vdp dp 0 {vr}\nVdn dn 0 0"
        else:
            src = f"Vdp dp 0 pulse({pulses[0]})\nVdn dn 0 pulse({pulses[1]})"
        bits = "\n".join(f"Vb{k} b{k} 0 {vdd if (self.band >> k) & 1 else 0}" for k in range(3))
        return f"""{self.ring_lean}
{self.tap_in}
* the ring's last stage (ring_lean: the ring opened before it, cut to op's and on's load, its band
* fingers merged by state): p2 / n2 from the ideal edges, at the ring bench's own 10-90 % edge there;
* op / on carry the next stage and couplers, the dummy, the tap's input networks (tap_in: its
* divide-by-two and samplers, seen by op and the outputs only through gates, as gate loads), the
* divider's injection inverters and 12 fF of route each (netlist/foyl_analog.spice); the tap's out,
* q0 and q1 and their route go (a node that only a capacitor holds); the ring and the tap on
* supplies of their own, so the divider's and converters' currents stay apart
{src}
{bits}
Vregd vreg_d 0 {vr}
Vddd vdd_d 0 {vdd}
Xr dp dn vreg_d b0 b1 b2 injp injn 0 ring_lean
Xtap injp ip in qp qn 0 vdd_d 0 tap_in
Cw_op injp 0 12f
Cw_on injn 0 12f
"""

    def pulses(self, fin, delay=0.0):
        """dp and dn's pulse specs at the ring's 2 f = fin, op rising at delay: dp falls then."""
        vr, e, per = self.vreg, self.edge, 1.0 / fin
        return (f"{vr} 0 {delay:.5g} {e} {e} {per/2 - e} {per}", f"0 {vr} {delay:.5g} {e} {e} {per/2 - e} {per}")

    def circuit(self, code, fin):
        """The divider and both converters; fin None: tail gates held (AC-coupled: any DC level)."""
        vdd, vr = self.vdd, self.vreg
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        drive = self.driver(self.pulses(fin) if fin else None)     # None: the buffers static
        return f"""
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Vreg vreg 0 {vr}
{bits}
{drive}
{bias_lines()}
Xd injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd
Xci ip in iclk ibc 0 vdd 0 cml2cmos
Xcq qp qn qclk ibc 0 vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cqp qp 0 8f
Cqn qn 0 8f
Cic iclk 0 25f
Ciq qclk 0 25f
Ikick ip in pulse(0 100u 0.5n 0.1n 0.1n 0.5n 1)
"""

    # trtol=1: with the default 7 a lock run at ss 400 (code 7, +25 %) stopped on "timestep too
    # small" at a corner of the drive's edge; a tighter truncation-error bound costs about 1.5x. With
    # the ring's stage driving op that run ends at trtol 7, but a lock test at the edge reads
    # otherwise: tt 400, code 8, 23.125 % below holds lock at trtol 1 (drift 0.009 turn with the
    # whole drive, 0.014 with the cut one) and slips at 7 (0.46 and 0.48), so trtol 1 stays
    OPTIONS = ".options method=trap trtol=1"
    SETS = "set num_threads=1\nset wr_singlescale\nset wr_vecnames"

    def sources(self, code, fin):
        """The alter commands that set a session's circuit to this code and drive (the same
        values as circuit(code, fin) writes)."""
        vdd = self.vdd
        cmds = [f"alter @vt{k}[dc] = {vdd if (code >> k) & 1 else 0}" for k in range(4)]
        if fin:
            dp, dn = self.pulses(fin)
            cmds += [f"alter @vdp[pulse] = [ {dp} ]", f"alter @vdn[pulse] = [ {dn} ]"]
        return cmds

    def session(self, key, fin):
        """The session of one worker over the divider's circuit, driven (fin) or with the buffers
        static (fin None); opened on first use and again after a failed command."""
        s = self.sessions.get(key)
        if s is None or s.broken:
            body = self.circuit(0, fin) + f"\n{self.OPTIONS}\n.control\n{self.SETS}\n.endc\n"
            s = self.sessions[key] = Session(self.sim, self.session_name(key, s), body)
        return s

    def session_name(self, key, old):
        """s_KEY, then s_KEY_2, _3 ... for a session opened again after one failed (its log kept)."""
        self.opened[key] = self.opened.get(key, 0) + 1
        return f"s_{key}" if self.opened[key] == 1 else f"s_{key}_{self.opened[key]}"

    def close(self):
        for s in self.sessions.values():
            s.close()

    def tran(self, name, code, fin, t_stop, save, step, session=None, lost=None):
        """One transient of the divider's circuit: time, the saved vectors and the supply
        currents. In a session (its circuit altered to code and fin) when one is given, else in
        an ngspice of its own; a session that fails runs the test again on its own. lost(t, v):
        a partial waveform's verdict (True: judged already, the run stops there, no currents)."""
        cols = " ".join(save)
        meas = [f"meas tran ivreg avg i(vreg) from={t_stop / 2:.4g} to={t_stop:.4g}",
                f"meas tran ivdd avg i(vdd) from={t_stop / 2:.4g} to={t_stop:.4g}",
                "print -ivreg", "print -ivdd"]
        run = f"tran {step:.4g} {t_stop:.4g} 0 {step:.4g}"
        if session is not None:
            try:
                return self.tran_in(session, name, code, fin, t_stop, save, step, run, meas, lost)
            except SessionError:
                session.close()
                session.broken = True
                print(f"ilfd bench: {name}: the run in session {session.name} was void (ngspice's "
                      f"lines in {session.name}.log); run alone", file=sys.stderr, flush=True)
        body = self.circuit(code, fin) + f"""
{self.OPTIONS}
.control
{self.SETS}
save {cols} i(vreg) i(vdd)
{run}
""" + "\n".join(meas) + f"""
wrdata {name}.txt {cols}
.endc
"""
        self.sim.run(name, body, levels=())
        log = (self.sim.dir / f"{name}.log").read_text()
        t, v = read_columns(self.sim.dir / f"{name}.txt", save, name)
        return t, v, supply_currents(log, name)

    def tran_in(self, s, name, code, fin, t_stop, save, step, run, meas, lost):
        """tran() in session s. With lost, the run halts at each of CHECKS (ngspice's `stop
        after`, a count of time points, placed from the points a ns so far) and the partial
        waveform is judged; a verdict ends the run there, else it resumes. A halt does not move a
        time point: the waveform resumed to its end is the one an unbroken run writes."""
        cols = " ".join(save)
        cmds = self.sources(code, fin) + ["delete all", f"save {cols} i(vreg) i(vdd)"]
        checks = [x for x in CHECKS if x < t_stop] if lost else []
        rows_per_s, rows = ROWS_PER_STEP / step, 0
        first = True
        while True:
            while checks and checks[0] * rows_per_s <= rows + 1:
                checks.pop(0)
            halt = [f"stop after {int(math.ceil(checks[0] * rows_per_s))}"] if checks else []
            said = s.cmd((cmds if first else []) + halt + [run if first else "resume"])
            first = False
            if "simulation interrupted" not in said:
                break
            s.cmd([f"wrdata {name}_part.txt {cols}"])
            t, v = read_columns(self.sim.dir / f"{name}_part.txt", save, name)
            rows = t.size
            rows_per_s = rows / t[-1]
            if lost(t, v):
                s.cmd(["destroy all"])
                return t, v, None
        said = s.cmd(meas + [f"wrdata {name}.txt {cols}", "destroy all"])
        t, v = read_columns(self.sim.dir / f"{name}.txt", save, name)
        return t, v, supply_currents(said, name)

    def lock_run(self, name, code, fin, full=False, session=None):
        """One lock test at injection frequency fin (model/trim.py's lock_test on edge times);
        full: the picked code's run, over WINDOW with the outputs, converters and tail saved. A
        test (not full) in a session stops once its partial waveform has lost lock (lost_already)."""
        if full:
            save = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(injp)", "v(iclk)", "v(qclk)"] + [p for p, _ in self.tail]
        else:
            save = ["v(ip)", "v(in)", "v(injp)"]
        t_stop = SETTLE + (WINDOW if full else TEST_WINDOW)
        level = self.vreg / 2
        lost = None if full else (lambda t, v: lost_already(t, v["v(ip)"] - v["v(in)"], v["v(injp)"], level))
        t, v, cur = self.tran(name, code, fin, t_stop, save, 1.0 / fin / 50, session, lost)
        if cur is None:                               # lost within the window: judged so
            return False, {"drift_turns": float("nan"), "stopped_s": float(t[-1])}
        vi = v["v(ip)"] - v["v(in)"]
        out = waves.crossings(t, vi, 0.0, True)
        inj = waves.crossings(t, v["v(injp)"], level, True)
        m = t >= SETTLE
        t_to = inj[-1]                                # the window ends on the last injection edge
        if np.count_nonzero(out >= SETTLE) < 3:       # a dead divider: not locked (no edges to judge)
            ok, info = False, {"drift_turns": float("inf"), "n_out": int(np.count_nonzero(out >= SETTLE))}
        else:
            ok, info = lock_test(out, inj, SETTLE, t_to)
        info["swing_mv"] = 1e3 * (vi[m].max() - vi[m].min()) / 2
        info["t"], info["v"], info["cur"] = t, v, cur
        return ok, info

    def free_running(self, code, session=None):
        """Free-running frequency and swing of one code: tails at their DC bias, a kick at 0.5 ns."""
        t, v, cur = self.tran(f"free{code}", code, None, FREE_STOP, ["v(ip)", "v(in)"], 20e-12, session)
        vi = v["v(ip)"] - v["v(in)"]
        m = t >= FREE_FROM
        e = waves.crossings(t[m], vi[m], 0.0, True)
        swing = (vi[m].max() - vi[m].min()) / 2
        if len(e) < 6 or swing < 0.02:
            raise BenchError(f"code {code} does not free-run ({len(e)} edges, swing {1e3 * swing:.1f} mV)")
        return 1.0 / waves.mean_period(e), 1e3 * swing

    def edge_search(self, code, sign, guess, edge=None):
        """How far the injection moves from the target, one way, with the divider still locked
        (the tests of a side in one session); edge: a recorded edge to test first (search_edge_from)."""
        side = "lo" if sign < 0 else "hi"

        def locked(pct):
            tag = f"edge_{side}_{pct:.3f}".replace(".", "p")
            fin = 2 * self.ftarget * (1 + sign * pct / 100)
            return self.lock_run(tag, code, fin, session=self.session(f"edge_{side}", fin))[0]
        return search_edge_from(locked, edge, guess, limit=LIMIT_PCT[sign])

    def stage_ac(self, code):
        """Small-signal T(jw) of stage I at the balanced point, the ring opened before its input
        pair (driven at stage Q's output common mode), tails at their DC bias."""
        sub, vdd = self.open_stage(), self.vdd
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        body = f"""
{sub}
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Vreg vreg 0 {self.vreg}
{bits}
{self.driver(None)}
{bias_lines(two_converters=False)}
Bx xp 0 V=v(cmx) - 0.5*v(ac1)
By xn 0 V=v(cmx) + 0.5*v(ac1)
Vac ac1 0 dc 0 ac 1
Bcm cmx 0 V=0.5*(v(qp)+v(qn))
Xd xn xp injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd_open
Xci ip in iclk ibc 0 vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cic iclk 0 25f
.control
set num_threads=1
set wr_singlescale
ac dec 20 1e7 2e10
let h = v(ip) - v(in)
wrdata stage_ac.txt real(h) imag(h)
.endc
"""
        self.sim.run("stage_ac", body, levels=())
        a = np.loadtxt(self.sim.dir / "stage_ac.txt")
        f, h = a[:, 0], a[:, 1] + 1j * a[:, 2]
        sel = (f > 0.1 * self.ftarget) & (f < 5 * self.ftarget)
        return fit_stage(2 * np.pi * f[sel], h[sel])

    def open_stage(self):
        """The divider with stage I opened before its input pair: each finger's gate on xn or xp."""
        return open_stage(ilfd_subckt(Path(self.sim.netlist).read_text()))

    def stage_large(self, code, amp, cm, f0, tag, theta=None, session=None):
        """T(jw) of stage I at the ring's own amplitude (describing function): stage I opened, its
        input pair driven by a sine of the differential amplitude amp of stage Q's outputs about
        their common mode cm, at one frequency; returns the fundamental of ip - in over amp.
        theta None: the ring's drive held (tails at their DC bias); else the ring's drive at 2 f0,
        delayed by theta (radians of 2 f0) against the sine, after SETTLE for the AC coupling.
        In a session (stage_session) the sine and the drive are altered to f0 and theta."""
        per = 1.0 / f0
        t_stop = 14 * per if theta is None else SETTLE + 8 * per
        run = [f"tran {per / 100:.4g} {t_stop:.4g} 0 {per / 100:.4g}", f"wrdata {tag}.txt v(ip) v(in)"]
        done = False
        if session is not None:
            try:
                session.cmd(self.stage_sources(amp, cm, f0, theta) + ["delete all", "save v(ip) v(in)"]
                            + run + ["destroy all"])
                done = True
            except SessionError:
                session.close()
                session.broken = True
                print(f"ilfd bench: {tag}: the run in session {session.name} was void (ngspice's "
                      f"lines in {session.name}.log); run alone", file=sys.stderr, flush=True)
        if not done:
            body = self.stage_deck(code, amp, cm, f0, theta) + "\n.control\n" + self.SETS + \
                "\nsave v(ip) v(in)\n" + "\n".join(run) + "\n.endc\n"
            self.sim.run(tag, body, levels=())
        t, v = read_columns(self.sim.dir / f"{tag}.txt", ["v(ip)", "v(in)"], tag)
        vo = v["v(ip)"] - v["v(in)"]
        tu = np.linspace(t_stop - 6 * per, t_stop, 1201)[:-1]
        vu = np.interp(tu, t, vo)
        # input xn - xp = amp sin(w t) = amp Im(e^{jwt}): the phasor of the output over that of the input
        c_out = 2 * np.mean(vu * np.exp(-2j * np.pi * f0 * tu))
        c_in = amp * (-1j)
        return c_out / c_in

    def stage_drive(self, f0, theta):
        """The ring's drive of the opened stage: held, or at 2 f0 delayed by theta (the pulses
        of dp and dn ahead of the driver)."""
        if theta is None:
            return None
        return self.pulses(2 * f0, (theta / (2 * math.pi)) / (2 * f0))

    def stage_deck(self, code, amp, cm, f0, theta):
        """The opened stage's elements and options (stage_large)."""
        sub, vdd, vr = self.open_stage(), self.vdd, self.vreg
        bits = "\n".join(f"Vt{k} t{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
        drive = self.driver(self.stage_drive(f0, theta))
        return f"""
{sub}
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Vreg vreg 0 {self.vreg}
{bits}
{drive}
{bias_lines(two_converters=False)}
Vx xn 0 sin({cm} {amp / 2} {f0})
Vy xp 0 sin({cm} {-amp / 2} {f0})
Xd xn xp injp injn t0 t1 t2 t3 ibd ip in qp qn vreg 0 ilfd_open
Xci ip in iclk ibc 0 vdd 0 cml2cmos
Cip ip 0 8f
Cin in 0 8f
Cic iclk 0 25f
.options method=trap
"""

    def stage_sources(self, amp, cm, f0, theta):
        """The alter commands that set a stage session's sine to f0 and its drive to theta."""
        cmds = [f"alter @vx[sin] = [ {cm} {amp / 2} {f0} ]", f"alter @vy[sin] = [ {cm} {-amp / 2} {f0} ]"]
        pulses = self.stage_drive(f0, theta)
        if pulses is not None:
            cmds += [f"alter @vdp[pulse] = [ {pulses[0]} ]", f"alter @vdn[pulse] = [ {pulses[1]} ]"]
        return cmds

    def stage_session(self, key, code, amp, cm, f0, theta):
        """A session over the opened stage, its drive pulsed (theta given) or held (None)."""
        s = self.sessions.get(key)
        if s is None or s.broken:
            body = self.stage_deck(code, amp, cm, f0, theta) + f"\n.control\n{self.SETS}\n.endc\n"
            s = self.sessions[key] = Session(self.sim, self.session_name(key, s), body)
        return s


def search_edge(locked, guess, limit=300.0, unit=UNIT_PCT, step=STEP_UNITS, step_in=STEP_IN_UNITS,
                start=START_UNITS, split=SPLIT):
    """The offset from the target (%, the target itself locked) where lock is lost, on a grid of
    unit: the first test start units past the grid point nearest guess, then steps of step units
    out while it locks (of step_in units in while it does not) until a bracket, then each bracket
    split at split of its width from its locked end, down to one unit. Returns the largest offset
    seen locked, one unit under the least seen unlocked: with lock held up to the edge and lost
    past it, the grid point the old search (from 40 %, by 20 %, halved to 0.3125 %) returns,
    whatever the guess, steps and split. A lock at the limit is a range the search cannot end: it
    fails the run rather than print a clipped edge."""
    top = int(round(limit / unit))
    if not (math.isfinite(guess) and top >= 1):
        raise BenchError(f"edge search: no first test from guess {guess} under limit {limit}")
    lo, hi = 0, min(max(int(round(guess / unit)) + start, 1), top)
    if locked(hi * unit):
        lo = hi
        while True:
            if lo >= top:
                raise BenchError(f"still locked {lo * unit:.1f} % from the target: the edge search cannot end")
            hi = min(lo + step, top)
            if not locked(hi * unit):
                break
            lo = hi
    else:
        while hi > 1:
            mid = max(hi - step_in, 0)
            if mid == 0 or locked(mid * unit):
                lo = mid
                break
            hi = mid
    while hi - lo > 1:
        mid = lo + min(max(int(round(split * (hi - lo))), 1), hi - lo - 1)
        if locked(mid * unit):
            lo = mid
        else:
            hi = mid
    return lo * unit


def search_edge_from(locked, edge, guess, **kw):
    """search_edge, a recorded edge (%) tested first: where the grid point nearest it locks and the
    next one out does not, that point is what search_edge returns (lock held up to the edge and
    lost past it), in two tests; else search_edge runs from guess, those tests not run again."""
    unit = kw.get("unit", UNIT_PCT)
    top = int(round(kw.get("limit", 300.0) / unit))
    seen = {}

    def once(pct):
        k = int(round(pct / unit))
        if k not in seen:
            seen[k] = bool(locked(k * unit))
        return seen[k]
    if edge is not None and math.isfinite(edge):
        k = int(round(edge / unit))
        if 1 <= k < top and once(k * unit) and not once((k + 1) * unit):
            return k * unit
    return search_edge(once, guess, **kw)


def edge_guesses(f, code, low, high):
    """First tests of the edge search from the rule's own tests at the target: the highest
    matching code locks there and the one above it does not, so the picked code is taken to lock
    down to f[code]/f[high + 1] of the target (CI run H: from 0.8 % past the edge to 12 % inside
    it); the lowest matching code locks, so up to f[code]/f[low] (run H: 10 % past to 16 %
    inside). A guess sets only where the search starts, never what it returns. Returns the
    guesses below and above, in %."""
    f = np.asarray(f, dtype=float)
    below = 100 * (1 - f[code] / f[min(high + 1, 15)])
    above = 100 * (f[code] / f[low] - 1)
    return below, above


def trim_figures(f):
    """Span f[15]/f[0] and the largest and least step between adjacent codes (%), of the
    free-running frequencies f of codes 0..15, which must rise from code to code."""
    f = np.asarray(f, dtype=float)
    if f.shape != (16,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BenchError("free-running frequencies: 16 positive numbers expected")
    steps = 100 * (f[1:] / f[:-1] - 1)
    if np.any(steps <= 0):
        raise BenchError("the free-running frequency does not rise from code to code")
    return float(f[15] / f[0]), float(steps.max()), float(steps.min())


def open_stage(sub):
    """The ilfd subcircuit as ilfd_open, stage I's input pair gated from two new ports xn, xp."""
    names = {n for n, *_ in input_pair(sub)}
    lines = []
    for line in sub.splitlines():
        f = line.split()
        if f and f[0] in names:
            f[2] = PAIR_GATES[f[2].lower()]
            line = " ".join(f)
        lines.append(line)
    return re.sub(r"^\.subckt ilfd ", ".subckt ilfd_open xn xp ", "\n".join(lines), count=1, flags=re.I | re.M)


def fit_stage(w, h):
    """Least-squares T(jw) = T0 (1 - jw/wz)/(1 + jw/wp) (Tedesco et al., section 2.1, eq. 1):
    h (1 + jw/wp) = T0 - jw T0/wz is linear in T0, T0/wz and 1/wp. Returns T0, wp, wz and the rms
    relative error of the fitted T against h."""
    A = np.column_stack([np.ones_like(w), -1j * w, -1j * w * h])
    x, *_ = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([h.real, h.imag]), rcond=None)
    t0, a1, b1 = x
    wp, wz = 1.0 / b1, t0 / a1
    model = t0 * (1 - 1j * w / wz) / (1 + 1j * w / wp)
    err = float(np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2)))
    return float(t0), float(wp), float(wz), err


def paper_m(v1, vs):
    """Section 2.2's injection strength on the opened stage: v1 the output phasor with the tails
    at their DC bias (V1), vs the phasors with the injection at equally spaced phases over one
    turn of 2f. The injection adds v2, which turns once as its phase turns once; m = |v2|/|V1|
    with |v2| the first harmonic of vs over the phase (either sense), and phi_max the largest
    phase the injection adds to V1, in degrees (Fig. 2: phi_max ~ m)."""
    vs = np.asarray(vs, dtype=complex)
    if vs.ndim != 1 or vs.size < 4 or not np.all(np.isfinite(vs)) or not np.isfinite(v1) or abs(v1) == 0:
        raise BenchError("opened stage: four or more finite phasors and a non-zero V1 expected")
    th = 2 * np.pi * np.arange(vs.size) / vs.size
    v2 = max(abs(np.mean(vs * np.exp(-1j * th))), abs(np.mean(vs * np.exp(1j * th))))
    phi = np.degrees(np.abs(np.angle(vs / v1)))
    return float(v2 / abs(v1)), float(phi.max())


def rise_time(t, v, high):
    """The median 10-90 % rise of a clock swinging 0..high: each 10 % rising crossing to the
    first 90 % rising crossing after it; nan with fewer than three such edges."""
    lo, hi = waves.crossings(t, v, 0.1 * high, True), waves.crossings(t, v, 0.9 * high, True)
    rise = [hi[hi > x][0] - x for x in lo if np.any(hi > x)]
    return float(np.median(rise)) if len(rise) >= 3 else float("nan")


def injection_ratio(t, i_tail, fin, cycles=10):
    """m = |i(2f)| / i(dc) of the input-pair tail over the last cycles of the injection, and the
    least tail current there (the tail never cut off)."""
    tu = np.linspace(t[-1] - cycles / fin, t[-1], 200 * cycles + 1)[:-1]
    iu = np.interp(tu, t, i_tail)
    dc = iu.mean()
    if not dc > 0:
        raise BenchError("no input-pair tail current")
    c = 2 * np.abs(np.mean(iu * np.exp(-2j * np.pi * fin * tu)))
    return float(c / dc), float(dc), float(iu.min())


def in_workers(fn, items, workers=None):
    """fn(w, item) for every item, worker w (0 .. workers - 1, default PARALLEL) taking a
    contiguous share of the items one after another (its own session); the results in the
    items' order."""
    items = list(items)
    n = max(1, min(workers or PARALLEL, len(items)))
    shares = [items[len(items) * w // n: len(items) * (w + 1) // n] for w in range(n)]
    with ThreadPoolExecutor(n) as ex:
        done = list(ex.map(lambda w: [fn(w, x) for x in shares[w]], range(n)))
    return [r for share in done for r in share]


def ring_point(sim, rate):
    """The band, vreg and 10-90 % edges of op and of p2 (the cut) of the ring at twice the
    target, on transistors (benches/measure.py)."""
    import measure
    band = measure.band_search(sim, rate)
    lk = measure.lock_vctrl(sim, band, rate)
    per = 1e6 / float(lk["f_mhz"])          # ring period, ps
    edges = []
    for key in ("edge_ps", "edge_cut_ps"):
        edge = float(lk[key]) % per         # measure.py may take the 90 % crossing of an earlier edge
        if not 0 < edge < per / 2:
            raise BenchError(f"ring {key} {lk[key]} ps is not a rising edge of a {per:.0f} ps cycle")
        edges.append(edge)
    out(f"ring_band = {band}")
    return band, float(lk["vreg"]), edges[0], edges[1]


ROW_LIMITS = ["signoff/foyl.limits.toml"]                  # the rows of the divider's figures:
ROW_LIMITS_DRAWN = ROW_LIMITS + ["signoff/foyl_ilfd.limits.toml"]   # and those of the drawn divider


def figures_of(text):
    """The 'name = number' figures that a run of this bench printed, by name (the last one of a
    name); a line of another form is not a figure."""
    got = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if m:
            got[m.group(1)] = m.group(2)
    return got


def judge_rows(figs, limits, corner, rate, bench="ilfd"):
    """The locked rows on this bench's figures, judged at one corner and rate as signoff judges
    them (min: at least, max: at most; a row's corners and its rates in `at`). Returns the report's
    lines and whether every row that applies was met. A row that applies but whose figure was not
    printed, or is not a number, is missed; a locked file that can't be read fails (BenchError)."""
    lines, ok, seen = [], True, 0
    for path in limits:
        try:
            with open(ROOT / path, "rb") as f:
                table = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise BenchError(f"the limits {path} can't be read ({e})")
        for row in table.get("spec", []):
            bench_of, _, name = str(row.get("figure", "")).partition(".")
            if bench_of != bench:
                continue
            seen += 1
            at = dict(row.get("at", {}))
            rates = at.pop("rate", None)
            rates = None if rates is None else [int(x) for x in (rates if isinstance(rates, list) else [rates])]
            where = []
            if "corners" in row and corner not in row["corners"]:
                where.append(f"corners {', '.join(row['corners'])}")
            if rates is not None and rate not in rates:
                where.append(f"rates {', '.join(str(x) for x in rates)}")
            if where:
                lines.append(f"row {row['name']}: not judged at {corner} {rate} (its points: {'; '.join(where)})")
                continue
            if at:
                lines.append(f"row {row['name']}: not judged here (it is held at {at}): missed")
                ok = False
                continue
            bars = [(f"at least {row['min']:g}", lambda v, b=row["min"]: v >= b)] if "min" in row else []
            bars += [(f"at most {row['max']:g}", lambda v, b=row["max"]: v <= b)] if "max" in row else []
            unit = f" {row['unit']}" if row.get("unit") else ""
            text = figs.get(name)
            try:
                value = float(text)
            except (TypeError, ValueError):
                value = float("nan")
            if not bars:
                lines.append(f"row {row['name']}: no min or max in {path}: missed")
                ok = False
            elif not math.isfinite(value):
                lines.append(f"row {row['name']}: {name} {'not printed' if text is None else repr(text)}"
                             f" ({'; '.join(b for b, _ in bars)}): missed")
                ok = False
            else:
                met = all(test(value) for _, test in bars)
                ok = ok and met
                lines.append(f"row {row['name']}: {text}{unit} ({'; '.join(b for b, _ in bars)}): "
                             f"{'met' if met else 'missed'}")
    if not seen:
        raise BenchError(f"no row on {bench}'s figures in {', '.join(limits)}")
    return lines, ok


CHECK_NAMES = {"drc": "DRC", "lvs": "LVS", "pex": "parasitics"}


def drawn_checks(text):
    """The drawn checks' verdicts in the output of `signoff run ... --only drc,lvs,pex`, one
    line: which passed and which did not (with signoff's words). Returns (line, all passed); a
    check that signoff did not report, or reported twice, is not passed."""
    said = {}
    for line in text.splitlines():
        m = re.match(r"^([A-Z/]+)\s+(drc|lvs|pex)\s+(.*?)\s*$", line)
        if m:
            said.setdefault(m.group(2), []).append((m.group(1), m.group(3)))
    parts, ok = [], True
    for key, label in CHECK_NAMES.items():
        got = said.get(key, [])
        if len(got) == 1 and got[0][0] == "PASS":
            parts.append(f"{label} passed")
        else:
            ok = False
            if not got:
                parts.append(f"{label} not reported")
            elif len(got) > 1:
                parts.append(f"{label} reported {len(got)} times")
            else:
                parts.append(f"{label} {got[0][0]} ({got[0][1]})")
    return "drawn checks: " + ", ".join(parts), ok


def report(args):
    """--rows-of and --checks-of: the make targets' last lines, from a finished run's output."""
    if args.checks_of:
        line, ok = drawn_checks(Path(args.checks_of).read_text())
        print(f"make layout: {line}")
        return 0 if ok else 1
    figs = figures_of(Path(args.rows_of).read_text())
    lines, ok = judge_rows(figs, ROW_LIMITS_DRAWN if args.extracted else ROW_LIMITS, args.corner, args.rate)
    view = "the drawn divider (extracted)" if args.extracted else \
        "the schematic (the rows are signed off on the drawn divider: make ilfd LAYOUT=1)"
    print(f"== ilfd at {args.corner} {args.rate}, {view}: the locked rows")
    for line in lines:
        print(line)
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description="ilfd bench")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--vreg", type=float, default=None, help="skip the ring: this vreg and --band, 370 ps edges at the cut")
    ap.add_argument("--band", type=int, default=4, help="with --vreg: the ring's band")
    ap.add_argument("--no-fit", action="store_true")
    ap.add_argument("--extracted", action="store_true", help="the drawn divider (build/extracted/ilfd_merged.spice)")
    ap.add_argument("--work", default=None, help="work folder (default build/work/ilfd/CORNER_RATE)")
    ap.add_argument("--rows-of", default=None, help="judge the locked rows on a finished run's output, run nothing")
    ap.add_argument("--checks-of", default=None, help="the drawn checks' line from signoff's output, run nothing")
    ap.add_argument("--ring-drive", nargs=2, metavar=("RING", "OUT"), default=None,
                    help="write ring_open less its second stage (ring_drive) from the ring's netlist, run nothing")
    args = ap.parse_args()
    if args.ring_drive:
        src, dst = args.ring_drive
        Path(dst).write_text("* The ring's last stage and its load (benches/ilfd.py --ring-drive)\n"
                             + drive_ring(open_ring(ring_subckt(Path(src).read_text()))) + "\n")
        return 0
    if args.rows_of or args.checks_of:
        return report(args)
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = Path(args.work).resolve() if args.work else ROOT / "build/work/ilfd" / f"{args.corner}_{args.rate}"
    sim = Sim(work, corner=args.corner, rate=args.rate,
              cells=[c for c in RING_LEAVES if (ROOT / "build/netlist" / f"{c}.spice").exists()],
              extracted=("ilfd",) if args.extracted else ())
    complete_netlist(sim, RING_LEAVES)
    rate = sim.cond["rate"]
    if args.vreg is not None:
        band, vreg, edge, edge_cut = args.band, args.vreg, float("nan"), 370.0
    else:
        band, vreg, edge, edge_cut = ring_point(sim, rate)
    out(f"vreg_v = {vreg:.4f}")
    if args.vreg is None:
        out(f"edge_ps = {edge:.1f}")
    out(f"edge_cut_ps = {edge_cut:.1f}")
    b = Bench(sim, rate, vreg, edge_cut, band)
    try:
        return figures(args, b)
    finally:
        b.close()


def figures(args, b):
    """Every figure of the bench after the ring's point, in the order printed."""
    ft = 2 * b.ftarget

    # free-running frequency and swing of every code (tails at their DC bias)
    free = in_workers(lambda w, c: b.free_running(c, b.session(f"free{w}", None)), range(16))
    ff = [f for f, _ in free]
    for c in range(16):
        out(f"f_free_{c}_mhz = {ff[c] / 1e6:.1f}")
    for c in range(16):
        out(f"swing_free_{c}_mv = {free[c][1]:.1f}")
    span, step_max, step_min = trim_figures(ff)
    out(f"trim_span = {span:.3f}")
    out(f"trim_step_max_pct = {step_max:.2f}")
    out(f"trim_step_min_pct = {step_min:.2f}")

    # the sequencer's rule at exactly the target (model/trim.py)
    tests = {}

    def matches(c):
        tests[c] = b.lock_run(f"code{c}", c, ft, session=b.session("rule", ft))
        return tests[c][0]
    code, tested = trim_pick(Guessed(matches, RULE_GUESS.get((b.sim.cond["corner"], b.rate), (None, None))))
    out(f"codes_tested = {len(tested)}")
    if code is None:
        raise BenchError("calibration failed: no trim code locks at the target")
    out(f"picked_code = {code}")
    matching = sorted(c for c in tests if tests[c][0])
    run = range(min(matching), max(matching) + 1)
    out(f"codes_matching_low = {min(matching)}")
    out(f"codes_matching_high = {max(matching)}")
    out(f"swing_min_mv = {min(free[c][1] for c in run):.1f}")
    ok, info = b.lock_run(f"picked{code}", code, ft, full=True, session=b.session("rule", ft))
    if not ok:
        raise BenchError(f"the picked code {code} does not lock at the target")
    t, v, cur = info["t"], info["v"], info["cur"]
    out(f"swing_picked_mv = {info['swing_mv']:.1f}")
    out(f"drift_picked_turns = {info['drift_turns']:.4f}")
    m_tail, idc, imin = injection_ratio(t, sum(k * v[p] for p, k in b.tail), ft)
    out(f"m_tail = {m_tail:.3f}")
    out(f"itail_dc_ua = {1e6 * idc:.1f}")
    out(f"itail_min_ua = {1e6 * imin:.1f}")
    out(f"itail_min_pct = {100 * imin / idc:.1f}")
    out(f"ilfd_power_mw = {1e3 * (cur['ivreg'] + 10e-6) * b.vdd:.3f}")
    out(f"conv_power_mw = {1e3 * (cur['ivdd'] + 10e-6) * b.vdd / 2:.3f}")
    sel = t >= SETTLE
    ei = waves.crossings(t[sel], (v["v(ip)"] - v["v(in)"])[sel], 0.0, True)
    eq = waves.crossings(t[sel], (v["v(qp)"] - v["v(qn)"])[sel], 0.0, True)
    tout = 1.0 / b.ftarget
    lag = np.array([((eq[eq > x][0] - x) / tout) % 1.0 for x in ei[:-1] if np.any(eq > x)])
    if lag.size < 3:
        raise BenchError("too few Q edges after I edges for the quadrature")
    out(f"quad_deg = {360 * float(np.median(lag)):.2f}")
    for tag, node in (("i", "v(iclk)"), ("q", "v(qclk)")):
        d = waves.duty(t, v[node], b.vdd / 2, SETTLE, t[-1])
        if not math.isfinite(d):
            raise BenchError(f"no duty on {node}")
        out(f"duty_{tag}_pct = {d:.2f}")
    # the drive as the divider gets it: op's 10-90 % rise and its duty at vreg / 2 (the driver's)
    out(f"edge_op_ps = {1e12 * rise_time(t[sel], v['v(injp)'][sel], b.vreg):.1f}")
    out(f"duty_op_pct = {waves.duty(t, v['v(injp)'], b.vreg / 2, SETTLE, t[-1]):.2f}")

    # Tedesco et al., section 2.2: m = v2/V1 on stage I opened at the locked amplitude (stage Q's
    # swing in the locked run at the target), driven at the target, the injection stepped round
    vq = (v["v(qp)"] - v["v(qn)"])[sel]
    amp = (vq.max() - vq.min()) / 2
    cm = float(np.mean(0.5 * (v["v(qp)"] + v["v(qn)"])[sel]))
    thetas = [2 * math.pi * k / PHASES for k in range(PHASES)]
    def phase(w, a):
        s = b.stage_session(f"stage_{'held' if a[1] is None else 'inj'}{w}", code, amp, cm, b.ftarget, a[1])
        return b.stage_large(code, amp, cm, b.ftarget, f"stage_inj{a[0]}", a[1], s)
    hs = in_workers(phase, list(enumerate([None] + thetas)))
    m, phi_max = paper_m(hs[0], hs[1:])
    out(f"m_paper = {m:.3f}")
    out(f"phi_max_deg = {phi_max:.1f}")
    out(f"quad_gain = {(1 + m) / m:.2f}")

    guess = dict(zip((-1, 1), edge_guesses(ff, code, min(matching), max(matching))))
    at = EDGE_AT.get((b.sim.cond["corner"], b.rate))
    edge = dict(zip((-1, 1), at[1:] if at and at[0] == code else (None, None)))
    below, above = in_workers(lambda w, s: b.edge_search(code, s, guess[s], edge[s]), (-1, 1))
    out(f"lock_below_pct = {below:.2f}")
    out(f"lock_above_pct = {above:.2f}")
    lock_total = below + above
    if not lock_total > 0:
        raise BenchError("no lock range at the picked code")
    out(f"trim_step_over_lock = {step_max / lock_total:.3f}")

    if args.no_fit:
        return 0
    # Tedesco et al., sections 2.1-2.2: T(jw) = T0 (1 - jw/wz)/(1 + jw/wp), w0 = sqrt(wp wz),
    # lock range dw = m/SL, SL = 2/(wp + wz)
    t0s, wps, wzs, errs = b.stage_ac(code)
    out(f"ac_t0 = {t0s:.3f}")
    out(f"ac_fp_mhz = {wps / 2 / math.pi / 1e6:.1f}")
    out(f"ac_fz_mhz = {wzs / 2 / math.pi / 1e6:.1f}")
    out(f"ac_fit_err = {errs:.3f}")
    # at the ring's own amplitude (amp, cm above)
    f0 = ff[code]
    fs = [f0 * k for k in (0.7, 0.85, 1.0, 1.2, 1.4)]    # about w0, where SL is taken
    def large(w, a):
        s = b.stage_session(f"stage_held{w}", code, amp, cm, a[1], None)
        return b.stage_large(code, amp, cm, a[1], f"stage_ls{a[0]}", None, s)
    hs = in_workers(large, list(enumerate(fs)))
    t0, wp, wz, err = fit_stage(2 * np.pi * np.array(fs), np.array(hs))
    out(f"ls_amp_mv = {1e3 * amp:.1f}")
    out(f"ls_t0 = {t0:.3f}")
    out(f"ls_fp_mhz = {wp / 2 / math.pi / 1e6:.1f}")
    out(f"ls_fz_mhz = {wz / 2 / math.pi / 1e6:.1f}")
    out(f"ls_fit_err = {err:.3f}")
    if not (wp > 0 and wz > 0):
        raise BenchError("the large-signal fit gives a pole or zero that is not positive")
    w0 = math.sqrt(wp * wz)
    sl = 2.0 / (wp + wz)
    # the stage's own phase slope about f0 at the ring's amplitude, against the fit's SL
    ph = np.unwrap(np.angle(np.array(hs)))
    sl_meas = -(ph[3] - ph[1]) / (2 * math.pi * (fs[3] - fs[1]))
    wt = 2 * math.pi * b.ftarget
    out(f"ls_f0_mhz = {w0 / 2 / math.pi / 1e6:.1f}")
    out(f"f_free_picked_mhz = {f0 / 1e6:.1f}")
    out(f"sl_fit_ns = {1e9 * sl:.4f}")
    out(f"sl_meas_ns = {1e9 * sl_meas:.4f}")
    out(f"lock_pred_pct = {100 * m / sl / wt:.1f}")
    out(f"lock_pred_meas_pct = {100 * m / sl_meas / wt:.1f}")
    out(f"lock_pred_phi_pct = {100 * math.radians(phi_max) / sl_meas / wt:.1f}")
    out(f"lock_sim_pct = {lock_total / 2:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, BenchError, ValueError, OSError) as e:
        print(f"ilfd bench failed: {e}", file=sys.stderr)
        sys.exit(2)
