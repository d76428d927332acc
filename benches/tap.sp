* Foyl tap bench: the divider's quadrant against the ring (locked and slipping) and the tap's power
* Each tap's `in` is the ring's op, from a copy of the ring opened before its last stage, less its
* second stage, which only follows (ring_drive, build/netlist/ring_drive.spice from make netlists: the
* first stage's gates and the couplers load op and on; dropping the second moved tap_duty_pct by
* -0.05 points and tap_power_mw by -0.014 % at tt, and cut the CPU by a quarter), its last stage
* driven at p2 / n2 by an ideal sine
* 0..vreg (the ring's shape), since a locked pair needs a clock at exactly twice the divider's
* frequency: 800 MHz at vreg = 1.0 and 1.2 V, and 400 MHz at 0.8 V, where the ring cannot reach
* 800 MHz (band 7 makes about 410 MHz at ss, 530 at tt at 0.8 V). op and on carry their whole load as
* in the loop: the ring's next stage and couplers, the dummy on on, the tap on op, the divider's
* injection inverters (in ilfd_out) and 12 fF of route each (netlist/foyl_analog.spice).
* The divider's outputs come from a copy of its output stages (ilfd_out, benches/drivers.spice) whose
* input pairs take the ideal sines: each output vcm +- a sine of about 75 mV peak to peak a side (the
* least swing; ag = 16 mV a gate over the copy's gain of 2.27-2.37, scratch run at tt/ss/ff, vreg
* 1.0 V), their common mode from the copy's tail and loads (vreg - 0.13 V at 1.0 V) with the 2f
* ripple that the ring's drive puts on the tail; the gates' common mode vreg - 0.3 V carries a 2f
* ripple of 50 mV (assumed), Q 90 deg behind I.
* One driver, one divider copy and one tap a vreg, run as two cases in turn: locked (the pair at half
* the clock, I at 45 deg) judged over 40..100 ns, then slipping from tsw = 100 ns (the pair's phase
* runs on at fd + 40 MHz, continuous at the switch: one full turn in 25 ns, 36 deg a sample at 0.8 V
* and 18 deg at 1.0 and 1.2 V, so no sample can skip a quadrant) judged over 100..160 ns. Both cases
* had a driver and copy of their own, each settling 40 ns from the operating point; the clock, the
* driver's band and the copy's bias are the same in both, and the switch moves neither the copy's
* tails nor the tap's couplings (the pair's swing and common mode are unchanged), so the slipping
* case starts settled and its window keeps its 60 ns.
* The ring-driven divide-by-two points (tap_ratio) are the tap_ring bench (benches/tap_ring.sp), a
* deck of their own so that the two run side by side.
.include ../build/netlist/ring_drive.spice
.include $ROOT/benches/drivers.spice
.param fr=800e6 fd=400e6 ag=0.016 acm=0.05
.param fr1=400e6 fd1=200e6
* the slip, 40 MHz, as a parameter of its own: {fs-fd} inside a B source read about 4.4e14
.param fsl=40e6
.param v1=0.8 v2=1.0 v3=1.2 tsw=100n
Vd2 vd2 0 {vdd}
Vr1 vr1 0 {v1}
Vr2 vr2 0 {v2}
Vr3 vr3 0 {v3}
Vx vdx 0 {vdd}
* the drivers' and the divider copies' own vreg, apart from the taps' (tap_power)
Vrd1 vrd1 0 {v1}
Vrd2 vrd2 0 {v2}
Vrd3 vrd3 0 {v3}
* the ideal clock at the cut, p2 falling as op rises
Vp1 dp1 0 sin({v1/2} {-v1/2} {fr1})
Vn1 dn1 0 sin({v1/2} {v1/2} {fr1})
Vp2 dp2 0 sin({v2/2} {-v2/2} {fr})
Vn2 dn2 0 sin({v2/2} {v2/2} {fr})
Vp3 dp3 0 sin({v3/2} {-v3/2} {fr})
Vn3 dn3 0 sin({v3/2} {v3/2} {fr})
* the drivers: band 7 at 0.8 V (the one that reaches 400 MHz there at ss), band 5 at 1.0 V (the band the
* sequencer picks for 800 MHz at tt, vreg 1.00 V), band 2 at 1.2 V (ff's for 800 MHz, vreg 1.08 V):
* ports dp dn vreg b0 b1 b2 op on vss
XD1 dp1 dn1 vrd1 vdx vdx vdx in1 on1 0 ring_drive
XD2 dp2 dn2 vrd2 vdx 0 vdx in2 on2 0 ring_drive
XD3 dp3 dn3 vrd3 0 vdx 0 in3 on3 0 ring_drive
Cwi1 in1 0 12f
Cwo1 on1 0 12f
Cwi2 in2 0 12f
Cwo2 on2 0 12f
Cwi3 in3 0 12f
Cwo3 on3 0 12f
* the gates' common mode with its 2f ripple, one per vreg
Vcm1 cm1 0 sin({v1-0.3} {acm} {fr1})
Vcm2 cm2 0 sin({v2-0.3} {acm} {fr})
Vcm3 cm3 0 sin({v3-0.3} {acm} {fr})
* the pairs' gates: I at 45 deg, Q at -45 deg, a gate falling as its output rises; at fd until tsw
* (locked), then fd + 40 MHz (slipping) with the phase continuous
Bi1 gi1 cm1 V = {-ag}*sin(2*pi*({fd1}*time + {fsl}*max(time - {tsw}, 0)) + pi/4)
Bj1 gj1 cm1 V = {ag}*sin(2*pi*({fd1}*time + {fsl}*max(time - {tsw}, 0)) + pi/4)
Bq1 gq1 cm1 V = {-ag}*sin(2*pi*({fd1}*time + {fsl}*max(time - {tsw}, 0)) - pi/4)
Br1 gr1 cm1 V = {ag}*sin(2*pi*({fd1}*time + {fsl}*max(time - {tsw}, 0)) - pi/4)
Bi2 gi2 cm2 V = {-ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) + pi/4)
Bj2 gj2 cm2 V = {ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) + pi/4)
Bq2 gq2 cm2 V = {-ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) - pi/4)
Br2 gr2 cm2 V = {ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) - pi/4)
Bi3 gi3 cm3 V = {-ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) + pi/4)
Bj3 gj3 cm3 V = {ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) + pi/4)
Bq3 gq3 cm3 V = {-ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) - pi/4)
Br3 gr3 cm3 V = {ag}*sin(2*pi*({fd}*time + {fsl}*max(time - {tsw}, 0)) - pi/4)
* the divider copies, each on its driver's op / on: ports injp injn xip xin xqp xqn ip in qp qn vreg vdd vss ib
XO1 in1 on1 gi1 gj1 gq1 gr1 i1 j1 q1 r1 vrd1 vdx 0 b1 ilfd_out
XO2 in2 on2 gi2 gj2 gq2 gr2 i2 j2 q2 r2 vrd2 vdx 0 b2 ilfd_out
XO3 in3 on3 gi3 gj3 gq3 gr3 i3 j3 q3 r3 vrd3 vdx 0 b3 ilfd_out
* the divider's bias current, 10 uA each (the bias block's ib_ilfd)
XIb1 b1 vdx 0 ibias
XIb2 b2 vdx 0 ibias
XIb3 b3 vdx 0 ibias
* 8 fF of route on each divider output (netlist/foyl_analog.spice)
Ci1 i1 0 8f
Cj1 j1 0 8f
Cq1 q1 0 8f
Cr1 r1 0 8f
Ci2 i2 0 8f
Cj2 j2 0 8f
Cq2 q2 0 8f
Cr2 r2 0 8f
Ci3 i3 0 8f
Cj3 j3 0 8f
Cq3 q3 0 8f
Cr3 r3 0 8f

