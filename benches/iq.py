#!/usr/bin/env python3
"""iq bench: quadrature and duty of the I and Q clocks at the far ends of the strobe routes."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import foyl  # noqa: E402  divider_locked (the trim test), swallow
import ilfd  # noqa: E402  lean_ring, the divider bench's drive
import measure  # noqa: E402  circuit, band_search, lock_vctrl
import ngsession  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402  the sequencer's trim rule
import waves  # noqa: E402

FREF = 40e6
STEP = 20e-12          # 50 steps a ring cycle at 1 GHz, as the ring and trim runs use
# The divider-alone trim test's drive is an ideal pair at exactly twice the target, so its step is
# the kit notes' 50 steps of that cycle (25 ps at 400 MHz): the ilfd bench's lock tests' step.
ALONE_STEPS = 50


def alone_step(rate):
    """The divider-alone trim test's largest step (s) at rate (MHz): ALONE_STEPS a drive cycle."""
    return 1.0 / (2 * rate * 1e6) / ALONE_STEPS


# The ring starts from its .ic kick and the regulator settles within ~20 ns (benches/measure.py);
# the slowest node after that is the tap's AC-coupled input (7 x 7 um MIM into a W 0.35 L 70
# xhigh_po feedback resistor, tau ~40 ns); psdiv is released once iclk runs. After 120 ns the
# worst-cycle error wanders by about +-0.04 deg up to 250 ns; starting the tap's input settled
# did not settle the error sooner (docs/design/iq.md, Cost).
T_RST = 30e-9          # psdiv held in reset while the ring and divider start (as the loop does)
T_SETTLE = 120e-9
# One reference period holds the whole repeating pattern of the bench: psdiv's divide by 8 + S
# and the 40 MHz reference into the obufs both repeat every 25 ns, so each I cycle's place in
# that pattern is seen once; more cycles would repeat the same edges (no noise in the run).
T_WIN = 1.0 / FREF
# One start of the tap a seed (R28, R31): the tap samples I and Q differentially, so its start
# moves neither the divider's load nor its kickback; the start is set by .ic on its divide-by-two
# state node, and a run that did not keep it is refused (start_kept).
TAP_START = 0          # the state node low
TAP_STATE = "xtap.t"
# The tap's clock comes from the ring's op through a MIM onto a self-biased inverter (xi). Left
# at its operating point with op held low by the ring's kick, xi sits at the inverter's trip and
# the tap's clock starts at mid-supply: the state toggled at 0.06 ns and the tap then missed the
# ring's first three edges (seed 2, tt 400; docs/failures.md). xi starts where the coupling holds
# it once settled, the trip less half the ring's swing, so the tap's clock is low at the start
# and rises with the ring's first edge; the trip is taken as 0.48 vdd (0.87 V at tt, read from
# v(xi) - v(op) averaged over the locked ring) and the swing as vreg, within 0.15 V of both.
TAP_INPUT = "xtap.xi"
TAP_TRIP = 0.48
# Each converter's duty loop averages its output and that output's complement on two RC nodes
# (va, vab; 130 ns). The 0.1 V kick on I below holds the I converter's output at a rail in the
# operating point, so left there va and vab start at opposite rails and the loop slews for
# longer than the settling time: seed 2 at tt 400 read 37.5 % of duty on I against 49.4 % on Q
# (docs/failures.md). Both averages start where a 50 % output holds them, the slicer's
# mid-rail (0.85 V at 1.8 V, docs/design/cml2cmos.md), equal, so the loop starts balanced and
# corrects its offset from there: in a 350 ns run of that seed the duty held 49.4-49.6 % from
# 60 ns on.
CONV_AVG = ("xci.va", "xci.vab", "xcq.va", "xcq.vab")
CONV_MID = 0.85 / 1.8
# A guess of the lowest and highest codes that lock (the drawn divider's at tt 400: codes 4-12 on
# 23 of the 30 seeds of CI run J, 4-13 on 6, 4-11 on 1; the schematic's guess, 2-8, cost those
# seeds 10 runs for the rule's 7 tests, and 4-12 takes 5); it orders a seed's trim runs
# (TrimTests) and decides no answer: a wrong guess costs runs, never a code
# (tests/test_iq_measure.py).
EDGE_GUESS = (4, 12)


class MeasureError(RuntimeError):
    """A figure that cannot be computed from the waveforms: the run fails, it never prints nan."""


class StartLost(MeasureError):
    """A run whose tap did not keep the start it was given (start_kept): refused."""


def log(msg):
    print(f"[iq] {msg}", file=sys.stderr if spice.under_signoff() else sys.stdout, flush=True)


# ---- measurements on edge times and waveforms -------------------------------------------------

def quad_errors(i_edges, q_edges):
    """Q - I - 90 deg at each whole I cycle: the one Q edge inside it, over that cycle.

    Rising edges give the rising-edge quadrature; falling edges of both clocks, the falling-edge
    quadrature (DDR uses both edges, R30)."""
    i_edges, q_edges = np.asarray(i_edges, float), np.asarray(q_edges, float)
    if len(i_edges) < 2:
        raise MeasureError(f"{len(i_edges)} I edges: no whole I cycle to measure")
    err = []
    for a, b in zip(i_edges[:-1], i_edges[1:]):
        q = q_edges[(q_edges > a) & (q_edges <= b)]
        if len(q) != 1:
            raise MeasureError(f"{len(q)} Q edges in the I cycle at {a * 1e9:.3f} ns (one expected)")
        err.append((q[0] - a) / (b - a) * 360.0 - 90.0)
    return np.array(err)


def quad_err_deg(i_edges, q_edges):
    """Worst |Q - I - 90 deg| over the whole I cycles given."""
    return float(np.max(np.abs(quad_errors(i_edges, q_edges))))


def duty_pct(t, v, level, t_from, t_to):
    """Duty in % over whole periods (benches/waves.py's duty), raising where it cannot be read."""
    d = waves.duty(t, v, level, t_from, t_to)
    if not math.isfinite(d):
        raise MeasureError("duty: the clock has no two whole periods with one fall in each")
    return d


def ring_cycles_per_i(i_edges, ring_edges):
    """Ring rising edges inside each I cycle: 2 in every cycle when the divider is locked."""
    i_edges, ring_edges = np.asarray(i_edges), np.asarray(ring_edges)
    return np.array([np.count_nonzero((ring_edges > a) & (ring_edges <= b))
                     for a, b in zip(i_edges[:-1], i_edges[1:])])


def tap_phase_turns(i_edges, tap_edges):
    """Mean place of the tap's rising edges in the I cycle, in turns (0..1)."""
    i_edges, tap_edges = np.asarray(i_edges), np.asarray(tap_edges)
    ph = []
    for e in tap_edges:
        k = np.searchsorted(i_edges, e) - 1
        if 0 <= k < len(i_edges) - 1:
            ph.append((e - i_edges[k]) / (i_edges[k + 1] - i_edges[k]))
    if not ph:
        raise MeasureError("no tap edge inside a whole I cycle")
    z = np.mean(np.exp(2j * np.pi * np.array(ph)))        # circular mean
    return float(np.angle(z) / (2 * np.pi) % 1.0)


