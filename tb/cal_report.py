# Foyl cal bench figures: failures, lock_us and the standby case's wake_us from the cases' records.
import json
import sys

# the plant's spread: each rate with the ring and the divider scaled at both ends
SPREAD = [(s, ring, div) for s in (0, 1, 2) for ring in (0.7, 1.4) for div in (0.8, 1.25)]


def spread_name(s, ring, div):
    return f"rate_{320 + 40 * s}_ring{ring}_div{div}"


RATE_CASES = (["rate_320", "rate_360", "rate_400", "rate_320_slow", "rate_400_fast"]
              + [spread_name(*x) for x in SPREAD])
CASES = RATE_CASES + [
    "no_code_locks", "no_injection", "stuck_fast", "no_ref_at_reset", "ref_lost_locked",
    "ref_lost_standby", "standby_wake", "slip", "wide_range", "rate_change", "bypass",
    "overrides", "loss_of_lock", "wake_after_drift", "override_s_undefined", "refused_ctrl",
    "recal_pairs", "recal_in_wake_bias", "rate_in_wake_bias", "recal_with_standby",
    "trim_rule"]


class ReportError(Exception):
    pass


def wake_us(text):
    """The standby case's wake to lock (us, its record's info wake_us), or None when it has none."""
    for line in text.splitlines():
        try:
            r = json.loads(line)
        except ValueError:
            continue
        if isinstance(r, dict) and r.get("case") == "standby_wake":
            t = (r.get("info") or {}).get("wake_us")
            return float(t) if isinstance(t, (int, float)) and t == t and t > 0 else None
    return None


def summarize(text):
    """Returns (failures, lock_us or None, misses); raises ReportError on a record it cannot read
    or a case with no record."""
    got = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            r = json.loads(line)
            name, ok, why = r["case"], r["ok"], r["why"]
            lock_us = r["lock_us"]
        except (ValueError, KeyError, TypeError) as e:
            raise ReportError(f"record {n} unreadable: {e}")
        if name not in CASES or not isinstance(ok, bool) or not isinstance(why, str):
            raise ReportError(f"record {n} unreadable: {line[:80]}")
        if lock_us is not None and (not isinstance(lock_us, (int, float)) or lock_us != lock_us
                                    or lock_us <= 0):
            raise ReportError(f"record {n}: lock_us {lock_us!r}")
        if name in got:
            raise ReportError(f"case {name} recorded twice")
        got[name] = (ok, why, lock_us)
    missing = [c for c in CASES if c not in got]
    if missing:
        raise ReportError("no record of " + ", ".join(missing))
    misses = [(c, got[c][1]) for c in CASES if not got[c][0]]
    times = [got[c][2] for c in RATE_CASES]
    lock_us = None if any(t is None for t in times) else max(times)
    return len(misses), lock_us, misses


def main(path):
    try:
        with open(path) as f:
            text = f.read()
        failures, lock_us, misses = summarize(text)
    except (OSError, ReportError) as e:
        print(f"cal: {e}", file=sys.stderr)
        return 1
    for c, why in misses:
        print(f"miss: {c}: {why.replace('=', ' is ')}")   # only figures carry ' = '

    print(f"failures = {failures}")
    if lock_us is None:
        print("cal: a rate case never locked: lock_us not computed", file=sys.stderr)
        return 1
    print(f"lock_us = {lock_us:.3f}")
    wake = wake_us(text)
    if wake is None:
        print("cal: the standby case recorded no wake time", file=sys.stderr)
    else:
        print(f"wake_us = {wake:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
