"""The sequencer's divider-trim rule (architecture, start-up step 4; design review R1, R3)."""
import numpy as np

CODES = range(16)
MIDDLE = 8
MAX_TESTS = 9  # design review R3: at most 9 counts of 0.9 us
COUNT_TOL = 1  # the I clock's count may differ from half the injection's by one
DRIFT_MAX = 0.25  # turns of I against the injection: a quarter turn (no quadrant turn, S2)
GUESS_RUNS = 3  # runs a side may spend following a guess before it asks as the rule does


def _edges(name, e):
    """A 1-D, finite, strictly increasing array of edge times, or ValueError."""
    a = np.asarray(e, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name}: expected a 1-D array of edge times, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: edge times must be finite")
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: edge times must increase strictly")
    return a


def lock_test(out_edges, inj_edges, t_from, t_to):
    """One lock test of a trim code from edge times (seconds): the divider's I-clock rising edges
    and the injection's (the ring's) rising edges, judged over the window [t_from, t_to].

    Locked when both hold (architecture, start-up step 4; design review S2):
      count: the I edges in the window equal half the injection cycles in it within COUNT_TOL;
      phase: the phase of each I edge against the injection, in I turns, k(t)/2 - i with k(t)
      the injection cycle count at t (interpolated between its edges) and i the I edge's index,
      spans less than DRIFT_MAX. A divider that beats against the injection drifts by the beat's
      turns over the window (a slip adds a whole turn), so a free-running divider near the
      target does not pass even when its count matches.
    Returns (ok, info); info holds n_out, n_expect, drift_turns, f_out_hz, f_inj_hz.
    Raises ValueError on a missing or garbled input (empty, unsorted, non-finite edges, a window
    the injection's edges do not cover, or under three I edges in it).
    """
    out = _edges("out_edges", out_edges)
    inj = _edges("inj_edges", inj_edges)
    t_from, t_to = float(t_from), float(t_to)
    if not (np.isfinite(t_from) and np.isfinite(t_to) and t_to > t_from):
        raise ValueError(f"window [{t_from}, {t_to}] is empty or not finite")
    if inj[0] > t_from or inj[-1] < t_to:
        raise ValueError("the injection's edges do not cover the window")
    w = out[(out >= t_from) & (out <= t_to)]
    if w.size < 3:
        raise ValueError(f"{w.size} I edges in the window: too few to judge")
    k = np.arange(inj.size, dtype=float)
    cycles = np.interp(t_to, inj, k) - np.interp(t_from, inj, k)
    n_expect = cycles / 2.0
    phase = np.interp(w, inj, k) / 2.0 - np.arange(w.size)
    drift = float(phase.max() - phase.min())
    count_ok = abs(w.size - n_expect) <= COUNT_TOL
    ok = bool(count_ok and drift < DRIFT_MAX)
    f_out = (w.size - 1) / (w[-1] - w[0])
    f_inj = cycles / (t_to - t_from)
    return ok, {"n_out": int(w.size), "n_expect": float(n_expect), "drift_turns": drift,
                "f_out_hz": float(f_out), "f_inj_hz": float(f_inj)}


def outward(start):
    """Codes in the order the rule tries them: start, start-1, start+1, start-2, ..."""
    order = [start]
    for d in range(1, 16):
        for c in (start - d, start + d):
            if c in CODES:
                order.append(c)
    return order


def trim_pick(matches, kept=None):
    """Pick the trim code; matches(code) -> bool runs one lock test.

    With the pump tristated the ring runs at exactly twice the target. A code matches when one
    lock test passes: the count of the I clock over the window equals the target's, and the
    quadrant of the divider against the ring makes no full turn (a free-running divider near the
    target beats and must not match). From the kept code, else the middle code 8, the rule tests
    outward until a code matches; from there it bisects to the lowest and the highest matching
    code (the matching codes are taken as contiguous) and takes the centre, rounded down.

    Returns (code, tested): the centre of the matching run and the codes tested in order,
    or (None, tested) when no code matches (calibration failure).
    """
    tested = []
    seen = {}

    def test(code):
        if code not in seen:
            seen[code] = bool(matches(code))
            tested.append(code)
        return seen[code]

    first = None
    for code in outward(MIDDLE if kept is None else kept):
        if test(code):
            first = code
            break
    if first is None:
        return None, tested

    def edge(step):
        """Bisect from the first match to the last matching code in one direction."""
        inside = first
        outside = min(CODES) - 1 if step < 0 else max(CODES) + 1
        for c in range(first + step, outside, step):   # a failure already seen bounds it
            if c in seen and not seen[c]:
                outside = c
                break
        while abs(outside - inside) > 1:
            mid = (inside + outside) // 2
            if test(mid):
                inside = mid
            else:
                outside = mid
        return inside

    low, high = edge(-1), edge(+1)
    return (low + high) // 2, tested