def start_kept(t, state, tap, ring, start, vdd, t_to):
    """Whether the tap kept the start it was given, up to t_to.

    The start is the level of the tap's divide-by-two state node at t = 0 (start x vdd). It is
    kept when that node begins there and the tap then divides the ring by two with no edge lost
    or added: its first rising edge within the ring's first two rising edges, and two ring
    rising edges in every tap cycle after it, so that its state in the window is the start
    carried through by counting. Returns (kept, why not)."""
    t = np.asarray(t, float)
    if abs(state[0] - start * vdd) > vdd / 4:
        return False, (f"its state node began at {state[0]:.3f} V, not at "
                       f"{start * vdd:.3f} V")
    m = t <= t_to
    ring, tap, t = np.asarray(ring)[m], np.asarray(tap)[m], t[m]
    r = waves.crossings(t, ring, 0.5 * (np.max(ring) + np.min(ring)))
    e = waves.crossings(t, tap, vdd / 2)
    if len(e) < 2 or len(r) < 4:
        return False, f"{len(e)} tap and {len(r)} ring rising edges up to {t_to * 1e9:.1f} ns"
    first = int(np.count_nonzero(r < e[0]))
    if first > 2:
        return False, f"its first rising edge came after {first} ring rising edges"
    n = ring_cycles_per_i(e, r)
    if np.any(n != 2):
        k = int(np.argmax(n != 2))
        return False, f"{n[k]} ring rising edges in its cycle at {e[k] * 1e9:.2f} ns (two expected)"
    return True, ""


def judge(w, vdd, rate, t_from, t_to):
    """Figures of one run from its waveforms at the far ends of the routes."""
    t, half = w["time"], vdd / 2
    m = (t >= t_from) & (t <= t_to)
    ri = waves.crossings(t[m], w["clk_i"][m], half)
    rq = waves.crossings(t[m], w["clk_q"][m], half)
    fi = waves.crossings(t[m], w["clk_i"][m], half, False)
    fq = waves.crossings(t[m], w["clk_q"][m], half, False)
    mid = 0.5 * (np.max(w["op"][m]) + np.min(w["op"][m]))
    ring = waves.crossings(t[m], w["op"][m], mid)
    n = ring_cycles_per_i(ri, ring)
    if len(n) < 2 or np.any(n != 2):
        raise MeasureError(f"the divider is not locked to the ring in the window "
                           f"(ring edges per I cycle: {n.tolist()})")
    f_i = 1e-6 / waves.mean_period(ri)
    if not abs(f_i / rate - 1) < 0.005:        # lock_vctrl holds the ring within 0.2 %
        raise MeasureError(f"I runs at {f_i:.2f} MHz, not at {rate} MHz: the ring is off its point")
    di = duty_pct(t, w["clk_i"], half, t_from, t_to)
    dq = duty_pct(t, w["clk_q"], half, t_from, t_to)
    tap = waves.crossings(t[m], w["tap_o"][m], half)
    err = quad_errors(ri, rq)
    fall = quad_errors(fi, fq)
    return {"quad_err_deg": float(np.max(np.abs(err))), "quad_mean_deg": float(np.mean(err)),
            "quad_fall_err_deg": float(np.max(np.abs(fall))),
            "quad_fall_mean_deg": float(np.mean(fall)),
            "duty_i_pct": di, "duty_q_pct": dq,
            "duty_min_pct": min(di, dq), "duty_max_pct": max(di, dq),
            "tap_phase": tap_phase_turns(ri, tap), "f_i_mhz": f_i}


# ---- mismatch on one block at a time (the split, R26) -----------------------------------------
# The kit draws each device's mismatch when the netlist is expanded, device by device in netlist
# order, as mismatch_factor x MC_MM_SWITCH x AGAUSS(0, 1, 1) x its sigma. The split gives every
# leaf a mismatch_factor parameter on its .subckt line and sets it on each instance: 1 on the
# blocks under test, 0 on the rest. The draws still happen, in the same order, so the blocks under
# test keep the seed's draws of the whole run and the rest are nominal (draws_check shows it on
# every split run). A kit device instanced at the top (the pump's bias load) is wrapped in a
# one-device subcircuit for its parameter. The strobe routes are ideal R and C: they draw nothing.

GROUPS = {
    "divider": ("xilfd",),
    "converters": ("xci", "xcq"),
    "buffers": ("xoi", "xoq", "xri", "xrq"),               # buffers and routes
    "rest": ("xbias", "xdcp", "xreg", "xring", "xtap", "xps",    # ring, reg, tap, psdiv, bias
             "xdrg"),           # the regulator's input in the divider-alone trim test
}
# The budget's sigma of the quadrature error by contributor (architecture, Budgets): divider pairs
# 0.5 and tails 0.3 deg, converters 0.35 between I and Q, buffers and routes 0.3, ring injection 0.2.
BUDGET_DEG = {"divider": math.hypot(0.5, 0.3), "converters": 0.35, "buffers": 0.3, "rest": 0.2}
KIT = "sky130_fd_pr__"
WRAP_NODE = "xw"       # the kit device's name inside its wrapper


def group_of(instance):
    """The contributor a top-level instance belongs to; SimError for one the split does not know."""
    for g, names in GROUPS.items():
        if instance.lower() in names:
            return g
    raise spice.SimError(f"split: instance {instance} belongs to no contributor ({', '.join(GROUPS)})")


def split_body(body, group, leaves):
    """A deck body with each top-level instance's mismatch on (its contributor is group) or off
    (group None: every block nominal, with the draws still taken). leaves: the subcircuits that
    carry the parameter (with_factor); an instance of any other (the routes) draws nothing."""
    out, wraps = [], []
    for line in body.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "xX":
            out.append(line)
            continue
        f = 1 if group_of(tok[0]) == group else 0
        model = next((k for k, x in enumerate(tok) if x.lower().startswith(KIT)), None)
        if model is None:
            sub = [x for x in tok if "=" not in x][-1].lower()
            out.append(f"{line} mismatch_factor={f}" if sub in leaves else line)
            continue
        ports = [f"p{k}" for k in range(1, model)]
        sub = f"mmw_{tok[0].lower()}"
        wraps += [f".subckt {sub} {' '.join(ports)} mismatch_factor=1",
                  f"{WRAP_NODE.upper()} {' '.join(ports)} {' '.join(tok[model:])}", ".ends"]
        out.append(f"{' '.join(tok[:model])} {sub} mismatch_factor={f}")
    return "\n".join(wraps + out)


def with_factor(netlist):
    """Leaf cells with a mismatch_factor parameter (default 1) on each .subckt statement; returns
    the text and the names of those subcircuits."""
    lines, names = netlist.splitlines(), set()
    for j, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            names.add(line.split()[1].lower())
            k = j
            while k + 1 < len(lines) and lines[k + 1].startswith("+"):
                k += 1
            lines[k] += " mismatch_factor=1"
    return "\n".join(lines) + "\n", names