* the taps: the one at 1.0 V on vd2 and vr2 (tap_power), the others on vdx
XT1 in1 i1 j1 q1 r1 0 vr1 vdx 0 out1 a01 a11 tap
XT2 in2 i2 j2 q2 r2 0 vr2 vd2 0 out2 a02 a12 tap
XT3 in3 i3 j3 q3 r3 0 vr3 vdx 0 out3 a03 a13 tap
* out: psdiv's mux input (mux_in) and 21 fF of route (netlist/foyl_analog.spice)
C1 out1 0 21f
C2 out2 0 21f
C3 out3 0 21f
XM1 out1 vdx 0 mux_in
XM2 out2 vdx 0 mux_in
XM3 out3 vdx 0 mux_in

* at most 9.5 ps a step, as the tap_ring bench (the step was set there for its fastest point; the
* same here keeps the figures). 160 ns: the locked case judged over 40..100 ns, since the divider
* copies' tail gates are AC-coupled (RB 21 kOhm into about 1.6 pF, tau about 34 ns) and the tap's
* input too (about 40 ns), each starting from the operating point with its drive held (at ss the
* quadrant still stepped at 21.4 ns, locked, and twice back at 23.8-23.9 ns, slipping, both at
* 1.0 V, when judged from 20 ns: docs/failures.md, tap bench items on R43); the slipping case over
* 100..160 ns. Each window keeps its 60 ns.
.tran 10p 160n 0 9.5p
.options method=trap
* Figures:
*   quadrant_steady = 1 when q1 q0 hold still from 40 to 100 ns in all three locked cases
*   quadrant_turns  = 1 when, in all three slipping cases, the quadrant steps one bit at a time, always the same
*                     way round, six steps or more over 100..160 ns (a Gray count going round, one and a half turns)
*   tap_duty_pct_v08, tap_duty_pct (1.0 V), tap_duty_pct_v12: out's high share of 40..100 ns, locked cases
*   slip_turn_ns: one turn at 0.8 V (25 expected); tap_power_mw: vreg = 1.0 V, locked, 800 MHz (the lock
*   point), (I(vdd) + I(vreg)) * vdd over 40..100 ns, the vreg current being drawn from vdd through the
*   regulator's pass device
.control
set num_threads=1
run
* vdd from the supply node: {vdd} is not read inside .control under signoff
let vsup = v(vd2)
let vs = vsup[0]
let th = vs/2
let n = length(time)
* locked: each bit's span over 40..100 ns, on the vectors (no meas to fail)
let tw = (time gt 40n) * (time le 100n)
let st = 1
foreach k 1 2 3
  let y0 = v(a0$k)
  let y1 = v(a1$k)
  let s0 = vecmax(y0*tw) - vecmin(y0*tw + vs*(tw eq 0))
  let s1 = vecmax(y1*tw) - vecmin(y1*tw + vs*(tw eq 0))
  let st = st * (s0 lt th) * (s1 lt th)
