# Foyl trim rule bench: foyl_seq alone against model/trim.py, every run of matching codes.
import json
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

sys.path.insert(0, os.path.join(os.environ["FOYL_ROOT"], "model"))
from trim import trim_pick  # noqa: E402  the bench's copy of the trim rule

W = 32
ST_TRIM, ST_LOCKED, ST_FAIL = 6, 9, 10
OVR_BAND4 = 1 << 3 | 4       # band forced: no band search, straight to steps 3-5


class Responder:
    """The rest of the logic and the plant, reduced to what the sequencer asks: psdiv's hold
    comes back two cycles later, every step-3 and step-5 loop locks, and a trim count is W for
    a code in the matching run and W + 5 for any other, W cycles after the window starts."""

    def __init__(self, dut):
        self.dut = dut
        self.run = (None, None)
        self.tested = []
        self.hold = [1, 1]
        self.win_end = None

    async def go(self):
        d = self.dut
        cycle = 0
        while True:
            await RisingEdge(d.ref_clk)
            cycle += 1
            self.hold.append(int(d.div_hold.value))
            d.held_r.value = self.hold.pop(0)
            d.cnt_valid.value = 0
            if self.win_end == cycle:
                code = int(d.tcode.value)
                a, b = self.run
                d.count.value = W if (a is not None and a <= code <= b) else W + 5
                d.cnt_valid.value = 1
                self.win_end = None
            if int(d.win_start.value):
                if int(d.st.value) == ST_TRIM:
                    self.tested.append(int(d.tcode.value))
                self.win_end = cycle + W


@cocotb.test()
async def test_trim_rule(dut):
    cocotb.start_soon(Clock(dut.ref_clk, 25, "ns").start())
    d = dut
    d.ref_rst_n.value = 0
    d.rate_r.value, d.standby_r.value, d.bypass_r.value, d.recal_r.value = 2, 0, 0, 0
    d.ovr_r.value, d.lor_r.value = OVR_BAND4, 0
    d.locked.value, d.lol.value, d.slip_r.value = 1, 0, 0
    d.cnt_valid.value, d.count.value, d.held_r.value = 0, 0, 1
    for _ in range(3):
        await RisingEdge(d.ref_clk)
    d.ref_rst_n.value = 1
    r = Responder(d)
    cocotb.start_soon(r.go())
    runs = [(a, b) for a in range(16) for b in range(a, 16)] + [(None, None)]
    kept = None
    errors = []
    worst = 0
    for n, run in enumerate(runs):
        r.run = run
        r.tested = []
        if n:
            d.recal_r.value = n & 1          # a recalibrate write: from step 1's preset wait
        st = None
        for _ in range(2000):                 # the longest search, 16 counts, is under 700 cycles
            await RisingEdge(d.ref_clk)
            st = int(d.st.value)
            if st in (ST_LOCKED, ST_FAIL) and r.tested:
                break
        a, b = run
        want, tested = trim_pick(lambda c: a is not None and a <= c <= b, kept)
        got = int(d.trim_reg.value) if st == ST_LOCKED else None
        if (got, r.tested) != (want, tested):
            errors.append(f"run {run} from {kept}: sequencer {got} after {r.tested}, "
                          f"model/trim.py {want} after {tested}")
        if a is not None and a <= 8 <= b and kept is None:
            worst = max(worst, len(tested))
        kept = got if st == ST_LOCKED else None   # a failed calibration keeps no code
        for _ in range(5):
            await RisingEdge(d.ref_clk)
    why = "; ".join(errors[:3]) + (f" (+{len(errors) - 3} more)" if len(errors) > 3 else "")
    with open(os.environ["CAL_RESULTS"], "a") as f:
        f.write(json.dumps({"case": "trim_rule", "ok": not errors, "why": why or "ok",
                            "lock_us": None, "rate": False, "first_fb_ps": [],
                            "info": {"runs": len(runs), "mismatches": len(errors)}}) + "\n")
    assert not errors, why