def device_names(listing):
    """Names of the expanded devices in an ngspice 'listing e' text that the kit's models may
    draw for: MOSFETs, resistors and capacitors inside subcircuits."""
    names = []
    for line in listing.splitlines():
        m = re.match(r"^\s*\d+\s*:\s*([mrc]\.\S+)", line, re.I)
        if m:
            names.append(m.group(1).lower())
    return names


PARAM = {"m": "delvto", "r": "r", "c": "c"}


def normal_name(name):
    """A device's name with the split's wrapper level taken out."""
    return name.replace(f".{WRAP_NODE}.", ".")


def compare_draws(full, split, nominal, group):
    """The split's known answer: every device of the contributor under test carries the value of
    the whole mismatch run, every other device the nominal value. Each argument maps device names
    (normal_name) to their drawn parameter. Returns (devices under test, devices nominal);
    raises MeasureError on any device that differs, a missing one, or a contributor the seed's
    mismatch does not reach."""
    if not (set(full) == set(split) == set(nominal)) or not full:
        raise MeasureError("draws check: the three decks do not hold the same devices")
    on = set(GROUPS.get(group, ()))          # "none": every block nominal, the draws still taken
    tested = [n for n in full if n.split(".")[1] in on]
    bad = [n for n in full if not math.isclose(split[n], (full if n in tested else nominal)[n],
                                                rel_tol=1e-9, abs_tol=1e-18)]
    if bad:
        raise MeasureError(f"draws check: {len(bad)} devices not as the split asks, first "
                           f"{bad[0]} ({split[bad[0]]:.6g}; full {full[bad[0]]:.6g}, nominal "
                           f"{nominal[bad[0]]:.6g})")
    if tested and not any(full[n] != nominal[n] for n in tested):
        raise MeasureError(f"draws check: the seed's mismatch reaches no device of {group}")
    return len(tested), len(full) - len(tested)


def deck_params(sim, tag, deck, cells, levels=("benches/strobe_route.spice",)):
    """Every device's drawn parameter (delvto, r, c) in a deck as ngspice expands it: one run
    lists the expanded devices' names, a second prints each one's parameter. Keys: normal_name."""
    lst = sim.dir / f"{tag}.lst"
    sim.run(f"{tag}_names", deck + f"\n.control\nlisting e > {lst}\necho done = 1\nquit\n.endc\n",
            levels=levels, netlist=cells, raw=True)
    names = device_names(lst.read_text(errors="replace"))
    prints = "\n".join(f"print @{n}[{PARAM[n[0]]}]" for n in names)
    sim.run(tag, deck + f"\n.control\n{prints}\necho done = 1\nquit\n.endc\n",
            levels=levels, netlist=cells, raw=True)
    got = dict(re.findall(r"^@(\S+)\[\w+\]\s*=\s*(\S+)", (sim.dir / f"{tag}.log").read_text(),
                          re.M))
    if not names or len(got) != len(names):
        raise MeasureError(f"draws check: {len(got)} of {len(names)} parameters printed ({tag})")
    return {normal_name(n): float(v) for n, v in got.items()}


def draws_check(sim, rate, group):
    """The split's known answer on this seed's whole iq deck (compare_draws): the deck as the
    whole mismatch run has it (the cells as exported), with the split's parameters, and nominal."""
    body = in_draw_order("\n".join(circuit(sim, 0, 1.0, 8, rate)))
    full = deck_params(sim, "draws_full", body, sim.plain_netlist)
    split = deck_params(sim, "draws_split", split_body(body, group, sim.leaves), sim.netlist)
    nominal = deck_params(sim, "draws_nominal", split_body(body, None, sim.leaves), sim.netlist)
    n_on, n_off = compare_draws(full, split, nominal, group)
    log(f"draws check: {n_on} devices of {group} as in the whole mismatch run, {n_off} nominal")
    return n_on, n_off


# ---- the draw order, and the trim test on the divider alone (R31, R36) -----------------------
# Every deck of a seed lists its blocks in one order, the divider and its loads before the
# regulator and the ring, so that the divider-alone trim test, which holds the same first blocks
# and drops reg and ring, draws the same mismatch for bias, divider, converters and tap as the
# seed's ring and iq runs (alone_check shows it). Reordering the instance lines of a deck changes
# nothing but the draws.
ORDER = ("xbias", "xdcp", "xilfd", "xci", "xcq", "xtap", "xreg", "xring", "xps", "xoi", "xoq",
         "xri", "xrq", "xdrg")
ALONE = ORDER[:6]       # the blocks the divider-alone test keeps, with the seed's draws


def in_draw_order(body):
    """The deck body with its top-level instance lines in ORDER, each other line in its place;
    SimError for an instance ORDER does not name."""
    lines = body.splitlines()
    slots = [k for k, l in enumerate(lines) if l[:1] in "xX"]
    names = [lines[k].split()[0].lower() for k in slots]
    unknown = [n for n in names if n not in ORDER]
    if unknown:
        raise spice.SimError(f"draw order: instance {unknown[0]} has no place in ORDER")
    ordered = sorted((lines[k] for k in slots), key=lambda l: ORDER.index(l.split()[0].lower()))
    for k, l in zip(slots, ordered):
        lines[k] = l
    return "\n".join(lines)


def ring_lean_file(sim, band):
    """The ring cut to op's and on's load (benches/ilfd.py's ring_lean: its last stage with its
    band fingers merged by state, the next stage and couplers, the gates after them, the dummy),
    from this run's netlist, written once a band into the run folder; the split's netlist carries
    its mismatch_factor on the ring's .subckt line, and so on ring_lean's."""
    path = Path(sim.dir) / f"ring_lean_b{band}.spice"
    if not path.exists():
        text = Path(sim.netlist).read_text()
        lean = ilfd.lean_ring(ilfd.open_ring(ilfd.ring_subckt(text)), band)
        tmp = path.with_name(f"{path.name}.{threading.get_ident()}")    # threads share the folder
        tmp.write_text(f"* The ring cut to op's and on's load at band {band} (benches/iq.py from "
                       f"benches/ilfd.py's lean_ring)\n{lean}\n")
        os.replace(tmp, path)
    return path


