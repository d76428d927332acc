#!/usr/bin/env python3
"""Drift bench (R10): the ring's band and the divider's trim code picked at one temperature, run at the other."""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import iq  # noqa: E402  ring_point, TrimTests (the divider-alone trim test), EDGE_GUESS
import measure  # noqa: E402  ring_freq, lock_vctrl
import spice  # noqa: E402
import trim  # noqa: E402  the sequencer's trim rule

TEMPS = (-40, 125)              # the specification's range: codes picked at one end, run at the other
VCTRL_WINDOW = (0.8, 1.2)       # the control window the loop keeps vctrl in (architecture)
CELLS = ["bias", "reg", "ring", "ilfd", "cml2cmos", "tap"]


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---- the measurements (known answers in tests/test_drift.py) ----------------------------------

def band_reaches(f_low_mhz, f_high_mhz, target_mhz):
    """The kept band reaches the target within the control window when the target lies between
    its frequencies at the window's two ends (the ring's frequency rises with vctrl)."""
    if not f_low_mhz < f_high_mhz:
        raise ValueError(f"band's frequency {f_low_mhz} -> {f_high_mhz} MHz does not rise with vctrl")
    return f_low_mhz <= target_mhz <= f_high_mhz


def code_place(code, locking):
    """Where a kept trim code sits in the locking codes at the other temperature.

    locking: the codes that lock there, one contiguous run (the rule's premise). Returns
    (locks, margin): margin is the codes between the kept code and the nearer end of the run,
    0 at an end, negative (codes outside) when it does not lock; None when no code locks."""
    codes = sorted(locking)
    if not codes:
        return False, None
    lo, hi = codes[0], codes[-1]
    if codes != list(range(lo, hi + 1)):
        raise ValueError(f"locking codes {codes} are not one contiguous run")
    if lo <= code <= hi:
        return True, min(code - lo, hi - code)
    return False, -(lo - code if code < lo else code - hi)


# ---- the circuit's points ----------------------------------------------------------------------

def sim_at(work, corner, temp, rate, extracted):
    return iq.BenchSim(work, corner=corner, rate=rate, temp=temp, cells=CELLS,
                       extracted=("ilfd",) if extracted else ())


def trims(sim, lk, rate):
    """The rule's pick at this point, and every code's lock answer on the divider alone (the iq
    bench's seeds' test), answers inside or beyond the matching run settled by the rule's premise."""
    tests = iq.TrimTests(sim, lk, rate, iq.EDGE_GUESS)
    code, tested = trim.trim_pick(tests)
    return code, tests.locking(), tests


def own_point(work, corner, temp, rate, extracted):
    """At one temperature, as calibration finds it: band, vctrl, the rule's code, the locking codes."""
    sim = sim_at(work, corner, temp, rate, extracted)
    band, lk = iq.ring_point(sim, rate)
    code, locking, tests = trims(sim, dict(lk, band=band), rate)
    log(f"{corner} {temp} C: band {band}, vctrl {lk['vctrl']:.4f} V, code {code}, "
        f"locking {locking} ({len(tests.ok)} runs)")
    return {"band": band, "vctrl": lk["vctrl"], "vreg": lk["vreg"], "code": code,
            "locking": locking, "runs": sim.runs}


def kept_point(work, corner, temp, rate, band, code, extracted):
    """At the other temperature with the kept band: its frequency at the window's ends, the
    vctrl where it makes the rate (as the loop retunes), and there the kept code's lock and the
    locking codes."""
    sim = sim_at(work, corner, temp, rate, extracted)
    target = 2.0 * rate
    f_lo = measure.ring_freq(sim, band, VCTRL_WINDOW[0])["f_mhz"]
    f_hi = measure.ring_freq(sim, band, VCTRL_WINDOW[1])["f_mhz"]
    out = {"f_lo_mhz": f_lo, "f_hi_mhz": f_hi, "reaches": band_reaches(f_lo, f_hi, target)}
    if not out["reaches"]:
        return out | {"runs": sim.runs}
    lk = dict(measure.lock_vctrl(sim, band, rate))
    per = 1e6 / float(lk["f_mhz"])
    lk["edge_ps"] = float(lk["edge_ps"]) % per
    lk["band"] = band
    pick, locking, tests = trims(sim, lk, rate)
    if code not in tests.ok:              # the kept code run itself, not settled by the premise
        tests.run(code)
    locks, margin = code_place(code, locking)
    if locks != tests.ok[code]:
        raise spice.SimError(f"kept code {code}: its own run ({tests.ok[code]}) and the locking "
                             f"run {locking} disagree")
    return out | {"vctrl": lk["vctrl"], "pick": pick, "locking": locking, "kept_locks": locks,
                  "margin": margin, "runs": sim.runs}


def safe(f):
    """f's result, or the failure's text (a failed point is reported, the others still run)."""
    def g(*a):
        try:
            return f(*a)
        except (spice.SimError, iq.MeasureError) as e:
            log(f"failed: {e}")
            return {"failed": str(e)}
    return g


