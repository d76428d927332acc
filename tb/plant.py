# Foyl cal bench plant: regulator and ring, pump and filter, divider, tap and psdiv, event by event.
import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

F_REF = 40e6
HALF_REF_PS = 12500
VMID = 1.0            # architecture, control window: vmid = 1.0 V
KV = 2.5              # 1/V: ring gain (1/f)df/dv near the lock point (architecture, ring row)
F_RING0 = 720e6       # ring at vmid, between bands 3 and 4: the middle of 640-800 MHz (frequency plan)
BAND_STEP = 1.12      # band-to-band step 10-14 % (design review R1)
ICP_UNIT = 20e-6      # pump current x (0.75, 1, 1.25, 1.5) by i1 i0 (architecture, cp row)
ICP_SCALE = (0.75, 1.0, 1.25, 1.5)
R_LPF = 8e3           # architecture, lpf row: R about 8 kOhm, C1 about 45 pF, C2 near 0.7 pF
C1 = 45e-12
C2 = 0.7e-12
TAU_2 = R_LPF * C1 * C2 / (C1 + C2)   # the ripple's time constant, 5.5 ns
TAU_PRESET = 0.09e-6  # buffered preset: within 5 mV of vmid in 0.5 us from 0 V (R16)
TAU_OFF = 1e-6        # analog off: the filter discharges (a bench choice)
F_DIV0 = 360e6        # divider free-running between codes 7 and 8: the middle rate (architecture, ilfd row)
TRIM_STEP = 1.04      # free-running step a code, at most 4 % (design review R2); code 0 fastest
LOCK_RANGE = 0.18     # divider lock range, +-18 % in the plan (architecture, budgets: ilfd lock)
ADLER_STEP = 0.5e-9   # the divider's phase equation stepped finer than its locking time, 1/(2 pi 0.18 f)
FB_FIRST = 3          # psdiv's first fb edge 3 input cycles after rst_div falls (psdiv_first_fb row)
LATE_PS = 1000        # late: an up or dn pulse wider than 1 ns (architecture, pfd row)
Q_MIN_PS = 1000       # the quadrant is updated at most once a ns in a fast beat
RIPPLE_STEP_PS = 2000 # events at least every 2 ns while a pulse or its ripple on C2 lasts


def gray2(n):
    return (n ^ (n >> 1)) & 3