def alone_circuit(sim, lk, code, rate):
    """The divider at this code with both converters and the tap, on the bias as in the whole
    circuit (benches/measure.py's circuit), op and on driven as the divider bench drives them
    (benches/ilfd.py): the ring's last stage at the ring's band on vreg, cut to the nodes' load
    (ring_lean_file), its inputs p2 / n2 from an ideal complementary pair at exactly twice the
    target with the ring's swing (vreg) and, as their ramp, p2's 10-90 % edge on the ring bench
    (edge_cut_ps, at most 0.45 of the ring's period); op and on keep their route and the tap, vreg a
    source at the ring's point. The regulator's bias input keeps its load, a diode after the
    blocks that keep the seed's draws; the ring's stage is drawn after them (ORDER's xring).

    The converters' duty-loop averages (va, vab) start at the slicer's mid-rail, as in the iq
    run (CONV_AVG) and as the settled loop holds them when the sequencer trims. Left to the
    operating point, each sits on a 0.34 MOhm xhigh_po resistor into a MIM, a node that only that
    resistor's body expression ties down at DC: on seed 28 at code 11 (tt 400, the drawn divider)
    dynamic gmin stepping ended with xcq.va at 6.8e14 V and qclk at -0.88 V, and the transient
    stopped at 6 fs on xcq.ne (docs/failures.md)."""
    per = 1.0 / (2e6 * rate)
    vr, e = lk["vreg"], min(lk["edge_cut_ps"] * 1e-12, 0.45 * per)
    drop = ("xreg", "xring", "vsr", "vctl", "rpre", "cw_vctl")
    lines = [l for l in measure.circuit(sim, lk["band"], 1.0, True, code)
             if l.split()[0].lower() not in drop]
    lines += [f".include {ring_lean_file(sim, lk['band'])}",
              f"Vreg vreg 0 {vr:.5f}",
              # p2 falls as op rises, a stage's delay later; the lock test reads op's own edges
              f"Vdp dp 0 pulse({vr:.5f} 0 0 {e:.4g} {e:.4g} {per / 2 - e:.4g} {per:.6g})",
              f"Vdn dn 0 pulse(0 {vr:.5f} 0 {e:.4g} {e:.4g} {per / 2 - e:.4g} {per:.6g})",
              "Xring dp dn vreg b0 b1 b2 op on vss ring_lean",
              "XDrg ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 L=1 W=2",
              "Ikick ip in pulse(0 100u 0.5n 0.1n 0.1n 0.5n 1)",
              # the converters' duty-loop averages start as the iq run starts them (CONV_AVG)
              ".ic " + " ".join(f"v({n})={CONV_MID * sim.cond['vdd']:.4f}" for n in CONV_AVG)]
    return lines


# A code that fails the lock test on a part of its window fails it on the whole: the test's drift
# is the span of I's phase against the drive over the I edges in the window, and the edges of a
# part are some of the whole's. So the run looks at I's phase at a few times in the window and
# stops once it has drifted too far; the bench then reads the lock test on the part it ran
# (failed_early) and decides only a failure there, never a lock. What the run looks at is the
# continuous phase of I + jQ (cph) against the target's, which rides on the lock test's drift
# by the orbit's ripple within a cycle (a few hundredths of a turn): it stops at twice the
# test's limit, so the edges have drifted past the limit wherever it stops. A run that stops
# where the lock test has not failed is made again whole.
T_LOOKS = (120e-9, 130e-9, 145e-9, 165e-9, 200e-9)   # three I edges by 120 ns at 200 MHz
DRIFT_STOP = 2 * trim.DRIFT_MAX               # turns of I + jQ against the target


def failed_early(out, inj, t_from):
    """The lock test on the part of the window a run stopped in: (True, info) where it has
    failed on its drift, which the whole window can only make larger; (False, info) where the
    part decides nothing (the drift under the limit, or under three I edges in it)."""
    inj = np.asarray(inj, float)
    if len(inj) < 2 or inj[-1] <= t_from:
        return False, {}
    try:
        ok, info = trim.lock_test(out, inj, t_from, inj[-1])
    except ValueError as e:
        if "too few to judge" in str(e):
            return False, {}
        raise
    return info["drift_turns"] >= trim.DRIFT_MAX, info


def alone_control(rate, t_stop, looks=T_LOOKS, stop=DRIFT_STOP, t_from=None):
    """The trim test's .control lines up to its run: stopped at each look, and left stopped
    where the phase of I + jQ has drifted by stop turns against the target (either sense of
    turning) since t_from."""
    t_from = foyl.T_TRIM_SET if t_from is None else t_from
    w = 2 * math.pi * rate * 1e6
    rest = [f"{t:.4g}" for t in looks[1:]] + [f"{2 * t_stop:.4g}"]   # the last runs to the end
    return [
        "let going = 1",
        f"stop when time gt {looks[0]:.4g}",
        "run",
        f"foreach tk {' '.join(rest)}",
        "  if going",
        "    let ph = cph(v(ip) - v(in) + j(v(qp) - v(qn)))",
        f"    let bp = ph - {w:.9g} * time",
        f"    let bm = ph + {w:.9g} * time",
        f"    meas tran bpx max bp from={t_from:.4g}",
        f"    meas tran bpn min bp from={t_from:.4g}",
        f"    meas tran bmx max bm from={t_from:.4g}",
        f"    meas tran bmn min bm from={t_from:.4g}",
        "    let drift = bpx - bpn",
        "    if bmx - bmn lt drift",
        "      let drift = bmx - bmn",
        "    end",
        f"    if drift gt {stop * 2 * math.pi:.6g}",
        "      let going = 0",
        "    else",
        "      delete all",
        "      stop when time gt $tk",
        "      resume",
        "    end",
        "  end",
        "end",
    ]


def trim_deck(lines, step=STEP):
    """A trim test's circuit: lines, with the run's options, transient and saved nodes."""
    return lines + [".options method=trap",
                    f".tran {step:.4g} {foyl.T_TRIM_SET + foyl.T_TRIM_WIN:.4g} 0 {step:.4g}",
                    ".save v(op) v(ip) v(in) v(qp) v(qn)"]


def trim_run(sim, tag, lines, f_target, injection, step=STEP):
    """One trim test's run and its lock test (model/trim.py) over T_TRIM_WIN after T_TRIM_SET:
    lines, the circuit and its .ic; f_target, I's frequency when locked (Hz); injection(t, op),
    the injection's rising edges; step, the largest step. The run stops at the first look where
    I + jQ has drifted past DRIFT_STOP (alone_control); stopped where the lock test has failed on
    the part run, the code fails, and stopped where it has not, the run is made again whole."""
    t_stop = foyl.T_TRIM_SET + foyl.T_TRIM_WIN
    for whole in (False, True):
        name = tag + ("_whole" if whole else "")
        run = ["run"] if whole else alone_control(f_target / 1e6, t_stop)
        body = "\n".join(trim_deck(lines, step)) + f"""
.control
set num_threads=1
""" + "\n".join(run) + f"""
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{name}.dat v(op) v(ip) v(in)
echo "done = 1"
.endc
"""
        sim.run(name, body, levels=())
        w = waves.read_wrdata(sim.dir / f"{name}.dat", ["op", "ip", "in"])
        t = w["time"]
        inj = injection(t, w["op"])
        if len(inj) < 10 or inj[0] > foyl.T_TRIM_SET:
            raise spice.SimError(f"{name}: the injection gave too few edges in the trim test")
        out = waves.crossings(t, w["ip"] - w["in"], 0.0)
        if t[-1] >= t_stop * (1 - 1e-6):
            break
        failed, info = failed_early(out, inj, foyl.T_TRIM_SET)
        if failed:
            log(f"{name}: stopped at {t[-1] * 1e9:.1f} ns, the lock test failed there "
                f"(drift {info['drift_turns']:.2f} turns)")
            return False, {"f_i_mhz": info["f_out_hz"] / 1e6, "drift_turns": info["drift_turns"],
                           "stopped_ns": t[-1] * 1e9}
        log(f"{name}: stopped at {t[-1] * 1e9:.1f} ns where the lock test has not failed ("
            + (f"drift {info['drift_turns']:.2f} turns" if info else "under three I edges")
            + "); run whole")
    return foyl.trim_verdict(out, inj)


