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
| dummy on `on` | a copy of the tap's input on `op`: 7 × 7 µm MIM into dxi, 0.35 × 70 µm xhigh_po from dx1, inverters nfet 0.42/0.15 with pfet 1.26/0.15, then 0.42/0.84, on vreg; since the tap's power-down, MDS (nfet 1.26/0.15, gate on vreg) in series with the first NMOS and MDX (pfet 0.42/0.15, off) on dx1, copies of the tap's MSX and MPX | the ring has no vdd, so the copy runs on vreg; its first PMOS is 1.26 µm, not the tap's 0.84, so that on is loaded as the tap loads op: 4.20–4.39 fF against 4.25–4.38 fF at 640–800 MHz, vreg 0.85–1.2 V, tt; 4.67–4.89 against 4.59–4.75 at ss; 3.75–3.94 against 3.98–4.06 at ff (scratch `build/work/tapB/adm/run2.py C 0.42 1.26`); it draws 5.7 µA from vreg (tt, 1.0 V, 800 MHz); the 1/0.15 inverter it replaces loaded 1.78–2.09 fF. The loss is not matched (about 2–4 µS against 5.4–6.5 µS) |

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
--corner C -j 1 --out build/work/tapB/ring_C`, on f9b996c, both temperatures):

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

## Bench cost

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

Under signoff (`signoff sim signoff/foyl.toml ring --corner tt -j 2`, on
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

### The step (R37)

The main run's 20 ps step was 25.8 steps a cycle on band 7 at 1.2 V at ff −40 °C (1938.7 MHz),
31 at tt and 38.5 at ss −40 °C, short of the kit notes' 50 a cycle for a frequency. Each point's
step is now 50 a cycle of its frequency as the bands above it at the same vctrl foretell: the
bands run from the top down, and the ratio of a band to the one below grows down the bands (at
ff −40 °C and 1.2 V, 1.09 from band 7 to 6 and 1.40 from band 1 to 0), so f(k+1)²/f(k+2) is at or
above band k's frequency (1.5 % above it for band 5 at ff −40 °C, 1.2 V). The ratio is taken at
most 1.5, the strength ratio of band 1 over band 0 (the largest of two adjacent bands); band 6
takes f(7), and band 7 starts at the old 20 ps. Every measured point is checked against the
step of the run that measured it: one under 50 a cycle is run again at 51 a cycle of what it
measured, twice at most, and a point still short fails (f = −1, which fails the band rows). Band 7
at 1.2 V is the one run again at every corner (its 20 ps run is the look). The bench prints
`ring_steps_min` (the fewest steps a cycle of any measured point) and `ring_step_reruns`. The
slow run keeps its step (100 a cycle of the band above at 0.8 V, 50 to 250 ps), under the same
check. The 0.8 V points below band 7 now run at coarser steps than 20 ps (band 0 at ff −40 °C at
98 ps, band 5 at ss −40 °C at 115 ps), which is what pays for the finer top; they move by 0.11 %
or less (below).

The known answers (the ring bench's test, on the ideal ring of 100 + 50 k MHz) add
`ring_steps_min` 50.7937 = 50 · 400² / (450 · 350) (band 5 foretold at 355.6 MHz, run at 350) and
one point run again (band 7 at 1.2 V, 1012.5 MHz, 49.4 a cycle at 20 ps); with the dead band 5,
51.0 (band 7 after its second run); and a broken input, band 3 at three times its frequency
(750 MHz against the 257 MHz that bands 4 and 5 foretell): four points run again (band 7 at
1.2 V, band 3 at both, band 1 at 1.2 V, where band 3 makes the ratio 3.75 and the 1.5 limit
holds it), every frequency exact.

`signoff sim signoff/foyl.toml ring --corner C --at temp=T -j 1`, 2026-12-24, the two cores of
this task's share; before is 76074ed's deck, after the step above (the ff −40 °C and ss 125 °C
"after" columns ran the deck without the 1.5 limit, which binds at no point there: the largest
f(k+2)/f(k+1) is 1.28):

| figure | ff −40 °C before | after | ss 125 °C before | after | ss −40 °C before | after |
|---|---|---|---|---|---|---|
| f_low_mhz | 189.624 | 189.473 (−0.080 %) | 101.458 | 101.458 | 53.5253 | 53.5253 |
| f_high_mhz | 1938.67 | 1945.02 (+0.328 %) | 1118.33 | 1118.68 (+0.031 %) | 1298.68 | 1299.64 (+0.074 %) |
| overlap_pct | 114.049 | 114.08 | 111.918 | 111.666 | 386.067 | 385.506 |
| ring_p800_mw | 1.03355 | 1.03311 (−0.043 %) | 1.02821 | 1.02792 (−0.028 %) | 0.866867 | 0.866443 (−0.049 %) |
| ring_steps_min | | 50.632 | | 50.637 | | 50.646 |
| CPU s (cpu_seconds.txt) | 152.63 | 147.06 | 151.20 | 141.92 | 232.61 | 230.84 |

Band by band at ff −40 °C, the 1.2 V frequencies of bands 2–7 rise 0.01–0.33 % (the finer step,
the truer figure; band 7 most); those on steps coarser than 20 ps fall: bands 0–6 at 0.8 V by
0.02–0.11 %, bands 0 and 1 at 1.2 V (557 and 783 MHz) by 0.09 and 0.04 %; band 7 at 0.8 V, on
the same 20 ps, is the same to the digit. kvco moves up to +0.50 % (band 7). Powers move 0.06 %
or less but for band 0 at 0.8 V, 0.173117 → 0.174715 mW (+0.92 %, its step near 100 ps); no row
reads them. At ss 125 °C the slow points (bands 0–1 at 0.8 V) and band 7 at 0.8 V are the same
to the digit, the other frequencies within 0.12 %, powers within 0.17 % (band 2 at 0.8 V),
overlap_pct −0.23 %. At ss −40 °C the slow points (bands 0–4 and 6 at 0.8 V) and band 7 at 0.8 V
are the same to the digit, the 1.2 V frequencies move −0.12 % (band 0) to +0.074 % (band 7), band 5
at 0.8 V −0.023 %. The final deck at ff −40 °C printed every figure as the run above to the digit
(142.22 CPU-s).

The other four corners on the final deck: tt −40 °C 116.657 / 1618.55 MHz / 192.554 %
(run A's f_high 1615.6), 182.44 CPU-s; ss −40 °C 53.5253 / 1299.64 / 385.506 (1298.7), 230.84 s;
tt 125 °C 148.798 / 1340.29 / 74.8373, 130.68 s; ff 125 °C 209.894 / 1591.82 / 48.0352, 120.65 s;
ring_steps_min 50.64–50.81, one point run again at each. The six runs: 953.6 CPU-s, 15.9
CPU-minutes, against run A's 17.0 (cost notes, "Cost by bench and corner") and the share of 25.

## Calibration functions (benches/measure.py)

`ring_freq`, `band_search` (3 counts + 1 at the bias's vmid) and `lock_vctrl` (secant on ln f,
≤ 5 runs, 0.2 %). They have not been run yet in this cut; the first run is
`python3 benches/measure.py --corner tt --rate 400`.

**With the tap's and the converters' power-down** (ad1e13c; the dummy's two added devices;
`signoff sim signoff/foyl.toml ring --corner tt -j 1`, folder `/work/runs/standby/ring_tt`, tt
alone), against CI run Q (73a695f):

| tt, temp | f_low_mhz | f_high_mhz | overlap_pct | ring_p800_mw | CPU (s) |
|---|---|---|---|---|---|
| −40 °C, run Q / after | 116.657 / 116.657 | 1618.55 / 1618.64 | 192.55 / 192.55 | 0.9171 / 0.9170 | 126.2 / 140.4 |
| 125 °C, run Q / after | 148.798 / 148.828 | 1340.29 / 1340.38 | 74.84 / 74.83 | 1.1622 / 1.1619 | 91.0 / 93.4 |

The tap's input and the dummy moved by 0.047 and 0.017 fF at 800 MHz (docs/design/tap.md,
Power-down); ss and ff were not rerun.
