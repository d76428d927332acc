# Foyl cal bench: the cases, each closing the sequencer's loops around the plant.
import json
import os
import random
import sys

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

sys.path.insert(0, os.path.join(os.environ["FOYL_ROOT"], "model"))
from trim import trim_pick  # noqa: E402  the bench's copy of the trim rule

from cal_report import SPREAD, spread_name  # noqa: E402
from plant import BAND_STEP, F_REF, HALF_REF_PS, VMID, Plant  # noqa: E402

SEED = 20261222
ST_BAND, ST_TRIM, ST_CLOSE, ST_LOCKED, ST_FAIL = 3, 6, 8, 9, 10
A_CTRL, A_OVR, A_STATUS = 0x0, 0x4, 0x8
STANDBY, BYPASS, RECAL = 4, 8, 16   # A_CTRL bits above the rate
US = 1_000_000   # ps
DEBUG = os.environ.get("CAL_DEBUG") == "1"
TRACE = os.environ.get("CAL_TRACE") == "1"


CURRENT = {}


def record(case, ok, why, lock_us=None, rate=False):
    # first_fb_ps: fb's first edge against the nearest ref rise after each psdiv release (S4)
    first = CURRENT["plant"].first_err if "plant" in CURRENT else []
    with open(os.environ["CAL_RESULTS"], "a") as f:
        f.write(json.dumps({"case": case, "ok": bool(ok), "why": why, "lock_us": lock_us,
                            "rate": rate, "first_fb_ps": first,
                            "info": CURRENT.get("info", {})}) + "\n")


async def apb_write(dut, addr, data):
    """One APB write, three pclk cycles; pslverr as the access phase ends (1: refused)."""
    await FallingEdge(dut.pclk)
    dut.paddr.value, dut.pwdata.value, dut.pwrite.value, dut.psel.value = addr, data, 1, 1
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    err = int(dut.pslverr.value)
    await FallingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    return err


async def apb_read(dut, addr):
    await FallingEdge(dut.pclk)
    dut.paddr.value, dut.pwrite.value, dut.psel.value = addr, 0, 1
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    v = int(dut.prdata.value)
    await FallingEdge(dut.pclk)
    dut.psel.value, dut.penable.value = 0, 0
    return v


def status(v):
    return {"lock": v & 1, "lol": (v >> 1) & 1, "slip": (v >> 2) & 1, "lor": (v >> 3) & 1,
            "lor_st": (v >> 4) & 1, "cal_fail": (v >> 5) & 1, "band": (v >> 6) & 7,
            "trim": (v >> 9) & 15, "state": (v >> 13) & 15}