def divider_alone_locked(sim, lk, code, rate, tag):
    """One trim test on the divider alone: I judged against op as the ring's last stage drives
    it, its edges where it crosses vreg/2, as foyl.divider_locked judges it against the ring."""
    return trim_run(sim, tag, alone_circuit(sim, lk, code, rate), rate * 1e6,
                    lambda t, op: waves.crossings(t, op, lk["vreg"] / 2), alone_step(rate))


def ring_circuit(sim, lk, code):
    """foyl.divider_locked's circuit at the lock point lk (its band and vctrl)."""
    return foyl.trim_circuit(sim, lk["band"], lk["vctrl"], code)


ring_edges = foyl.ring_edges


def ring_locked(sim, lk, code, rate, tag):
    """One trim test on the ring and divider: foyl.divider_locked's circuit and judge, the
    sequencer's own test, I against the ring's own frequency (lk f_mhz / 2) for the looks."""
    return trim_run(sim, tag, ring_circuit(sim, lk, code), float(lk["f_mhz"]) * 1e6 / 2,
                    ring_edges)


def alone_check(sim, lk, rate):
    """The divider-alone test's known answer on this seed: every device of the blocks it keeps
    (ALONE) carries the parameter it has in the seed's whole iq deck. Returns their number."""
    whole = deck_params(sim, "alone_whole", in_draw_order("\n".join(circuit(sim, 0, 1.0, 8, rate))),
                        sim.netlist)
    alone = deck_params(sim, "alone_deck", in_draw_order("\n".join(alone_circuit(sim, lk, 8, rate))),
                        sim.netlist, levels=())
    kept = [n for n in whole if n.split(".")[1] in ALONE]
    bad = [n for n in kept if n not in alone or not math.isclose(alone[n], whole[n], rel_tol=1e-9,
                                                                 abs_tol=1e-18)]
    if not kept or bad:
        raise MeasureError(f"divider-alone draws: {len(bad)} of {len(kept)} devices differ from "
                           f"the whole deck" + (f", first {bad[0]}" if bad else ""))
    log(f"divider-alone draws: {len(kept)} devices of {', '.join(ALONE)} as in the whole deck")
    return len(kept), alone


def trims_kept(sim, lk, rate, alone):
    """The session's known answer on this seed: after the trim tests, the trim test's circuit in
    the same ngspice (at code 8, its sources altered from the last code run, not sourced again)
    carries every device's parameter as the divider-alone deck drew it (alone_check's). Returns
    the number of devices."""
    n0 = sum(s.sources for s in sim._sessions)
    body = in_draw_order("\n".join(trim_deck(alone_circuit(sim, lk, 8, rate), alone_step(rate))))
    after = deck_params(sim, "trim_draws", body, sim.netlist, levels=())
    resourced = sum(s.sources for s in sim._sessions) - n0
    bad = [n for n in alone if n not in after or not math.isclose(after[n], alone[n], rel_tol=1e-9,
                                                                  abs_tol=1e-18)]
    if bad or set(after) != set(alone):
        raise MeasureError(f"trim tests' draws: {len(bad)} of {len(alone)} devices differ from the "
                           f"divider-alone deck" + (f", first {bad[0]}" if bad else ""))
    log(f"trim tests' draws: {len(alone)} devices as the divider-alone deck drew them, read in the "
        f"trim tests' ngspice" + (" (its circuit sourced again)"
                                  if resourced else " after their runs"))
    return len(alone)


class BenchSim(spice.Sim):
    """spice.Sim with the CPU time of its ngspice runs counted by kind (ring, trim, iq, check),
    and, for the split, mismatch on one contributor only.

    Every run goes through one ngspice process a thread (ngsession.Session): a run whose circuit
    differs from the one run before it only in plain voltage sources (the band's bits, vctrl,
    the trim code's bits) is run on it after `alter`s, and any other circuit is sourced in its
    place, so the models and the mismatch are loaded once a circuit and the seed's draws are the
    same in every run (alone_check and trims_kept show it on each seed). A run that prints an
    error there is made again as its own deck by spice.Sim.run, with its operating-point retry,
    as every run was before."""

    def __init__(self, *a, split=None, **k):
        super().__init__(*a, **k)
        self.split = split
        self.cpu = {}
        self.plain_netlist = self.netlist
        self._local, self._sessions, self._lock = threading.local(), [], threading.Lock()
        self.fallbacks = 0
        if split:
            if spice.under_signoff():
                raise SystemExit("the split runs outside signoff")
            path = self.dir / "cells_split.spice"
            text, self.leaves = with_factor(Path(self.netlist).read_text())
            self.leaves.add("ring_lean")        # the trim test's drive, cut from the ring (ring_lean_file)
            path.write_text(text)
            self.netlist = str(path)

    def session(self):
        """This thread's ngspice session."""
        s = getattr(self._local, "session", None)
        if s is None:
            with self._lock:
                s = self._local.session = ngsession.Session(self, f"t{len(self._sessions)}")
                self._sessions.append(s)
        return s

    def close(self):
        """Every session's process quit and waited for, so its CPU time counts."""
        for s in self._sessions:
            s.close()

    def run(self, name, body, levels=("netlist/foyl_analog.spice",), netlist=None, raw=False):
        if not raw:
            body = in_draw_order(body)
            if self.split:
                body = split_body(body, self.split, self.leaves)
        kind = ("ring" if name.startswith("ring") else "trim" if name.startswith("trim")
                else "iq" if name.startswith("iq") else "check")
        try:
            figs, sec = self.session().run(name, body, levels, netlist)
        except ngsession.SessionError as e:
            # ngspice's own lines stay in the session's log, not in the bench's output, as a deck
            # run's first try before its operating point by source stepping (spice.Sim.run)
            log(f"{name}: the session's run was void (ngspice's lines in {name}_session.log); "
                f"made again as its own deck")
            (self.dir / f"{name}.log").replace(self.dir / f"{name}_session.log") \
                if (self.dir / f"{name}.log").exists() else None
            self.fallbacks += 1
            c0 = spice.cpu_seconds()
            try:
                return super().run(name, body, levels, netlist)
            finally:
                self.cpu[kind] = self.cpu.get(kind, 0.0) + e.cpu + spice.cpu_seconds() - c0
        self.cpu[kind] = self.cpu.get(kind, 0.0) + sec
        with self._lock, open(self.dir / "cpu_runs.txt", "a") as f:    # each run's CPU, for reading
            f.write(f"{name} {sec:.2f}\n")
        return figs
# ---- the circuit ------------------------------------------------------------------------------

