"""Foyl start-up: the sequencer's steps with foyl_pkg's counts, the loop's steps event by event."""
import re
from pathlib import Path

import numpy as np

import loop

PKG = Path(__file__).resolve().parent.parent / "rtl/foyl_pkg.sv"
NEEDED = ("W", "W_STEP", "T_BIAS", "T_PRESET", "BAND_COUNTS", "T_TAP_LOCK", "TRIM_MAX_TESTS",
          "T_ALIGN", "LOCK_RUN", "T_CLOSE")
LATE_S = 1e-9                    # the detector's late: a pulse wider than 1 ns (architecture, pfd)


def read_pkg(path=PKG):
    """foyl_pkg's integer localparams by name; raises if the file or a needed one is missing."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the start-up counts come from foyl_pkg")
    text = re.sub(r"//.*", "", path.read_text())
    consts = {}
    for m in re.finditer(r"localparam\s+(?:int|integer|logic\s*\[[^\]]*\])?\s*(\w+)\s*=\s*([^;]+);", text):
        v = m.group(2).strip()
        mv = re.fullmatch(r"(?:(\d+)?'[sS]?([dhbDHB]))?\s*([0-9a-fA-F_]+)", v)
        if not mv:
            continue
        base = {"d": 10, "h": 16, "b": 2}[(mv.group(2) or "d").lower()]
        consts[m.group(1)] = int(mv.group(3).replace("_", ""), base)
    missing = [k for k in NEEDED if k not in consts]
    if missing:
        raise KeyError(f"{path.name}: no localparam {', '.join(missing)}")
    return consts


def cp_table(pkg):
    """The cp_i codes by (S, band) from foyl_pkg (CP_I_S<s>_B<b>); raises if one is missing."""
    t = {}
    for s in range(3):
        for b in range(8):
            k = f"CP_I_S{s}_B{b}"
            if k not in pkg:
                raise KeyError(f"foyl_pkg: no localparam {k}")
            t[(s, b)] = pkg[k]
    return t


def lock_rule_time(sim, t_from, lock_run, w):
    """First ref edge at or after t_from that ends lock_run cycles in a row with no late pulse
    and no slip (fb edges equal ref edges over the last w cycles). None if never met."""
    pe = sim["pe"]
    t_ref = sim["t_ref"][:len(pe)]
    t_fb = sim["t_fb"]
    # late: a pulse over the 1 ns line, or one that the detector's limit ended (the same line)
    ok = (np.abs(pe) < LATE_S) & ~np.asarray(sim["late"][:len(pe)], bool)
    run = 0
    for k, tr in enumerate(t_ref):
        run = run + 1 if ok[k] else 0
        if tr < t_from or run < lock_run or k < w:
            continue
        a = t_ref[k - w]
        n_fb = np.count_nonzero((t_fb > a - loop.TREF / 2) & (t_fb <= tr + loop.TREF / 2))
        if n_fb == w + 1:
            return float(tr)
    return None


def lock_time(p, pkg, df_vmid_hz, phase_close_s):
    """Reset release to lock (s), step by step (architecture, Start-up).

    1. bias, then the regulator with preset: T_BIAS + T_PRESET cycles;
    2. band search: BAND_COUNTS counts of W_STEP cycles;
    3. lock on the tap from vmid, where the ring runs df_vmid_hz off twice the target: the loop
       in events until the lock rule holds, asked from T_TAP_LOCK on;
    4. trim with the filter held: at most TRIM_MAX_TESTS counts of W_STEP;
    5. close on the I clock after T_ALIGN cycles with the ring on target and fb phase_close_s
       from ref: the loop in events until the lock rule holds.
    Returns dict of each step's time and the total; raises if a step never locks.
    """
    t = loop.TREF
    steps = {"bias+reg": (pkg["T_BIAS"] + pkg["T_PRESET"]) * t,
             "band search": pkg["BAND_COUNTS"] * pkg["W_STEP"] * t}
    n3 = pkg["T_TAP_LOCK"] + 4 * pkg["LOCK_RUN"]
    s3 = loop.simulate(p, n3, df_hz=df_vmid_hz)
    t3 = lock_rule_time(s3, pkg["T_TAP_LOCK"] * t, pkg["LOCK_RUN"], pkg["W"])
    if t3 is None:
        raise RuntimeError(f"step 3: no lock on the tap within {n3} cycles "
                           f"(ring {df_vmid_hz / 1e6:+.1f} MHz off at vmid)")
    steps["lock on tap"] = t3 + t / 2
    steps["trim"] = pkg["TRIM_MAX_TESTS"] * pkg["W_STEP"] * t
    n5 = 4 * pkg["T_CLOSE"]
    s5 = loop.simulate(p, n5, step_s=phase_close_s)
    t5 = lock_rule_time(s5, 0.0, pkg["LOCK_RUN"], pkg["W"])
    if t5 is None:
        raise RuntimeError(f"step 5: no lock within {n5} cycles")
    steps["close"] = pkg["T_ALIGN"] * t + t5 + t / 2
    steps["total"] = sum(steps.values())
    return steps