class Judge:
    """Watches the logic against the plant's truth every 12.5 ns."""

    def __init__(self, dut, plant):
        self.dut, self.plant = dut, plant
        self.t_lock = None
        self.errors = []
        self.trim_tests = []
        self.states = set()
        self.bad_lock = self.bad_en = None
        self.state_trace = []     # (ref cycle, state) at each change
        self.f_trim = None        # ring / 2 while the trim runs: the rule's lock tests see it
        self.trim_seen = 0        # the sequencer's record of the codes tested and passed
        self.trim_pass = 0

    def err(self, msg):
        if msg not in self.errors:
            self.errors.append(msg)

    async def run(self):
        d, seq = self.dut, self.dut.u_logic.u_seq
        prev_ws = 0
        while True:
            await Timer(HALF_REF_PS, "ps")
            t = get_sim_time("ps")
            lock, en_o, byp = int(d.lock.value), int(d.en_o.value), int(d.byp.value)
            st = int(seq.st.value)
            if DEBUG and st not in self.states or (DEBUG and st != getattr(self, "last_st", None)):
                p = self.plant
                self.dut._log.info(f"state {st} band {p.band} trim {p.trim} v1 {p.v1:.3f} "
                                   f"f_in {p.f_in/1e6:.2f} div_locked {p.div_locked} q {p.q} "
                                   f"slip {self.dut.u_logic.u_lock.slip_r.value} "
                                   f"seen {self.dut.u_logic.u_lock.seen_r.value} "
                                   f"pass {getattr(seq, 'pass').value} "
                                   f"tests {self.trim_tests}")
            if st != getattr(self, "last_st", None):
                self.state_trace.append((t // (2 * HALF_REF_PS), st))
            self.last_st = st
            self.states.add(st)
            if st == ST_TRIM:
                if self.f_trim is None:
                    self.f_trim = self.plant.f_in
                self.trim_seen = int(seq.seen.value)
                self.trim_pass = int(getattr(seq, "pass").value)   # "pass" is a Python keyword
            truth = self.plant.true_locked()
            if lock and self.t_lock is None:
                self.t_lock = t
            # a lock claim, or the PLL's clock on the outputs, with the plant unlocked for 1 us
            if lock and not truth:
                self.bad_lock = t if self.bad_lock is None else self.bad_lock
                if t - self.bad_lock > US:
                    self.err("lock claimed with the plant unlocked")
            else:
                self.bad_lock = None
            if en_o and not byp and not truth:
                self.bad_en = t if self.bad_en is None else self.bad_en
                if t - self.bad_en > US:
                    self.err("outputs on with the plant unlocked")
            else:
                self.bad_en = None
            ws = int(seq.win_start.value)
            if ws and not prev_ws and st == ST_TRIM:
                self.trim_tests.append(int(seq.tcode.value))
            prev_ws = ws

    async def watch_byp(self):
        while True:
            await ValueChange(self.dut.byp)
            if int(self.dut.en_o.value):
                self.err("byp switched with the outputs on")


async def start(dut, rate=2, ref_on=True, **plant_kw):
    """Power-up with every flop unknown, reset, then the plant and the judge."""
    plant = Plant(dut, seed=SEED, **plant_kw)
    CURRENT["plant"] = plant
    CURRENT["info"] = {}
    if TRACE:
        plant.trace = []
    plant.ref_on = ref_on
    dut.rst_n.value = 0
    dut.psel.value = dut.penable.value = dut.pwrite.value = 0
    dut.late.value = dut.miss.value = dut.fb.value = dut.q0.value = dut.q1.value = 0
    dut.ref_clk.value = 0
    dut.tap_o.value = 0
    await Timer(200_000, "ps")
    judge = Judge(dut, plant)
    CURRENT["judge"] = judge
    cocotb.start_soon(plant.run((8 + rate) * F_REF))
    cocotb.start_soon(judge.run())
    cocotb.start_soon(judge.watch_byp())
    await Timer(100_000, "ps")
    dut.rst_n.value = 1
    t0 = get_sim_time("ps")
    CURRENT["t0"] = t0
    await Timer(100_000, "ps")                  # the register block's reset release
    if rate != 2:
        await apb_write(dut, A_CTRL, rate)
    return plant, judge, t0


async def wait_for(cond, limit_us, step_ps=25_000):
    """Polls cond every step up to limit_us of simulated time; True when it held."""
    for _ in range(int(limit_us * US / step_ps)):
        if cond():
            return True
        await Timer(step_ps, "ps")
    return cond()


def locked(dut):
    return lambda: int(dut.lock.value) == 1


async def lock_time(dut, judge, limit_us):
    """Sim time of the lock flag's rise, or None within limit_us."""
    if not await wait_for(locked(dut), limit_us):
        return None
    if judge.t_lock is None:
        judge.t_lock = get_sim_time("ps")
    return judge.t_lock


async def lock_after(dut, judge, t1, why, key, most_us, no_lock, late, drop=False):
    """us from t1 to the lock flag's rise (with drop, after it has dropped), kept as info[key];
    None with no lock within 40 us. A miss, or a lock later than most_us, goes into why."""
    if drop:
        if not await wait_for(lambda: int(dut.lock.value) == 0, 2, step_ps=HALF_REF_PS):
            why += ["lock flag not dropped", no_lock]
            return None
        judge.t_lock = None
    if await lock_time(dut, judge, 40) is None:
        why.append(no_lock)
        return None
    dt = (judge.t_lock - t1) / US
    CURRENT["info"][key] = round(dt, 3)
    if dt > most_us:
        why.append(late.format(dt))
    return dt


def best_band(plant, target):
    """Bands whose ring at vmid is within a band step and a count of twice the target."""
    ok = []
    for b in range(8):
        f = plant.ring_freq(b, VMID) / 2
        if abs(f / target - 1) <= (BAND_STEP - 1) / 2 + 1.5 / 32:
            ok.append(b)
    return ok


BEAT_MUST_FAIL = 3e6   # a code beating this fast crosses five quadrant edges in any window


def check_trim(plant, judge, target, kept, why):
    """The trim against model/trim.py and against the plant.

    The rule: model/trim.py fed with the sequencer's own lock-test results must test the same
    codes in the same order and pick the same code. The tests: each code the plant locks at
    ring / 2 as the trim saw it (the filter held after step 3) must pass; each beating at
    BEAT_MUST_FAIL or more must fail; one beating slower lies within the test's resolution
    (logic notes) and may go either way."""
    res = {c: bool(judge.trim_pass >> c & 1) for c in range(16) if judge.trim_seen >> c & 1}
    asked = []

    def rtl_result(c):
        if c not in res:
            asked.append(c)
            return False
        return res[c]

    code, tested = trim_pick(rtl_result, kept)
    if asked:
        why.append(f"model/trim.py asks for codes {asked} the sequencer did not test")
    if plant.trim != code or judge.trim_tests != tested:
        why.append(f"trim {plant.trim} after {judge.trim_tests}; model/trim.py on the same "
                   f"results picks {code} after {tested}")
    f = judge.f_trim if judge.f_trim is not None else target
    for c, ok in sorted(res.items()):
        b = plant.beat(c, f)
        if b == 0.0 and not ok:
            why.append(f"code {c} locks but was refused")
        if b >= BEAT_MUST_FAIL and ok:
            why.append(f"code {c} beats at {b / 1e6:.2f} MHz but was accepted")
    CURRENT["info"]["rule_pick_static"] = trim_pick(lambda c: plant.div_locks(c, f), kept)[0]


async def lock_from_reset(dut, name, rate, plant_kw, rate_case=True):
    plant, judge, t0 = await start(dut, rate=rate, **plant_kw)
    target = (8 + rate) * F_REF
    got = await lock_time(dut, judge, 40)
    why = []
    lock_us = None
    if not got:
        why.append("no lock within 40 us")
    else:
        lock_us = (judge.t_lock - t0) / US
        await Timer(3 * US, "ps")
        if not plant.true_locked():
            why.append("plant not locked 3 us after the lock flag")
        CURRENT["info"].update(band=plant.band, trim=plant.trim, trim_tests=judge.trim_tests)
        check_trim(plant, judge, target, None, why)
        if plant.band not in best_band(plant, target):
            why.append(f"band {plant.band} not nearest the target at vmid")
        s = status(await apb_read(dut, A_STATUS))
        if not s["lock"] or s["band"] != plant.band or s["trim"] != plant.trim or s["cal_fail"]:
            why.append(f"status {s}")
        if not int(dut.en_o.value):
            why.append("outputs not enabled at lock")
    why += judge.errors
    return plant, judge, t0, lock_us, why


async def finish(name, why, lock_us=None, rate=False):
    ok = not why
    record(name, ok, "; ".join(why) if why else "ok", lock_us, rate)
    assert ok, "; ".join(why)


# ---- each rate from reset (lock_us is the worst of these) ----
RATE_CASES = {
    "rate_320": (0, {}),
    "rate_360": (1, {}),
    "rate_400": (2, {}),
    "rate_320_slow": (0, {"ring_scale": 0.8, "div_scale": 0.85}),
    "rate_400_fast": (2, {"ring_scale": 1.25, "div_scale": 1.2}),
}
for _s, _ring, _div in SPREAD:
    RATE_CASES[spread_name(_s, _ring, _div)] = (_s, {"ring_scale": _ring, "div_scale": _div})


def write_trace(name, plant, judge):
    """With CAL_TRACE=1: vctrl, ring / 2 and the sequencer's state, for the start-up plot."""
    path = os.path.join(os.path.dirname(os.environ["CAL_RESULTS"]), f"trace_{name}.csv")
    states = dict(judge.state_trace)
    with open(path, "w") as f:
        f.write("t_us,vctrl,f_in_mhz,state\n")
        st = 0
        for t, v, fi in plant.trace:
            st = states.get(t // (2 * HALF_REF_PS), st)
            if t >= CURRENT["t0"]:
                f.write(f"{(t - CURRENT['t0']) / US:.4f},{v:.5f},{fi / 1e6:.3f},{st}\n")


def make_rate_case(name, rate, kw):
    async def case(dut):
        _, _, _, lock_us, why = await lock_from_reset(dut, name, rate, kw)
        if TRACE:
            write_trace(name, CURRENT["plant"], CURRENT["judge"])
        if lock_us is not None and lock_us > 25:
            why.append(f"lock at {lock_us:.2f} us")
        await finish(name, why, lock_us, rate=True)
    case.__name__ = case.__qualname__ = "test_" + name
    return cocotb.test()(case)


for _n, (_r, _kw) in RATE_CASES.items():
    globals()["test_" + _n] = make_rate_case(_n, _r, _kw)


async def ends_in_cal_fail(dut, name, plant_kw, limit_us=60):
    plant, judge, t0 = await start(dut, rate=2, **plant_kw)
    seq = dut.u_logic.u_seq
    why = []
    if not await wait_for(lambda: int(seq.st.value) == ST_FAIL, limit_us):
        why.append(f"no cal_fail within {limit_us} us (state {int(seq.st.value)})")
    else:
        CURRENT["info"]["cal_fail_us"] = round((get_sim_time("ps") - t0) / US, 3)
        CURRENT["info"]["trim_tests"] = judge.trim_tests
    await Timer(2 * US, "ps")
    if judge.t_lock is not None:
        why.append(f"lock claimed at {(judge.t_lock - t0) / US:.2f} us")
    if int(dut.en_o.value):
        why.append("outputs not gated")
    if ST_CLOSE in judge.states:
        why.append("a trim code was accepted though none locks the divider")
    s = status(await apb_read(dut, A_STATUS))
    if not s["cal_fail"] or s["lock"]:
        why.append(f"status {s}")
    return why + judge.errors


def cal_fail_case(name, plant_kw):
    async def case(dut):
        await finish(name, await ends_in_cal_fail(dut, name, plant_kw))
    case.__name__ = case.__qualname__ = "test_" + name
    return cocotb.test()(case)


# every code free-runs 2x the middle: 536 MHz and up at code 15, beyond 400 MHz + 18 %
test_no_code_locks = cal_fail_case("no_code_locks", {"div_scale": 2.0})
# codes 4 and 5 free-run 3.2 % and 0.75 % from 400 MHz: their counts match W +- 1,
# and only the quadrant's turn refuses them (S2)
test_no_injection = cal_fail_case("no_injection", {"inject": False})
# the ring cannot run below 2.5 % over twice the target: fb leads by under 3 % (R9)
test_stuck_fast = cal_fail_case("stuck_fast", {"ring_floor": 1.025 * 2 * 400e6})


@cocotb.test()
async def test_no_ref_at_reset(dut):
    plant, judge, t0 = await start(dut, rate=2, ref_on=False)
    why = []
    await Timer(5 * US, "ps")
    s = status(await apb_read(dut, A_STATUS))
    if not (s["lor"] and s["lor_st"]) or s["lock"]:
        why.append(f"no loss of reference seen with no ref at reset: {s}")
    for sig in ("pd", "en_cp", "en_o", "rst_div", "lock"):
        if not getattr(dut, sig).value.is_resolvable:
            why.append(f"{sig} unknown with no ref")
    if int(dut.en_cp.value) or int(dut.en_o.value):
        why.append("pump or outputs on with no ref")
    plant.ref_on = True
    await lock_after(dut, judge, get_sim_time("ps"), why, "ref_to_lock_us", 25,
                     "no lock after the ref came", "lock {:.2f} us after the ref came")
    s = status(await apb_read(dut, A_STATUS))
    if s["lor"] or not s["lor_st"]:
        why.append(f"status after the ref came {s}")
    await finish("no_ref_at_reset", why + judge.errors)


async def lose_ref(dut, plant, judge, rng, off_us, why):
    await Timer(rng.randrange(0, 2 * HALF_REF_PS), "ps")       # a random phase of ref
    plant.ref_on = False
    t_off = get_sim_time("ps")
    seen = await wait_for(lambda: int(dut.en_cp.value) == 0 and int(dut.lock.value) == 0, 0.5,
                          step_ps=10_000)
    if not seen:
        why.append("pump or lock flag still on 0.5 us after the ref stopped")
    st_lor = False
    for _ in range(10):                          # status within 1 us, read every 100 ns
        await Timer(100_000, "ps")
        s = status(await apb_read(dut, A_STATUS))
        if s["lor"]:
            st_lor = True
            break
    if not st_lor:
        why.append(f"loss of reference not in status within 1 us: {s}")
    await Timer(int(off_us * US) - (get_sim_time("ps") - t_off), "ps")
    plant.next_tick = get_sim_time("ps") + rng.randrange(1, 2 * HALF_REF_PS)  # back at random
    plant.ref_on = True


def after_lock(name, rate=2, **plant_kw):
    """A case that locks from reset, then runs its scenario (not when the lock failed); the
    judge's errors since the lock join the scenario's own."""
    def wrap(scenario):
        async def case(dut):
            plant, judge, _, lock_us, why = await lock_from_reset(dut, name, rate, plant_kw,
                                                                   rate_case=False)
            if lock_us is not None:
                await scenario(dut, plant, judge, why)
            await finish(name, why + [e for e in judge.errors if e not in why])
        case.__name__ = case.__qualname__ = "test_" + name
        return cocotb.test()(case)
    return wrap


@after_lock("ref_lost_locked")
async def test_ref_lost_locked(dut, plant, judge, why):
    codes = plant.band, plant.trim
    await lose_ref(dut, plant, judge, random.Random(SEED + 1), 3, why)
    t1 = get_sim_time("ps")
    judge.t_lock = None
    if (await lock_after(dut, judge, t1, why, "relock_us", 15, "no lock after the ref returned",
                         "relock {:.2f} us after the ref returned") is not None
            and (plant.band, plant.trim) != codes):
        why.append("codes changed on a plain re-close")


@after_lock("ref_lost_standby")
async def test_ref_lost_standby(dut, plant, judge, why):
    codes = plant.band, plant.trim
    await apb_write(dut, A_CTRL, 2 | STANDBY)
    await Timer(US, "ps")
    if not int(dut.pd.value):
        why.append("standby did not power the analog off")
    await lose_ref(dut, plant, judge, random.Random(SEED + 2), 2, why)
    await Timer(US, "ps")
    judge.t_lock = None
    await apb_write(dut, A_CTRL, 2)
    if (await lock_after(dut, judge, get_sim_time("ps"), why, "wake_us", 15, "no lock after wake",
                         "wake to lock {:.2f} us") is not None
            and (plant.band, plant.trim) != codes):
        why.append("kept codes not used on wake")


@after_lock("standby_wake", rate=1)
async def test_standby_wake(dut, plant, judge, why):
    codes = plant.band, plant.trim
    await apb_write(dut, A_CTRL, 1 | STANDBY)
    await Timer(3 * US, "ps")
    if not int(dut.pd.value) or int(dut.en_o.value) or int(dut.lock.value):
        why.append("standby: analog on, outputs on or lock claimed")
    judge.t_lock = None
    judge.states.clear()
    await apb_write(dut, A_CTRL, 1)
    if await lock_after(dut, judge, get_sim_time("ps"), why, "wake_us", 15, "no lock after wake",
                        "wake to lock {:.2f} us") is not None:
        if (plant.band, plant.trim) != codes:
            why.append("kept codes not used on wake")
        if ST_BAND in judge.states or ST_TRIM in judge.states:
            why.append("wake searched again")


@after_lock("slip")
async def test_slip(dut, plant, judge, why):
    await Timer(2 * US, "ps")
    old = plant.trim
    plant.div_scale *= 1.2        # the divider drifts 20 % up: its code no longer locks (R10)
    t1 = get_sim_time("ps")
    judge.trim_tests = []
    judge.f_trim = None
    dt = await lock_after(dut, judge, t1, why, "slip_to_lock_us", 25, "no lock after the slip",
                          "slip to lock {:.2f} us", drop=True)
    s = status(await apb_read(dut, A_STATUS))
    if not s["slip"]:
        why.append(f"no slip in status: {s}")
    if dt is not None:
        await Timer(US, "ps")
        if not plant.true_locked():
            why.append("plant not locked 1 us after the lock flag")
        CURRENT["info"]["trim_before_after"] = [old, plant.trim]
        check_trim(plant, judge, 400e6, old, why)


@cocotb.test()
async def test_wide_range(dut):
    # a divider that locks +-40 %: 14 codes match, and the rule still takes at most 9 counts (R3)
    plant, judge, _, lock_us, why = await lock_from_reset(dut, "wide_range", 2,
                                                           {"lock_range": 0.40}, rate_case=False)
    CURRENT["info"]["trim_counts"] = len(judge.trim_tests)
    if len(judge.trim_tests) > 9:
        why.append(f"{len(judge.trim_tests)} trim counts")
    if lock_us is not None and lock_us > 25:
        why.append(f"lock at {lock_us:.2f} us")
    await finish("wide_range", why)


@after_lock("rate_change")
async def test_rate_change(dut, plant, judge, why):
    judge.trim_tests = []
    t1 = get_sim_time("ps")
    await apb_write(dut, A_CTRL, 0)
    plant.target = 320e6
    if await lock_after(dut, judge, t1, why, "rate_write_to_lock_us", 25,
                        "no lock at the new rate", "rate write to lock {:.2f} us",
                        drop=True) is not None:
        if plant.s != 0:
            why.append(f"S = {plant.s} at 320 MHz")
        await Timer(2 * US, "ps")
        if not plant.true_locked():
            why.append("plant not locked at 320 MHz")


@after_lock("bypass")
async def test_bypass(dut, plant, judge, why):
    await apb_write(dut, A_CTRL, 2 | BYPASS)
    await Timer(500_000, "ps")
    if not (int(dut.byp.value) and int(dut.en_o.value)):
        why.append("bypass: byp or en_o not set")
    await apb_write(dut, A_CTRL, 2)
    await Timer(500_000, "ps")
    if int(dut.byp.value) or not int(dut.en_o.value):
        why.append("bypass left: byp still set or outputs off")


@after_lock("overrides")
async def test_overrides(dut, plant, judge, why):
    band = plant.band
    trim = 6                        # a locking code other than the rule's pick
    ovr = (1 << 3 | band) | (1 << 8 | trim << 4) | (1 << 11 | 2 << 9) | (1 << 14 | 2 << 12)
    await apb_write(dut, A_OVR, ovr)
    judge.states.clear()
    t1 = get_sim_time("ps")
    await apb_write(dut, A_CTRL, 2 | RECAL)
    if await lock_after(dut, judge, t1, why, "recal_to_lock_us", 25, "no lock with overrides",
                        "recalibrate to lock {:.2f} us", drop=True) is not None:
        if (plant.band, plant.trim, plant.cpi, plant.s) != (band, trim, 2, 2):
            why.append(f"outputs {plant.band, plant.trim, plant.cpi, plant.s} "
                       f"not the overrides {band, trim, 2, 2}")
        if ST_BAND in judge.states or ST_TRIM in judge.states:
            why.append("a search ran under its override")


@after_lock("loss_of_lock")
async def test_loss_of_lock(dut, plant, judge, why):
    # the pump dies and the filter leaks (20 us): the ring drifts, late rises, lock is lost;
    # status keeps it, and the loop stays closed (no recalibration starts)
    plant.pump_dead = True
    t1 = get_sim_time("ps")
    if not await wait_for(lambda: int(dut.lock.value) == 0, 2, step_ps=HALF_REF_PS):
        why.append("lock flag still up 2 us after the pump died")
        return
    CURRENT["info"]["lol_after_us"] = round((get_sim_time("ps") - t1) / US, 3)
    await Timer(100_000, "ps")             # status crosses into pclk
    s = status(await apb_read(dut, A_STATUS))
    if not s["lol"] or s["lock"]:
        why.append(f"status {s}")
    if int(dut.u_logic.u_seq.st.value) != ST_LOCKED or not int(dut.en_cp.value):
        why.append("the loop did not stay closed")
    await apb_write(dut, A_STATUS, 2)      # clear the sticky bit
    if status(await apb_read(dut, A_STATUS))["lol"]:
        why.append("sticky loss of lock not cleared by writing 1")


@after_lock("wake_after_drift")
async def test_wake_after_drift(dut, plant, judge, why):
    # the divider drifts 20 % up while in standby: the kept trim no longer locks, so the wake
    # must find it (a slip at lock, or no lock within 15 us and a full calibration) and lock
    old = plant.trim
    await apb_write(dut, A_CTRL, 2 | STANDBY)
    await Timer(2 * US, "ps")
    plant.div_scale *= 1.2
    judge.t_lock = None
    await apb_write(dut, A_CTRL, 2)
    t1 = get_sim_time("ps")
    if not await wait_for(lambda: judge.t_lock is not None and plant.true_locked(), 60):
        why.append("no lock after the wake")
        return
    await Timer(2 * US, "ps")
    CURRENT["info"]["wake_to_lock_us"] = round((judge.t_lock - t1) / US, 3)
    CURRENT["info"]["trim_before_after"] = [old, plant.trim]
    if not plant.true_locked() or not int(dut.lock.value):
        why.append("not locked 2 us after the lock flag")
    if plant.trim == old:
        why.append("the trim was not found again")


@after_lock("override_s_undefined")
async def test_override_s_undefined(dut, plant, judge, why):
    # S = 3 is no rate: an override of it is refused as a rate of 3 is, and changes nothing;
    # the recalibrate after it locks at 400 MHz with S = 2
    before = await apb_read(dut, A_OVR)
    if await apb_write(dut, A_OVR, 1 << 14 | 3 << 12) != 1:
        why.append("override of S = 3 not refused (no pslverr)")
    after = await apb_read(dut, A_OVR)
    if after != before:
        why.append(f"OVR {after:#x} after the refused write, {before:#x} before")
    t1 = get_sim_time("ps")
    await apb_write(dut, A_CTRL, 2 | RECAL)
    if await lock_after(dut, judge, t1, why, "recal_to_lock_us", 25, "no lock after recalibrate",
                        "recalibrate to lock {:.2f} us", drop=True) is not None:
        await Timer(2 * US, "ps")
        if plant.s != 2 or not plant.true_locked():
            why.append(f"S = {plant.s}, ring / 2 at {plant.f_in / 1e6:.1f} MHz, "
                       f"plant locked {plant.true_locked()} at 400 MHz")


@after_lock("refused_ctrl")
async def test_refused_ctrl(dut, plant, judge, why):
    # a CTRL write with rate 3 is refused whole: its standby, bypass and recalibrate change
    # nothing, so the loop stays locked with the outputs on
    if await apb_write(dut, A_CTRL, 3 | STANDBY | BYPASS | RECAL) != 1:
        why.append("CTRL write of rate 3 not refused (no pslverr)")
    ctrl = await apb_read(dut, A_CTRL)
    if ctrl != 2:
        why.append(f"CTRL reads {ctrl:#x} after the refused write, not 0x2")
    if not await wait_for(lambda: not (int(dut.lock.value) and int(dut.en_o.value)
                                       and not int(dut.pd.value) and not int(dut.byp.value)), 3):
        return
    why.append(f"after the refused write: lock {int(dut.lock.value)}, en_o {int(dut.en_o.value)}, "
               f"pd {int(dut.pd.value)}, byp {int(dut.byp.value)}")


RECAL_PAIRS = 10


@after_lock("recal_pairs")
async def test_recal_pairs(dut, plant, judge, why):
    # two recalibrate writes 30 ns apart (back to back on the bus), at each phase of pclk
    # against ref in turn: each pair starts a calibration (the lock flag drops) that locks again
    started = 0
    for k in range(RECAL_PAIRS):
        for _ in range(k):
            await FallingEdge(dut.pclk)
        await apb_write(dut, A_CTRL, 2 | RECAL)
        await apb_write(dut, A_CTRL, 2 | RECAL)
        judge.t_lock = None
        if not await wait_for(lambda: int(dut.lock.value) == 0, 1, step_ps=HALF_REF_PS):
            continue
        started += 1
        if not await wait_for(lambda: int(dut.lock.value) == 1 and plant.true_locked(), 30):
            why.append(f"pair {k}: no lock within 30 us of the writes")
            break
    CURRENT["info"]["pairs_started"] = started
    if started != RECAL_PAIRS:
        why.append(f"{RECAL_PAIRS - started} of {RECAL_PAIRS} recalibrate pairs started nothing")


async def full_cal_after_wake(dut, plant, judge, why, ctrl_standby, after_ps=None, ctrl=2 | RECAL):
    """Standby written as ctrl_standby, a wake, and ctrl written after_ps after the wake (None:
    nothing): the wake must calibrate in full (a band search) and lock at the rate written."""
    await apb_write(dut, A_CTRL, ctrl_standby)
    await Timer(2 * US, "ps")
    judge.t_lock = None
    judge.states.clear()
    t1 = get_sim_time("ps")
    await apb_write(dut, A_CTRL, 2)
    if after_ps is not None:
        await Timer(after_ps, "ps")
        await apb_write(dut, A_CTRL, ctrl)
        plant.target = (8 + (ctrl & 3)) * F_REF
    if await lock_after(dut, judge, t1, why, "wake_to_lock_us", 25, "no lock after the wake",
                        "wake to lock {:.2f} us") is not None:
        if ST_BAND not in judge.states:
            why.append("the write was dropped: the wake locked on the kept codes, no search")
        await Timer(2 * US, "ps")
        if not plant.true_locked() or plant.s != plant.target / F_REF - 8:
            why.append(f"S = {plant.s}, plant locked {plant.true_locked()} "
                       f"at {plant.target / 1e6:.0f} MHz")


@after_lock("recal_in_wake_bias")
async def test_recal_in_wake_bias(dut, plant, judge, why):
    # a recalibrate written 0.3 us after a wake, in its bias wait, is still a full calibration
    await full_cal_after_wake(dut, plant, judge, why, 2 | STANDBY, 300_000)


@after_lock("rate_in_wake_bias")
async def test_rate_in_wake_bias(dut, plant, judge, why):
    # a rate written 0.3 us after a wake, in its bias wait: a full calibration at the new rate
    await full_cal_after_wake(dut, plant, judge, why, 2 | STANDBY, 300_000, ctrl=0)


@after_lock("recal_with_standby")
async def test_recal_with_standby(dut, plant, judge, why):
    # a recalibrate written with standby: the wake calibrates in full
    await full_cal_after_wake(dut, plant, judge, why, 2 | STANDBY | RECAL)