def circuit(sim, band, vctrl, code, rate, ref_delay=5e-9):
    """measure.circuit (bias, reg, ring, ilfd, both converters, tap) with psdiv, both obufs and
    their strobe routes appended after it.

    Appended, not interleaved: the kit's mismatch is drawn device by device in netlist order from
    the run's seed, so the blocks that the band, vctrl and trim runs hold keep the same mismatch
    here as there (a run with every block appended gives the same .op to nine digits).
    """
    lines = measure.circuit(sim, band, vctrl, True, code)
    need = {"Cpsd iclk vss 3f", "Cqdum qclk vss 3f"}
    if not need <= set(lines) or not any(l.startswith("Xtap ") for l in lines):
        raise spice.SimError("measure.circuit no longer holds the tap and psdiv's stand-in load")
    lines = [l for l in lines if l not in need]
    s = foyl.swallow(rate)
    vdd = sim.cond["vdd"]
    lines += [
        "Cqdum qclk vss 2.3f",                     # Q's dummy: psdiv's iclk input, 2.24-2.29 fF
        f"Vref ref 0 PULSE(0 {vdd} {ref_delay:.5g} 100p 100p 12.4n 25n)",   # 40 MHz, obufs' bypass
        "Vsel sel_tap 0 0",                        # psdiv counts the I clock
        f"Vs0 s0 0 {vdd if s & 1 else 0}", f"Vs1 s1 0 {vdd if s & 2 else 0}",
        f"Vrst rst_div 0 PWL(0 {vdd} {T_RST:.4g} {vdd} {T_RST + 50e-12:.4g} 0)",
        "Vbyp byp 0 0", f"Ven en_o 0 {vdd}",
        "Xps iclk tap_o sel_tap s0 s1 rst_div fb vdd vss psdiv",
        "Xoi iclk ref byp en_o clk_i_n vdd vss obuf",
        "Xoq qclk ref byp en_o clk_q_n vdd vss obuf",
        "Xri clk_i_n clk_i vss strobe_route",
        "Xrq clk_q_n clk_q vss strobe_route",
        "Cw_ref ref vss 42f", "Cw_fb fb vss 21f",   # netlist/foyl_analog.spice's wire loads
    ]
    return lines


SAVED = ["op", "clk_i", "clk_q", "tap_o", TAP_STATE]
# The reference runs free against the ring here, so its phase is arbitrary. At some breakpoints
# (a reference edge, the stop time) trap integration of the whole deck stops with 'timestep too
# small' (tt, no mismatch: at the 117.5 ns edge, and at the stop with the reference held; gear
# runs through). Such a run is repeated with the reference moved by 137 ps, at most twice.
REF_RETRIES = 2
def iq_run(sim, band, lk, code, rate, phase, tag, kick=1):
    """One run of the bench with the tap started in one phase; returns judge()'s figures.
    A run whose tap did not keep its start is refused (start_kept)."""
    for k in range(REF_RETRIES + 1):
        try:
            fig = _iq_run(sim, band, lk, code, rate, phase, tag, 5e-9 + k * 137e-12, kick)
            fig["ref_retries"] = k
            return fig
        except spice.SimError:
            log_text = (sim.dir / f"{tag}.log").read_text(errors="replace").lower()
            if "timestep too small" not in log_text or k == REF_RETRIES:
                raise
            log(f"{tag}: timestep too small; the reference moved by {(k + 1) * 137} ps")


def _iq_run(sim, band, lk, code, rate, phase, tag, ref_delay, kick):
    vdd, vctrl, vr = sim.cond["vdd"], lk["vctrl"], lk["vreg"]
    v_ip, v_in = (vr - 0.15, vr - 0.25) if kick > 0 else (vr - 0.25, vr - 0.15)
    t_stop = T_SETTLE + T_WIN
    body = "\n".join(circuit(sim, band, vctrl, code, rate, ref_delay)) + f"""
* the ring's kick; a 0.1 V kick on I, so the divider's start does not rest on the tap's
* kickback at its balanced point; the tap's start
.ic v(op)=0 v(on)={vdd} v(ip)={v_ip:.4f} v(in)={v_in:.4f} v(qp)={vr - 0.2:.4f}
+ v(qn)={vr - 0.2:.4f} v({TAP_STATE})={vdd if phase else 0}
+ v({TAP_INPUT})={TAP_TRIP * vdd - vr / 2:.4f}
+ {' '.join(f'v({n})={CONV_MID * vdd:.4f}' for n in CONV_AVG)}
.options method=trap
.tran {STEP:.4g} {t_stop:.4g} 0 {STEP:.4g}
.save {' '.join(f'v({s})' for s in SAVED)}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {sim.dir}/{tag}.dat {' '.join(f'v({s})' for s in SAVED)}
echo "done = 1"
.endc
"""
    sim.run(tag, body, levels=("benches/strobe_route.spice",))
    w = waves.read_wrdata(sim.dir / f"{tag}.dat", SAVED)
    kept, why = start_kept(w["time"], w[TAP_STATE], w["tap_o"], w["op"], phase, vdd, t_stop)
    if not kept:
        raise StartLost(f"{tag}: the tap did not keep its start {phase}: {why}")
    return judge(w, vdd, rate, T_SETTLE, t_stop)


# ---- the ring's point and the trim code, as the sequencer finds them --------------------------

def ring_point(sim, rate):
    band = measure.band_search(sim, rate)
    lk = dict(measure.lock_vctrl(sim, band, rate))
    per = 1e6 / float(lk["f_mhz"])              # ring period, ps
    for key in ("edge_ps", "edge_cut_ps"):      # op's edge, and p2's (the trim test's drive)
        lk[key] = float(lk[key]) % per          # measure.py may take an earlier edge's 90 % point
        if not 0 < lk[key] < per / 2:
            raise MeasureError(f"ring {key} {lk[key]:.0f} ps is not a rising edge of a "
                               f"{per:.0f} ps cycle")
    lk["band"] = band
    log(f"band {band}; ring at {lk['f_mhz']:.1f} MHz with vctrl {lk['vctrl']:.4f} V "
        f"(vreg {lk['vreg']:.4f} V, edge {lk['edge_ps']:.0f} ps)")
    return band, lk


class TrimTests(trim.Guessed):
    """The trim rule's lock tests on the divider alone (divider_alone_locked), asked by
    model/trim.py's rule through trim.Guessed: answers the rule's own premise (one contiguous run
    of matching codes) settles are taken without a run, and a guess of the lock range's ends
    (EDGE_GUESS) picks the runs; a wrong guess costs runs, never the answer."""

    def __init__(self, sim, lk, rate, guess, test=None):
        self.sim, self.lk, self.rate = sim, lk, rate
        self.test = test or divider_alone_locked
        super().__init__(self.one_test, guess)

    def one_test(self, code):
        ok, info = self.test(self.sim, self.lk, code, self.rate, f"trim{code}")
        log(f"trim code {code}: {'locked' if ok else 'not locked'} (I {info['f_i_mhz']:.1f} MHz)")
        return ok

    def locking(self):
        """Every code's answer, all settled once the rule has found both ends of the run."""
        ans = {c: self.known(c) for c in trim.CODES}
        for c in [c for c, v in ans.items() if v is None]:
            ans[c] = self.run(c)
        return [c for c in trim.CODES if ans[c]]


