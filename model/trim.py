"""The sequencer's divider-trim rule (architecture, start-up step 4; design review R1, R3).

With the pump tristated the ring runs at exactly twice the target. A code matches when one lock
test passes: the count of the I clock over the window equals the target's, and the quadrant of
the divider against the ring makes no full turn (a free-running divider near the target beats
and must not match). From the kept code, else the middle code 8, the rule tests outward until a
code matches; from there it bisects to the lowest and the highest matching code (the matching
codes are taken as contiguous) and takes the centre, rounded down.
"""

CODES = range(16)
MIDDLE = 8
MAX_TESTS = 9  # design review R3: at most 9 counts of 0.9 us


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