def all_cases(corners, rate, work, jobs, extracted):
    """Both directions at each corner: each temperature's own calibration, then the other's
    codes run at it. Where the kept band is the one calibration picks there, the kept point is
    that temperature's own (same band, same rate, so the same vctrl) and is not run again."""
    pts = [(c, t) for c in corners for t in TEMPS]
    cases = [(c, t1, t2) for c in corners for t1, t2 in ((TEMPS[0], TEMPS[1]), (TEMPS[1], TEMPS[0]))]

    @safe
    def own_one(p):
        c, t = p
        return own_point(work / f"{c}_{t}_own", c, t, rate, extracted)

    @safe
    def cross(case):
        c, t1, t2 = case
        k, o = own_f[(c, t1)].result(), own_f[(c, t2)].result()
        if "failed" in k or k["code"] is None:
            return {"failed": f"no calibration at {t1} C"}
        if "failed" not in o and k["band"] == o["band"]:
            locks, margin = code_place(k["code"], o["locking"])
            return {"reaches": True, "vctrl": o["vctrl"], "pick": o["code"], "locking": o["locking"],
                    "kept_locks": locks, "margin": margin, "same_band": True}
        return kept_point(work / f"{c}_{t2}_from_{t1}", c, t2, rate, k["band"], k["code"],
                          extracted) | {"same_band": False}

    def cross_logged(case):
        r = cross(case)
        log(f"{case[0]} {case[1]} C -> {case[2]} C: {r}")
        return r

    # every point first, then the cases, which wait for their corner's two points (queued after
    # every point, so a waiting case never holds a point back)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        own_f = {p: pool.submit(own_one, p) for p in pts}
        res = {c: pool.submit(cross_logged, c) for c in cases}
        own = {p: f.result() for p, f in own_f.items()}
        res = {c: f.result() for c, f in res.items()}
    return own, res


def name(t):
    return f"m{-t}" if t < 0 else f"{t}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="ss,tt,ff")
    ap.add_argument("--rate", type=int, default=400)
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    ap.add_argument("--schematic", action="store_true", help="the divider's schematic, not its extraction")
    ap.add_argument("--work", default=str(ROOT / "build/work/drift"))
    ap.add_argument("--json", default=None, help="write the results here too")
    a = ap.parse_args()
    t0, c0 = time.time(), spice.cpu_seconds()
    work = Path(a.work)
    corners = a.corners.split(",")
    for corner in corners:
        if corner not in spice.corners():
            raise SystemExit(f"unknown corner '{corner}': valid corners are {', '.join(spice.corners())}")
    own, res = all_cases(corners, a.rate, work, a.jobs, not a.schematic)
    st = 0
    for (c, t), o in own.items():
        p = f"{c}_{name(t)}"
        if "failed" in o:
            print(f"{p}_failed = 1", flush=True)
            st = 1
            continue
        print(f"{p}_band = {o['band']}\n{p}_vctrl = {o['vctrl']:.6g}\n{p}_code = "
              f"{-1 if o['code'] is None else o['code']}", flush=True)
        if o["locking"]:
            print(f"{p}_code_low = {min(o['locking'])}\n{p}_code_high = {max(o['locking'])}")
    for (c, t1, t2), r in res.items():
        p = f"{c}_{name(t1)}_to_{name(t2)}"
        if "failed" in r:
            print(f"{p}_failed = 1", flush=True)
            st = 1
            continue
        k = own[(c, t1)]
        print(f"{p}_kept_band = {k['band']}\n{p}_kept_code = {k['code']}\n"
              f"{p}_band_reaches = {int(r['reaches'])}\n{p}_same_band = {int(r['same_band'])}")
        if "f_lo_mhz" in r:
            print(f"{p}_f_lo_mhz = {r['f_lo_mhz']:.6g}\n{p}_f_hi_mhz = {r['f_hi_mhz']:.6g}")
        if r["reaches"]:
            print(f"{p}_vctrl = {r['vctrl']:.6g}\n{p}_kept_locks = {int(r['kept_locks'])}\n"
                  f"{p}_pick = {-1 if r['pick'] is None else r['pick']}")
            if r["locking"]:
                print(f"{p}_kept_margin_codes = {r['margin']}\n{p}_code_low = {min(r['locking'])}\n"
                      f"{p}_code_high = {max(r['locking'])}", flush=True)
    allres = {"own": {f"{c} {t}": v for (c, t), v in own.items()},
              "cases": {f"{c} {t1}->{t2}": v for (c, t1, t2), v in res.items()}}
    print(f"cpu_min = {(spice.cpu_seconds() - c0) / 60:.6g}")
    print(f"wall_min = {(time.time() - t0) / 60:.6g}")
    if a.json:
        Path(a.json).write_text(json.dumps(allres, indent=1, default=str) + "\n")
    return st


if __name__ == "__main__":
    sys.exit(main())