def mismatch_sample(sim, rate, pool):
    """One seed: band, vctrl and trim code found with this run's mismatch, then one iq run with
    the tap in its one start."""
    band, lk = ring_point(sim, rate)
    n_alone, alone = alone_check(sim, lk, rate)
    tests = TrimTests(sim, lk, rate, EDGE_GUESS)
    code, tested = trim.trim_pick(tests)
    if code is None:
        raise MeasureError("no trim code locks the divider at the target")
    n_kept = trims_kept(sim, lk, rate, alone)
    log(f"trim code {code} after {len(tested)} tests of the rule ({len(tests.ok)} runs)")
    start = TAP_START
    try:
        fig = iq_run(sim, band, lk, code, rate, start, f"iq_c{code}")
    except StartLost as e:          # refused; the other start is asked for and checked alike
        log(f"{e}; the run is made again with the other start")
        start = 1 - TAP_START
        fig = iq_run(sim, band, lk, code, rate, start, f"iq_c{code}_start{start}")
    out = {k: fig[k] for k in ("quad_err_deg", "quad_fall_err_deg", "duty_min_pct",
                               "duty_max_pct", "quad_mean_deg", "quad_fall_mean_deg",
                               "duty_i_pct", "duty_q_pct", "tap_phase", "ref_retries")}
    out.update(tap_start=start, band=band, vctrl=lk["vctrl"], trim_code=code,
               trim_tests=len(tested), trim_runs=len(tests.ok), alone_devices=n_alone,
               trim_draws_kept=n_kept)
    return out


def trim_sweep(sim, rate, pool):
    """No mismatch: every code's lock test on the ring and divider, then every code that locks
    at the target on the whole circuit, with the tap in its one start.

    Every code is tested, with no answer inferred: a code that locks beyond one that fails is
    still a locking code, and its figures count in trim_phase and trim_duty. The test is the
    sequencer's, the ring driving the divider, not the divider alone: with no mismatch there is
    no draw to keep, and the divider alone locks another set of codes at an edge (code 13 at ss
    400 on the re-cut, which the ring's test does not lock; docs/design/iq.md). A test stops
    where its lock test has failed (ring_locked). The picked code is the rule's
    (model/trim.py) on these answers; the whole-circuit run's judge refuses a divider not
    locked."""
    band, lk = ring_point(sim, rate)
    tests = TrimTests(sim, dict(lk, band=band), rate, (None, None), test=ring_locked)
    ok = dict(zip(trim.CODES, pool.map(tests.run, trim.CODES)))
    picked, tested = trim.trim_pick(lambda c: ok[c])
    codes = [c for c in trim.CODES if ok[c]]
    if picked is None or not codes:
        raise MeasureError("no trim code locks the divider at the target")
    gaps = [c for c in range(min(codes), max(codes) + 1) if not ok[c]]
    log(f"codes {', '.join(map(str, codes))} lock; the rule picks {picked} after {len(tested)} "
        f"tests" + (f"; codes {gaps} inside the run fail" if gaps else ""))
    figs, retries = {}, 0
    for c, fig in zip(codes, pool.map(lambda c: iq_run(sim, band, lk, c, rate, TAP_START,
                                                         f"iq_c{c}"), codes)):
        figs[c] = fig
        retries += fig["ref_retries"]
        log(f"code {c}: quadrature error {fig['quad_err_deg']:.3f} deg (falling edges "
            f"{fig['quad_fall_err_deg']:.3f}), duty {fig['duty_min_pct']:.2f}-"
            f"{fig['duty_max_pct']:.2f} %")
    worst_q = max(codes, key=lambda c: figs[c]["quad_err_deg"])
    worst_f = max(codes, key=lambda c: figs[c]["quad_fall_err_deg"])
    dev = {c: max(abs(figs[c]["duty_min_pct"] - 50), abs(figs[c]["duty_max_pct"] - 50)) for c in codes}
    worst_d = max(codes, key=lambda c: dev[c])
    return {"trim_quad_err_deg": figs[worst_q]["quad_err_deg"],
            "trim_duty_err_pct": dev[worst_d],
            "trim_quad_fall_err_deg": figs[worst_f]["quad_fall_err_deg"],
            "trim_codes_locked": len(codes), "trim_code_lowest": min(codes),
            "trim_code_highest": max(codes), "trim_codes_gaps": len(gaps),
            "trim_quad_worst_code": worst_q, "trim_duty_worst_code": worst_d,
            "trim_code": picked,
            "quad_err_deg_picked": figs[picked]["quad_err_deg"],
            "quad_fall_err_deg_picked": figs[picked]["quad_fall_err_deg"],
            "duty_min_pct_picked": figs[picked]["duty_min_pct"],
            "duty_max_pct_picked": figs[picked]["duty_max_pct"],
            "trim_runs": len(tests.ok), "band": band, "vctrl": lk["vctrl"],
            "ref_retries": retries}


# ---- the command ------------------------------------------------------------------------------

def bench(args):
    if spice.under_signoff():
        cond = spice.condition()
        corner, rate, seed = cond["corner"], cond["rate"], cond["seed"]
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        corner, rate, seed = args.corner, args.rate, args.seed
        work = Path(args.work) if args.work else (
            ROOT / "build/work/iq" / (f"{corner}_{rate}" + ("_drawn" if args.extracted else ""))
            / (f"split_{args.split}" if args.split else "")
            / (f"seed{seed}" if seed else "nominal"))
    if rate not in spice.RATES:
        raise SystemExit(f"unknown rate {rate}: valid rates are {', '.join(map(str, spice.RATES))}")
    if args.split and not seed:
        raise SystemExit("--split needs a mismatch seed (--seed N or --mc N)")
    sim = BenchSim(work, corner=corner, rate=rate, split=args.split,
                   cells=["bias", "reg", "ring", "ilfd", "cml2cmos", "tap", "psdiv", "obuf"],
                   extracted=("ilfd",) if args.extracted else ())
    if seed and not spice.under_signoff():      # signoff's header carries its own seed
        sim.cond = spice.write_header(sim.header, corner, rate, seed=str(seed))
    t0, c0 = time.time(), spice.cpu_seconds()
    log(f"corner {corner}, {sim.cond['vdd']} V, {sim.cond['temp']} C, rate {rate} MHz, "
        f"{'seed ' + str(seed) if seed else 'no mismatch'}"
        + (f", mismatch on the {args.split} alone" if args.split else ""))
    # A seed: one ngspice at a time (seeds run side by side). The sweep's codes are independent
    # runs: two at once outside signoff, four under it, each taking one of make test's slots as
    # it runs (benches/slots.py), so that the three sweeps, among the longest runs, do not hold
    # one core each to the end (CI run K: they ended last, 107.7 minutes in).
    if seed:
        jobs = args.jobs or 1
    elif spice.under_signoff():
        jobs = args.jobs or 4
        # The sweeps (about 40 CPU-minutes each) take make test's slots after the loop's runs
        # (rank -3 against the loop's -10 and -5; benches/slots.py) and ahead of the seeds, so
        # that CI does not end on them (CI run V: ss and ff 400 waited behind 16 runs of seeds).
        import slots
        slots.rank = -3
    else:
        jobs = args.jobs or 2
    out = {}
    if args.split:
        out["draws_tested"], out["draws_nominal"] = draws_check(sim, rate, args.split)
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            out.update(mismatch_sample(sim, rate, pool) if seed else trim_sweep(sim, rate, pool))
    finally:
        sim.close()
    out["sims"] = sim.runs
    out["ngspice_sources"] = sum(s.sources for s in sim._sessions)
    out["session_fallbacks"] = sim.fallbacks
    out["cpu_min"] = (spice.cpu_seconds() - c0) / 60
    out["wall_min"] = (time.time() - t0) / 60
    if jobs == 1:          # by kind of run: each run's CPU time read around it, one run at a time
        for kind, sec in sorted(sim.cpu.items()):
            out[f"cpu_min_{kind}"] = sec / 60
    for k, v in out.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise MeasureError(f"{k} could not be computed")
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    return 0