end
* the locked code at 0.8 V, at 100 ns (the last point of the locked window)
let y0 = v(a01)
let y1 = v(a11)
let m = mean(time le 100n)*n - 1
let q0l1 = (y0[m] gt th)*2 + (y1[m] gt th)
echo "quadrant_locked_gray_v08 = $&q0l1"
* slipping: the quadrant's position p = 2*Q + (I xor Q), from the digitised bits over 100..160 ns; each
* step of p (mod 4) must be +1 in every case, or -1 in every case (one bit at a time, always the same way
* round), six steps at least. Vector counts cannot fail, so a broken case prints 0, never nothing. Only
* steps between points after 100 ns count: the locked case's code is where the count starts from.
let tw = time[0,n-2] gt 100n
let tu = 1
let slipns = 0
foreach k 1 2 3
  let x0 = v(a0$k) gt th
  let x1 = v(a1$k) gt th
  let ps = 2*x1 + abs(x0 - x1)
  let dp = ps[1,n-1] - ps[0,n-2]
  let dp = (dp + 4*(dp lt 0)) * tw
  let c1 = mean(dp eq 1)*length(dp)
  let c3 = mean(dp eq 3)*length(dp)
  let c2 = mean(dp eq 2)*length(dp)
  let tu = tu * (((c1 ge 6)*(c3 eq 0) + (c3 ge 6)*(c1 eq 0)) * (c2 eq 0))
  if $k eq 1
*   one turn (four steps) in ns, at vreg = 0.8 V, from the first and last step; 0 when it did not step
    let tch = time[1,n-1] * ((dp gt 0) * tw)
    let tfa = vecmax(tch)
    let tfb = vecmin(tch + 1*((tch eq 0)))
    let nch = c1 + c2 + c3
    if nch gt 1
      let slipns = (tfa - tfb)/(nch - 1)*4*1e9
    end
  end
end
* duty of out at each vreg as its high share of 40..100 ns
let tq = (time[1,n-1] gt 40n) * (time[1,n-1] le 100n)
let dt = (time[1,n-1] - time[0,n-2]) * tq
let y = v(out1) gt th
let duty08 = mean(y[0,n-2]*dt)/mean(dt)*100
let y = v(out2) gt th
let duty = mean(y[0,n-2]*dt)/mean(dt)*100
let y = v(out3) gt th
let duty12 = mean(y[0,n-2]*dt)/mean(dt)*100
meas tran id avg i(vd2) from=40n to=100n
meas tran ir avg i(vr2) from=40n to=100n
let pw = -(id + ir)*vs*1e3
echo "quadrant_steady = $&st"
echo "quadrant_turns = $&tu"
echo "slip_turn_ns = $&slipns"
echo "tap_duty_pct = $&duty"
echo "tap_duty_pct_v08 = $&duty08"
echo "tap_duty_pct_v12 = $&duty12"
echo "tap_power_mw = $&pw"
* the run's own CPU accounting, read by benches/core_minutes.py: ngspice's user + system time
* from /proc/<its pid>/stat into cpu_seconds.txt in the run folder (rusage's analysis time is
* wall time in this OpenMP build); noglob keeps awk's braces, and awk writes the file, since
* ngspice takes a '>' on its command line for its own output
rusage time
set noglob
shell awk -v hz=`getconf CLK_TCK` -v f=/proc/$$/stat -v c=ngspice -v w=cpu_seconds -v o=cpu_seconds.txt "BEGIN { getline s < f; n = split(s, a); if (n < 17 || index(a[2], c) != 2) exit 1; print w, (a[14] + a[15]) / hz > o }"
unset noglob
.endc
.end