class Guessed:
    """The rule's lock tests with fewer runs: matches(code) for trim_pick, from run(code) -> bool
    (one lock test) and a guess (low, high) of the matching run's ends, either end None.

    The rule takes the matching codes as one contiguous run, and so does this: a code between two
    matching codes matches, and a code beyond a failing one, seen from a matching one, fails.
    Where a question is not settled so, the guess picks the run: on the low side, for a code at or
    above the guessed lowest match, that guessed code; below it, the code just under the guess
    (the high side alike). A run that does not settle the question moves the guess one code the
    way the run showed, and after GUESS_RUNS such runs on a side the code asked is run itself. The
    rule's first question, asked before any code has matched, is settled the same way where it lies
    between the guessed ends: both ends are run (the edges need them anyway), and the code between
    them matches once both do; where an end fails, the code asked is run itself. The rule's answer,
    its questions and their number are what they would be with every question run; only the runs
    are fewer with a right guess, and at most 2 GUESS_RUNS more with a wrong one.
    """

    def __init__(self, run, guess=(None, None)):
        for g in guess:
            if g is not None and g not in CODES:
                raise ValueError(f"guess {guess}: an end is not a trim code")
        if len(guess) != 2 or None not in guess and guess[0] > guess[1]:
            raise ValueError(f"guess {guess}: not (low, high)")
        self.run_test = run
        self.guess = {"low": guess[0], "high": guess[1]}
        self.spent = {"low": 0, "high": 0}
        self.ok = {}
        self.first_asked = False

    def run(self, code):
        self.ok[code] = bool(self.run_test(code))
        return self.ok[code]

    def known(self, code):
        """The answer for code if a run gave it or the contiguous run settles it, else None."""
        if code in self.ok:
            return self.ok[code]
        hits = [c for c, v in self.ok.items() if v]
        if not hits:
            return None
        lo, hi = min(hits), max(hits)
        if lo <= code <= hi:
            return True
        if any(not v and (code <= c < lo or hi < c <= code) for c, v in self.ok.items()):
            return False
        return None

    def __call__(self, code):
        k = self.known(code)
        while k is None:
            hits = [c for c, v in self.ok.items() if v]
            if not hits:               # the rule's outward search for its first match
                if not self.first_ends(code):
                    return self.run(code)
                k = self.known(code)
                continue
            side = "low" if code < min(hits) else "high"
            g, step = self.guess[side], (-1 if side == "low" else 1)
            if g is None or self.spent[side] >= GUESS_RUNS:
                return self.run(code)
            # the guessed end if it would settle the code asked, else the code just past it
            t = g if (code - g) * step <= 0 else g + step
            if t not in CODES or self.known(t) is not None:
                return self.run(code)
            self.spent[side] += 1
            ok = self.run(t)
            if ok and t == g + step:   # the end lies further out than guessed
                self.guess[side] = g + step
            elif not ok and t == g:    # it lies further in
                self.guess[side] = g - step
            k = self.known(code)
        return k

    def first_ends(self, code):
        """For the rule's first question, once: run the guessed ends where code lies between
        them, low end first, stopping at a failed end (the guess then moves one code in). Returns
        whether it ran any."""
        lo, hi = self.guess["low"], self.guess["high"]
        if self.first_asked or lo is None or hi is None or not lo <= code <= hi:
            return False
        self.first_asked = True
        ran = False
        for side, g, step in (("low", lo, -1), ("high", hi, 1)):
            if g in self.ok:
                if not self.ok[g]:
                    break
                continue
            self.spent[side] += 1
            ran = True
            if not self.run(g):
                self.guess[side] = g - step
                break
        return ran


if __name__ == "__main__":
    # every contiguous run of matching codes: the rule finds its centre; runs that hold the
    # middle code (the design case, R3) take at most MAX_TESTS tests
    worst = 0
    for a in range(16):
        for b in range(a, 16):
            code, tested = trim_pick(lambda c: a <= c <= b)
            assert code == (a + b) // 2, (a, b, code)
            if a <= MIDDLE <= b:
                worst = max(worst, len(tested))
    assert trim_pick(lambda c: False)[0] is None
    assert worst <= MAX_TESTS
    print(f"worst_tests = {worst}")