class Plant:
    """The analog loop around the logic; every figure above names its source."""

    def __init__(self, dut, ring_scale=1.0, div_scale=1.0, lock_range=LOCK_RANGE, inject=True,
                 ring_floor=None, seed=1):
        self.dut = dut
        self.ring_scale = ring_scale
        self.div_scale = div_scale
        self.lock_range = lock_range
        self.inject = inject
        self.ring_floor = ring_floor      # Hz: a ring that cannot run slower (plant stuck fast)
        self.seed = seed
        self.ref_on = True
        self.ref = 0
        self.t = 0
        self.next_tick = 0
        self.last_ref_rise = None
        # controls as last read from the logic
        self.pd, self.en_cp, self.preset, self.cpi = 1, 0, 0, 1
        self.band, self.trim, self.sel_tap, self.s, self.rst_div = 0, 8, 0, 2, 1
        # analog state
        self.v1 = 0.0          # C1 (behind R), V
        self.v2 = 0.0          # C2: vctrl itself, V
        self.pfd = 0           # +1 up, -1 dn, 0 none
        self.pulse_start = 0
        self.late = 0
        self.miss = 0
        self.phi_fb = 0.0      # psdiv output phase, cycles
        self.fb = 0
        self.phi_d = 0.0       # divider phase against ring / 2, cycles (Adler's equation)
        self.phi_0 = (seed * 0.137) % 1.0   # where the tap samples I and Q, a fixed offset
        self.dphi = 0.0        # d(phi_d)/dt, Hz
        self.q = 0
        self.phi_tap = 0.0     # tap (ring / 2) phase, cycles
        self.tap = 0
        self.good_run = 0      # fb edges in a row within 1 ns of ref, divider locked
        self.first_err = []    # ps from the nearest ref rise to fb's first edge after each release
        self.first_pending = False
        self.trace = None      # a list to fill with (ps, vctrl, ring / 2) at each ref half-cycle
        self.pump_dead = False # a fault case: the pump stops and the filter leaks
        self.tau_leak = 20e-6
        self.f_in = self.f_div = self.f_fb = 0.0
        self.div_locked = False
        self.recompute()

    # ---- the plant's equations ----
    def vctrl(self):
        return self.v2

    def icp(self):
        return ICP_UNIT * ICP_SCALE[self.cpi]

    def ring_freq(self, band, v):
        f = F_RING0 * self.ring_scale * BAND_STEP ** (band - 3.5) * math.exp(KV * (v - VMID))
        if self.ring_floor is not None:
            f = max(f, self.ring_floor)
        return f

    def div_free(self, code):
        return F_DIV0 * self.div_scale * TRIM_STEP ** (7.5 - code)

    def div_locks(self, code, f_in):
        f0 = self.div_free(code)
        return self.inject and abs(f_in / f0 - 1.0) <= self.lock_range

    def beat(self, code, f_in):
        """The divider's mean beat against ring / 2 at a code, Hz: 0 when it locks (Adler)."""
        f0 = self.div_free(code)
        lock = self.lock_range * f0 if self.inject else 0.0
        d = abs(f0 - f_in)
        return 0.0 if d <= lock else math.sqrt(d * d - lock * lock)

    def adler(self, phi):
        """Adler's equation of the injection-locked divider: d(phi)/dt, Hz."""
        f0 = self.div_free(self.trim)
        lock = self.lock_range * f0 if self.inject else 0.0
        return (f0 - self.f_in) - lock * math.sin(2 * math.pi * phi)

    def ratio(self):
        return 8 + self.s

    def recompute(self):
        if self.pd:
            self.f_in = self.f_div = self.f_fb = self.dphi = 0.0
            self.div_locked = False
            return
        self.f_in = self.ring_freq(self.band, self.vctrl()) / 2
        self.div_locked = self.div_locks(self.trim, self.f_in)
        self.dphi = self.adler(self.phi_d)
        self.f_div = self.f_in + self.dphi
        src = self.f_in if self.sel_tap else self.f_div
        self.f_fb = 0.0 if self.rst_div else src / self.ratio()

    def advance(self, dt_ps):
        dt = dt_ps * 1e-12
        if self.pd:
            k = math.exp(-dt / TAU_OFF)
            self.v1 *= k
            self.v2 *= k
        elif self.preset:
            k = math.exp(-dt / TAU_PRESET)
            self.v1 = VMID + (self.v1 - VMID) * k
            self.v2 = VMID + (self.v2 - VMID) * k
        elif self.pump_dead:
            k = math.exp(-dt / self.tau_leak)
            self.v1 *= k
            self.v2 *= k
        else:
            # the pump's current i into C2, and through R into C1: the charge grows as i t, and
            # the difference d = v2 - v1 settles to i tau / C2 with tau = R C1 C2 / (C1 + C2)
            i = self.pfd * self.icp() if (self.pfd and self.en_cp) else 0.0
            q = C1 * self.v1 + C2 * self.v2 + i * dt
            d_inf = i * TAU_2 / C2
            d = d_inf + (self.v2 - self.v1 - d_inf) * math.exp(-dt / TAU_2)
            self.v1 = (q - C2 * d) / (C1 + C2)
            self.v2 = self.v1 + d
        self.v1 = min(max(self.v1, 0.0), 1.8)
        self.v2 = min(max(self.v2, 0.0), 1.8)
        if self.pd:
            return
        # the divider's phase, stepped finer than its locking time; psdiv counts the divider
        # (ring / 2 plus the divider's slip) or the tap (ring / 2)
        n = 1 if abs(self.dphi) < 1e3 else max(1, int(math.ceil(dt / ADLER_STEP)))
        h = dt / n
        dphi_sum = 0.0
        for _ in range(n):
            step = self.adler(self.phi_d) * h
            self.phi_d += step
            dphi_sum += step
        self.phi_tap += self.f_in * dt
        if not self.rst_div:
            src = self.f_in * dt + (0.0 if self.sel_tap else dphi_sum)
            self.phi_fb += src / self.ratio()

    # ---- the detector ----
    def end_pulse(self):
        self.pfd = 0

    def ref_rise(self):
        self.last_ref_rise = self.t
        if not self.en_cp or self.pd:
            return
        if self.miss:
            self.miss = 0              # the next ref edge resets both and clears miss
            self.dut.miss.value = 0
            self.pfd = 0
        elif self.pfd == -1:
            self.end_pulse()
        elif self.pfd == 0:
            self.pfd = 1
            self.pulse_start = self.t

    def fb_rise(self):
        if self.last_ref_rise is not None:
            e = self.t - self.last_ref_rise
            e = e - 2 * HALF_REF_PS if e > HALF_REF_PS else e
            if self.first_pending:
                self.first_err.append(e)
                self.first_pending = False
            ok = (abs(e) < LATE_PS and self.div_locked and not self.sel_tap and self.en_cp
                  and self.ref_on and abs(self.f_in / self.target - 1) < 0.005)
            self.good_run = self.good_run + 1 if ok else 0
        if not self.en_cp or self.pd:
            return
        if self.pfd == 1:
            self.end_pulse()
        elif self.pfd == 0 and not self.miss:
            self.pfd = -1
            self.pulse_start = self.t
        elif self.pfd == -1:
            self.end_pulse()           # a second fb edge with no ref: the pump goes off at once
            self.miss = 1
            self.dut.miss.value = 1

    # ---- reading the logic's outputs ----
    def read_controls(self):
        d = self.dut
        pd = int(d.pd.value)
        en_cp = int(d.en_cp.value)
        rst_div = int(d.rst_div.value)
        self.preset = int(d.preset.value)
        self.cpi = int(d.i1.value) * 2 + int(d.i0.value)
        self.band = int(d.b2.value) * 4 + int(d.b1.value) * 2 + int(d.b0.value)
        self.trim = (int(d.t3.value) * 8 + int(d.t2.value) * 4 + int(d.t1.value) * 2
                     + int(d.t0.value))
        self.sel_tap = int(d.sel_tap.value)
        self.s = int(d.s1.value) * 2 + int(d.s0.value)
        if rst_div or pd or not en_cp:
            self.good_run = 0
        if en_cp == 0 or pd:
            self.pfd = 0
            self.miss = 0
            self.late = 0
            d.miss.value = 0
            d.late.value = 0
        self.en_cp = en_cp
        self.pd = pd
        self.set_rst_div(rst_div)

    def set_rst_div(self, rst_div):
        d = self.dut
        if rst_div and not self.rst_div:
            self.fb = 0
            d.fb.value = 0
        if self.rst_div and not rst_div:
            # psdiv starts on its input's next rising edge and rises FB_FIRST - 1 cycles later: the
            # tap, or the I clock, which is the tap moved by the divider's phase
            src = self.phi_tap + (0.0 if self.sel_tap else self.phi_d + self.phi_0)
            first = math.floor(src) + 1 + (FB_FIRST - 1)
            self.phi_fb = 1.0 - (first - src) / self.ratio()
            self.first_pending = True
        self.rst_div = rst_div
        if rst_div:
            self.phi_fb = 0.0
        if rst_div and not self.pd:
            self.good_run = 0

    def next_half(self, phi, f):
        """ps of the next half-cycle edge of a clock at phase phi (cycles) and f; None if stopped."""
        if not f > 0:
            return None
        nxt = math.floor(phi * 2 + 1e-9) / 2 + 0.5
        return self.t + max(1, int(math.ceil((nxt - phi) / f * 1e12)))

    def true_locked(self):
        return self.good_run >= 8

    # ---- the event loop ----
    async def run(self, target_hz):
        self.target = target_hz
        d = self.dut
        self.t = get_sim_time("ps")
        self.next_tick = self.t + HALF_REF_PS
        sample_at = None
        tap_sample = None      # rst_div is released on a tap edge (foyl_align): read it just after
        while True:
            evs = [self.next_tick]
            if sample_at is not None:
                evs.append(sample_at)
            if tap_sample is not None:
                evs.append(tap_sample)
            t_fb = self.next_half(self.phi_fb, self.f_fb)
            t_tap = self.next_half(self.phi_tap, self.f_in)
            evs += [t for t in (t_fb, t_tap) if t is not None]
            t_q = None
            beat = self.dphi
            if not self.pd and abs(beat) > 1e3:
                ph = (self.phi_d + self.phi_0) * 4
                nxt = math.floor(ph) + 1 if beat > 0 else math.ceil(ph) - 1
                t_q = self.t + max(Q_MIN_PS, int(math.ceil((nxt - ph) / 4 / beat * 1e12)))
                evs.append(t_q)
            if self.pfd or abs(self.v2 - self.v1) > 2e-3:
                evs.append(self.t + RIPPLE_STEP_PS)
            t_late = None
            if self.pfd and not self.late:
                t_late = max(self.t + 1, self.pulse_start + LATE_PS)
                evs.append(t_late)
            t_next = min(evs)
            await Timer(t_next - self.t, "ps")
            self.advance(t_next - self.t)
            self.t = t_next
            if sample_at is not None and t_next >= sample_at:
                sample_at = None
                self.read_controls()
                if self.trace is not None:
                    self.trace.append((self.t, self.v2, self.f_in))
                # late is cleared just after each ref rise, unless a pulse still holds it
                if self.late and self.last_ref_rise == self.t - 1 and not (
                        self.pfd and self.t - self.pulse_start >= LATE_PS):
                    self.late = 0
                    d.late.value = 0
            if t_next >= self.next_tick:
                self.next_tick += HALF_REF_PS
                if self.ref_on:
                    self.ref ^= 1
                    d.ref_clk.value = self.ref
                    if self.ref:
                        self.ref_rise()
                sample_at = self.t + 1
            if t_fb is not None and t_next == t_fb:
                self.phi_fb = round(self.phi_fb * 2) / 2
                self.fb = 1 if abs(self.phi_fb - round(self.phi_fb)) < 1e-6 else 0
                d.fb.value = self.fb
                if self.fb:
                    self.fb_rise()
            if t_tap is not None and t_next == t_tap:
                self.phi_tap = round(self.phi_tap * 2) / 2
                self.tap = 1 if abs(self.phi_tap - round(self.phi_tap)) < 1e-6 else 0
                d.tap_o.value = self.tap
                if self.tap:
                    tap_sample = self.t + 1
            if tap_sample is not None and t_next >= tap_sample:
                tap_sample = None
                self.set_rst_div(int(d.rst_div.value))
            if not self.pd:
                q = gray2(int(math.floor((self.phi_d + self.phi_0) * 4)) & 3)
                if q != self.q:
                    self.q = q
                    d.q1.value = q >> 1
                    d.q0.value = q & 1
            if t_late is not None and t_next == t_late and self.pfd:
                self.late = 1
                d.late.value = 1
            self.recompute()
