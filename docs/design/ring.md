# ring: pseudo-differential three-stage ring with eight bands

Ports: `vreg b0 b1 b2 op on vss` (xschem/ring.sch, symbol xschem/ring.sym).

## Topology

Two three-inverter rings (p1 → p2 → op → p1 and n1 → n2 → on → n1) on vreg, held in antiphase by
back-to-back coupling inverters between p1/n1, p2/n2 and op/on. Every ring inverter is a base of
3 units plus three switched fingers of 1.5, 3 and 6 units (band = 4·b2 + 2·b1 + b0, band 0 slowest,
band 7 fastest, strength 3 + 1.5·band units, so monotonic). A finger is a tristate leg: an NMOS
switch to vss gated by b_k (at vdd, above vreg) and a PMOS switch to vreg gated by the complement
bb_k, made on vreg by three small inverters inside the cell. op and on are rail to rail on vreg;
`on` carries a copy of the tap's clock input on `op` (round 4), so the two outputs see the same
load (the divider's two tails are equal).

## Sizes and why

| device | size | reason |
|---|---|---|
| base NMOS | nfet_01v8_lvt 3 × 0.6/0.15 | lvt: at vreg = 0.8 V a standard-Vt device barely conducts (failure 1) |
| base PMOS | pfet_01v8_lvt 3 × 1.6/0.35 | ~2.7 × the NMOS width for equal edges; 0.35 is the lvt PMOS minimum |
| finger NMOS/PMOS | 0.9/0.15 and 2.4/0.35, ×1, ×2, ×4 | 1.5 units a bit: band 7 is 4.5 × band 0 in strength |
| NMOS switches | nfet_01v8 1.8/0.15 | gate at vdd: low on-resistance at minimum length |
| PMOS switches | pfet_01v8_lvt 4.8/0.35 | twice the finger: their Vgs is only vreg |
| couplers | lvt 0.6/0.15 and 1.6/0.35 | one third of the band 0 base: antiphase without latching |
| dummy on `on` | a copy of the tap's input on `op`: 7 × 7 µm MIM into dxi, 0.35 × 70 µm xhigh_po from dx1, inverters nfet 0.42/0.15 with pfet 1.26/0.15, then 0.42/0.84, on vreg | the ring has no vdd, so the copy runs on vreg; its first PMOS is 1.26 µm, not the tap's 0.84, so that on is loaded as the tap loads op: 4.20–4.39 fF against 4.25–4.38 fF at 640–800 MHz, vreg 0.85–1.2 V, tt; 4.67–4.89 against 4.59–4.75 at ss; 3.75–3.94 against 3.98–4.06 at ff (scratch `build/work/tapB/adm/run2.py C 0.42 1.26`); it draws 5.7 µA from vreg (tt, 1.0 V, 800 MHz); the 1/0.15 inverter it replaces loaded 1.78–2.09 fF. The loss is not matched (about 2–4 µS against 5.4–6.5 µS) |

**Notes in the schematic.** Every note beside a device now states what is drawn: L = 0.15 for the
NMOS and 0.35 (the lvt minimum) for the PMOS, fingers in base units (1.5, 3, 6), the base PMOS
2.7× the NMOS width (W/L 1.14×), couplers one third of the base, the wire loads' stub count
against the gates each net drives. The devices are unchanged (the netlist exported before and
after is the same line for line).

**Length.** The ring uses L = 0.15 (NMOS) and 0.35 (lvt PMOS minimum), not twice the minimum:
with L = 0.3 the band 7 frequency at vctrl = 1.0 V was 666 MHz at ss 125 °C (scratch sweep with an
ideal vreg, `build/work/ring/explore.py`), so speed did not allow it. Flicker noise is the price;
the noise model should take it from `.noise` of this sizing.

## First-cut figures (ring bench, on the schematic)

`signoff sim signoff/foyl.toml ring --corner <c>` (benches/ring.sp: bias, reg, ring, ilfd at trim 8
with both cml2cmos; the tap as 3 fF/1 fF/1 fF placeholders on op/ip/qp because tap.spice did not
exist yet). tt and ss ran with the final bench; ff ran with the previous revision of the same
bench, which measured the same way but had no slow-point rerun.

| corner, temp | f_low_mhz (≤ 640) | f_high_mhz (≥ 800) | overlap_pct (≥ 10) | ring power at 800 MHz |
|---|---|---|---|---|
| tt −40 °C | 131.2 | 1747 | 188 | 0.86 mW |
| tt 125 °C | 187.4 | 1458 | 57.8 | 1.11 mW |
| ss −40 °C | 62.2 | 1410 | 368 | 0.79 mW |
| ss 125 °C | 121.8 | 1211 | 96.6 | 0.93 mW |
| ff −40 °C | 213.7 | 2093 | 110 | 1.00 mW |
| ff 125 °C | 276.3 | 1754 | 29.7 | 1.29 mW |

With the round-2 regulator (R5) and the round-3 tap, `signoff sim signoff/foyl.toml ring --corner
C --at temp=125` gave at ff: f_low 220.8 MHz, f_high 1630 MHz, overlap 45.6 %; at ss: 101.3,
1114 MHz, 112 % (every band row met; the other points not rerun).

**With the round-4 tap and the ring's dummy copying its input** (`signoff sim signoff/foyl.toml ring
--corner C -j 1 --out build/work/tapB/ring_C`, on branch h-tap at f9b996c, both temperatures):

| corner, temp | f_low_mhz (≤ 640) | f_high_mhz (≥ 800) | overlap_pct (≥ 10) | ring_p800_mw |
|---|---|---|---|---|
| tt −40 °C | 115.9 | 1614 | 196 | 0.92 |
| tt 125 °C | 152.8 | 1351 | 72.3 | 1.15 |
| ss −40 °C | 52.1 | 1275 | 391 | 0.89 |
| ss 125 °C | 101.4 | 1112 | 112 | 1.04 |
| ff −40 °C | 192.0 | 1966 | 116 | 1.01 |
| ff 125 °C | 220.7 | 1628 | 45.6 | 1.28 |

Every band row is met. Against the round-3 tap with the 1/0.15 dummy (above): f_high at ss 125 °C
1114 → 1112 MHz and at ff 125 °C 1630 → 1628 MHz, f_low and overlap the same to 0.1 MHz and 0.4 %;
the other four points were not run before, so they have no comparison here. The six runs took
79–231 s of CPU each.

Ring power is the ring's current through the pass device times vdd, interpolated to 800 MHz in the
band whose 800 MHz point is nearest vmid; at tt it is 0.86–1.11 mW, against the 2 mW budget.

Measured gain per band, kvco_b<k>_mhz_per_v = (f(1.2 V) − f(0.8 V))/0.4 V:

| band | ss −40 | ss 125 | ff −40 | ff 125 |
|---|---|---|---|---|
| 0 | 889 | 537 | 995 | 541 |
| 1 | 1233 | 762 | 1416 | 781 |
| 2 | 1559 | 1019 | 1812 | 1020 |
| 3 | 1865 | 1240 | 2182 | 1251 |
| 4 | 2153 | 1438 | 2521 | 1469 |
| 5 | 2423 | 1620 | 2832 | 1670 |
| 6 | 2676 | 1807 | 3115 | 1852 |
| 7 | 2911 | 1960 | 3373 | 2019 |

The ring runs near threshold at the bottom of the window, so f rises about 2.5–6 × from 0.8 to
1.2 V and the gain is large (0.5–3.4 GHz/V), steeper at low temperature. These are averages over
the window; the slope at the lock point is larger than at 0.8 V. The loop designer should take
Kvco at the lock point from `benches/measure.py` (two `ring_freq` runs around `lock_vctrl`), and
remember that an extracted ring runs at 0.45–0.8 of this schematic.

## Bench cost (issue 13)

The bench's 16 points are unchanged; what changed is how long each one runs, and the slow points'
step. Each run is stopped (ngspice `stop when time > t`, then `resume`) every 2 ns from 30 ns
and ends once the 14 rises of a 12-cycle measure lie after 22 ns, or at 40 ns as before: the
waveform up to that time is the 40 ns run's but for the time points a stop adds, so these
figures stay within 0.001 % in frequency and 0.03 % in power. A
0.8 V point with fewer than 4 rises in 22–40 ns goes on a slow run as before (settle to 150 ns,
up to 12 cycles), which now ends once its 14 rises are in, at a step of 100 a cycle of the band
above at 0.8 V (a faster band, so at least 100 a cycle of this one; 50 to 250 ps, where it was
50 ps). The bands run from the top down: a band whose 0.8 V point is 166.7 MHz or slower (6 ns or
more a period) leaves every band below it fewer than 4 rises in 22–40 ns, so those start on the
slow run without the 40 ns try. A slow point measured early instead (2 cycles after 22 ns) was
up to 0.63 % off: docs/failures.md, ring item 10.

CPU time (`/usr/bin/time` user seconds of one ngspice run of the deck with run H's header and
cells and signoff's start-up file, the run's `run.sp` byte for byte as signoff writes it; the
machine shared by four workers, so within about 15 %):

| point | before (run H's deck) | after | f_low_mhz before / after | f_high_mhz | overlap_pct |
|---|---|---|---|---|---|
| tt −40 °C | 278 s | 195 s | 123.571 / 123.576 | 1690.02 / 1690.02 | 191.411 / 191.41 |
| ss −40 °C (the slowest) | 328 s | 224 s | 57.087 / 57.0853 | 1363.13 / 1363.14 | 382.529 / 382.565 |

Under signoff (`signoff sim signoff/foyl.toml ring --corner tt -j 2`, on branch c-blocks at
4f4937a, the same `run.sp` as above): rows met; tt −40 °C f_low 123.576, f_high 1690.02, overlap
191.41; tt 125 °C 154.725, 1388.57, 73.9903 MHz/MHz/% (run H: 154.725, 1388.53, 73.9898); every
figure within 0.027 % of run H's; ngspice's Total analysis time 196 and 186 s (run H's, eight
runs at once on 8 cores: 313 and 289 s). `tests/test_ring_bench.py` runs the deck's `.control`
block on an ideal ring (bands of 100 + 50 k MHz, so the slow run with and without its 40 ns try
and the band at the edge are all taken) and on one with a dead band.

Over all 16 points and both runs, every band frequency is within 0.012 % of run H's and every
power within 0.03 % (ring_p800_mw 0.888899 → 0.888825 mW at tt −40 °C, 0.816971 → 0.816927 at
ss −40 °C). Run H took 31.4 CPU-minutes for the six points, 5.2 a run; the cut is about 30 %, so
about 3.6 a run against the 1.5 asked: unmet. What is left is the settle: 22 ns at 20 ps for
every point (50 steps a cycle at 1 GHz; design review R19 found a 50 ps step against 25 ps moved
the I clock 0.25 %), and 150 ns for each slow point, whose period still drifts 0.4 % between
100 and 220 ns at ss −40 °C in band 0 (a scratch 300 ns run of that point at 50 ps).

## Calibration functions (benches/measure.py)

`ring_freq`, `band_search` (3 counts + 1 at the bias's vmid) and `lock_vctrl` (secant on ln f,
≤ 5 runs, 0.2 %). They have not been run yet in this cut; the first run is
`python3 benches/measure.py --corner tt --rate 400`.