def spread(figs):
    """sigma over the seeds (n - 1) of the signed quadrature errors and of each clock's duty."""
    if len(figs) < 2:
        raise MeasureError(f"{len(figs)} seeds: no sigma")
    col = lambda k: np.array([f[k] for f in figs])          # noqa: E731
    return {"quad_sigma_deg": float(np.std(col("quad_mean_deg"), ddof=1)),
            "quad_fall_sigma_deg": float(np.std(col("quad_fall_mean_deg"), ddof=1)),
            "duty_sigma_pct": float(max(np.std(col("duty_i_pct"), ddof=1),
                                        np.std(col("duty_q_pct"), ddof=1))),
            "quad_mean_deg": float(np.mean(col("quad_mean_deg")))}


def mc(args):
    """The fixed-seed run outside signoff: seeds 1..N (or --seeds), args.parallel at a time, one
    ngspice each; with --split, the same seeds with mismatch on each contributor named alone."""
    seeds = [int(s) for s in args.seeds.split(",")] if args.seeds else list(range(1, args.mc + 1))
    base = ROOT / "build/work/iq" / (f"{args.corner}_{args.rate}" + ("_drawn" if args.extracted else ""))
    splits = [None if g == "all" else g for g in args.split.split(",")] if args.split else [None]
    for g in splits:
        if g is not None and g not in GROUPS and g != "none":
            raise SystemExit(f"unknown contributor '{g}': {', '.join(GROUPS)}")

    def one(job):
        g, seed = job
        d = base / (f"split_{g}" if g else "") / f"seed{seed}"
        d.mkdir(parents=True, exist_ok=True)
        cmd = [sys.executable, str(Path(__file__).resolve()), "--corner", args.corner,
               "--rate", str(args.rate), "--seed", str(seed), "--jobs", "1", "--work", str(d)]
        cmd += ["--split", g] if g else []
        cmd += ["--extracted"] if args.extracted else []
        p = subprocess.run(cmd, capture_output=True, text=True, env={
            k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
        (d / "bench.log").write_text(p.stdout + p.stderr)
        figs = {m.group(1): float(m.group(2)) for m in map(spice.FIGURE.match, p.stdout.splitlines())
                if m}
        ok = p.returncode == 0 and all(k in figs for k in ("quad_err_deg", "quad_fall_err_deg",
                                                            "duty_min_pct", "duty_max_pct"))
        print(f"{g or 'all'} seed {seed}: " + (
            f"quad_err_deg {figs['quad_err_deg']:.3f} (signed mean {figs['quad_mean_deg']:+.3f}), "
            f"quad_fall_err_deg {figs['quad_fall_err_deg']:.3f}, duty "
            f"{figs['duty_min_pct']:.2f}-{figs['duty_max_pct']:.2f} %, code "
            f"{figs['trim_code']:.0f}, {figs['cpu_min']:.1f} CPU-min"
            if ok else f"FAILED (see {d / 'bench.log'})"), flush=True)
        return figs if ok else None

    jobs = [(g, s) for g in splits for s in seeds]
    sig = {}
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        res = dict(zip(jobs, pool.map(one, jobs)))
    for g in splits:
        good = [res[(g, s)] for s in seeds if res[(g, s)]]
        pre = f"{g}_" if g else ""
        print(f"{pre}seeds_run = {len(good)}")
        if not good:
            continue
        print(f"{pre}quad_err_deg = {max(r['quad_err_deg'] for r in good):.6g}")
        print(f"{pre}quad_fall_err_deg = {max(r['quad_fall_err_deg'] for r in good):.6g}")
        print(f"{pre}duty_min_pct = {min(r['duty_min_pct'] for r in good):.6g}")
        print(f"{pre}duty_max_pct = {max(r['duty_max_pct'] for r in good):.6g}")
        if len(good) > 1:
            sig[g] = spread(good)
            for k, v in sig[g].items():
                print(f"{pre}{k} = {v:.6g}")
            if g in BUDGET_DEG:
                print(f"{pre}quad_sigma_budget_deg = {BUDGET_DEG[g]:.6g}")
        print(f"{pre}cpu_min_per_seed = {np.mean([r['cpu_min'] for r in good]):.6g}")
    parts = [g for g in splits if g in BUDGET_DEG and g in sig]
    if len(parts) > 1:       # the contributors' sigmas added as independent
        print(f"split_rss_quad_sigma_deg = {math.sqrt(sum(sig[g]['quad_sigma_deg'] ** 2 for g in parts)):.6g}")
    failed = [f"{g or 'all'} seed {s}" for (g, s), r in res.items() if r is None]
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--seed", type=int, default=0, help="mismatch seed (0: none, the trim sweep)")
    ap.add_argument("--mc", type=int, default=0, help="run seeds 1..MC and print the worst")
    ap.add_argument("--seeds", default="", help="with --mc or --split: these seeds (2,3,11)")
    ap.add_argument("--split", default="", help="mismatch on these contributors alone, one at a "
                    f"time ({','.join(GROUPS)}; all: every block; none: no block, the draws "
                    "still taken), outside signoff")
    ap.add_argument("--parallel", type=int, default=2, help="seeds at once with --mc")
    ap.add_argument("--jobs", type=int, default=0, help="ngspice runs at once within a run")
    ap.add_argument("--work", default=None)
    ap.add_argument("--extracted", action="store_true", help="the drawn divider "
                    "(build/extracted/ilfd_merged.spice), as signoff simulates it, outside signoff")
    args = ap.parse_args()
    if not spice.under_signoff() and args.corner not in spice.corners():
        raise SystemExit(f"unknown corner '{args.corner}': valid corners are "
                         f"{', '.join(spice.corners())}")
    if not spice.under_signoff() and args.rate not in spice.RATES:
        raise SystemExit(f"unknown rate {args.rate}: valid rates are "
                         f"{', '.join(map(str, spice.RATES))} (MHz)")
    if args.split and spice.under_signoff():
        raise SystemExit("the split runs outside signoff")
    try:
        if args.mc or args.seeds or (args.split and "," in args.split):
            return mc(args)
        if args.split and args.split not in GROUPS and args.split != "none":
            raise SystemExit(f"unknown contributor '{args.split}': {', '.join(GROUPS)}")
        return bench(args)
    except (spice.SimError, MeasureError) as e:
        print(f"iq bench failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
