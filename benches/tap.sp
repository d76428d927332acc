* Foyl tap bench: ring/2 at vdd, and the quadrant of the divider against the ring
* quadrant cases: an ideal sine clock on `in` (0..vreg, the ring's shape), since a locked pair needs a
* clock at exactly twice the divider's frequency: 800 MHz at vreg = 1.0 and 1.2 V, and 400 MHz at
* 0.8 V, where the ring cannot reach 800 MHz (band 7 makes about 410 MHz at ss, 530 at tt at 0.8 V).
* The divider's outputs as differential pairs: ip/in_ and qp/qn each vcm +- a sine of 75 mV peak to peak
* a side (the least swing), common mode vreg - 0.3 V carrying a 2f ripple of 50 mV (assumed; the tap
* must reject it), Q 90 deg behind I. Each vreg has a locked pair (fd = half the clock, I at 45 deg) and
* a slipping pair (fd + 40 MHz: one full turn of phase in 25 ns, 36 deg a sample at 0.8 V and 18 deg
* at 1.0 and 1.2 V, so no sample can skip a quadrant).
.param fr=800e6 fd=400e6 fs=440e6 a=0.0375 acm=0.05
.param fr1=400e6 fd1=200e6 fs1=240e6
.param v1=0.8 v2=1.0 v3=1.2
Vd1 vd1 0 {vdd}
Vd2 vd2 0 {vdd}
Vd3 vd3 0 {vdd}
Vr1 vr1 0 {v1}
Vr2 vr2 0 {v2}
Vr3 vr3 0 {v3}
Vx vdx 0 {vdd}
Vin1 in1 0 sin({v1/2} {v1/2} {fr1})
Vin2 in2 0 sin({v2/2} {v2/2} {fr})
Vin3 in3 0 sin({v3/2} {v3/2} {fr})
* the divider's common mode with its 2f ripple, one per vreg
Vcm1 cm1 0 sin({v1-0.3} {acm} {fr1})
Vcm2 cm2 0 sin({v2-0.3} {acm} {fr})
Vcm3 cm3 0 sin({v3-0.3} {acm} {fr})
* locked pairs: I at 45 deg, Q at -45 deg; each output of a stage is the common mode -+ the sine
Vil1 il1 cm1 sin(0 {a} {fd1} 0 0 45)
Vjl1 jl1 cm1 sin(0 {-a} {fd1} 0 0 45)
Vql1 ql1 cm1 sin(0 {a} {fd1} 0 0 -45)
Vrl1 rl1 cm1 sin(0 {-a} {fd1} 0 0 -45)
Vil2 il2 cm2 sin(0 {a} {fd} 0 0 45)
Vjl2 jl2 cm2 sin(0 {-a} {fd} 0 0 45)
Vql2 ql2 cm2 sin(0 {a} {fd} 0 0 -45)
Vrl2 rl2 cm2 sin(0 {-a} {fd} 0 0 -45)
Vil3 il3 cm3 sin(0 {a} {fd} 0 0 45)
Vjl3 jl3 cm3 sin(0 {-a} {fd} 0 0 45)
Vql3 ql3 cm3 sin(0 {a} {fd} 0 0 -45)
Vrl3 rl3 cm3 sin(0 {-a} {fd} 0 0 -45)
* slipping pairs
Vis1 is1 cm1 sin(0 {a} {fs1} 0 0 45)
Vjs1 js1 cm1 sin(0 {-a} {fs1} 0 0 45)
Vqs1 qs1 cm1 sin(0 {a} {fs1} 0 0 -45)
Vrs1 rs1 cm1 sin(0 {-a} {fs1} 0 0 -45)
Vis2 is2 cm2 sin(0 {a} {fs} 0 0 45)
Vjs2 js2 cm2 sin(0 {-a} {fs} 0 0 45)
Vqs2 qs2 cm2 sin(0 {a} {fs} 0 0 -45)
Vrs2 rs2 cm2 sin(0 {-a} {fs} 0 0 -45)
Vis3 is3 cm3 sin(0 {a} {fs} 0 0 45)
Vjs3 js3 cm3 sin(0 {-a} {fs} 0 0 45)
Vqs3 qs3 cm3 sin(0 {a} {fs} 0 0 -45)
Vrs3 rs3 cm3 sin(0 {-a} {fs} 0 0 -45)

XL1 in1 il1 jl1 ql1 rl1 0 vr1 vdx 0 out1 a01 a11 tap
XL2 in2 il2 jl2 ql2 rl2 0 vr2 vd2 0 out2 a02 a12 tap
XL3 in3 il3 jl3 ql3 rl3 0 vr3 vdx 0 out3 a03 a13 tap
XS1 in1 is1 js1 qs1 rs1 0 vr1 vdx 0 os1 b01 b11 tap
XS2 in2 is2 js2 qs2 rs2 0 vr2 vdx 0 os2 b02 b12 tap
XS3 in3 is3 js3 qs3 rs3 0 vr3 vdx 0 os3 b03 b13 tap
* out: 21 fF of route and psdiv's mux
C1 out1 0 21f
C2 out2 0 21f
C3 out3 0 21f
C4 os1 0 21f
C5 os2 0 21f
C6 os3 0 21f

* tap_ratio: the tap's `in` is driven by the transistor ring (cell ring, on an ideal vreg source, 12 fF of
* route on op and on, as netlist/foyl_analog.spice), its real op (0..vreg, near-sinusoidal, a little
* overshoot), because that is all the tap ever sees: at vreg = 0.8, 1.0 and 1.2 V (the control window's
* ends and vmid) in band 0 (slowest) and band 7 (fastest), six points, so band search and the window's
* ends are covered. The ring here carries no ilfd, so it runs a little faster than in the product
* (the harder case for the divider). The ring is kicked on its inner nodes p1 and n1, so op starts from
* its own mid level and the tap's AC-coupled input starts settled. Each point: op's rising edges counted
* between out's first and last rising edge after 15 ns, over out's periods there (exactly 2 for a true
* divide-by-two, whatever the ring's drift as it starts); a point with fewer than 4 op or 3 out edges
* scores 0. tap_ratio is the worst point (farthest from 2). The ring's own frequency is printed per
* point (tap_fin_mhz_<k>). The tap's samplers sit on a fixed pair at mid level (ip = in_, qp = qn).
Vrr0 vrr0 0 0.8
XR0 vrr0 0 0 0 rop0 ron0 0 ring
Cop0 rop0 0 12f
Con0 ron0 0 12f
Vrp0 rip0 0 0.5
XT0 rop0 rip0 rip0 rip0 rip0 0 vrr0 vdx 0 rout0 r00 r10 tap
Cro0 rout0 0 21f
Vrr1 vrr1 0 0.8
XR1 vrr1 vdx vdx vdx rop1 ron1 0 ring
Cop1 rop1 0 12f
Con1 ron1 0 12f
Vrp1 rip1 0 0.5
XT1 rop1 rip1 rip1 rip1 rip1 0 vrr1 vdx 0 rout1 r01 r11 tap
Cro1 rout1 0 21f
Vrr2 vrr2 0 1.0
XR2 vrr2 0 0 0 rop2 ron2 0 ring
Cop2 rop2 0 12f
Con2 ron2 0 12f
Vrp2 rip2 0 0.7
XT2 rop2 rip2 rip2 rip2 rip2 0 vrr2 vdx 0 rout2 r02 r12 tap
Cro2 rout2 0 21f
Vrr3 vrr3 0 1.0
XR3 vrr3 vdx vdx vdx rop3 ron3 0 ring
Cop3 rop3 0 12f
Con3 ron3 0 12f
Vrp3 rip3 0 0.7
XT3 rop3 rip3 rip3 rip3 rip3 0 vrr3 vdx 0 rout3 r03 r13 tap
Cro3 rout3 0 21f
Vrr4 vrr4 0 1.2
XR4 vrr4 0 0 0 rop4 ron4 0 ring
Cop4 rop4 0 12f
Con4 ron4 0 12f
Vrp4 rip4 0 0.9
XT4 rop4 rip4 rip4 rip4 rip4 0 vrr4 vdx 0 rout4 r04 r14 tap
Cro4 rout4 0 21f
Vrr5 vrr5 0 1.2
XR5 vrr5 vdx vdx vdx rop5 ron5 0 ring
Cop5 rop5 0 12f
Con5 ron5 0 12f
Vrp5 rip5 0 0.9
XT5 rop5 rip5 rip5 rip5 rip5 0 vrr5 vdx 0 rout5 r05 r15 tap
Cro5 rout5 0 21f
.ic v(xr0.p1)=0 v(xr0.n1)=0.8 v(xr1.p1)=0 v(xr1.n1)=0.8 v(xr2.p1)=0 v(xr2.n1)=1.0
+ v(xr3.p1)=0 v(xr3.n1)=1.0 v(xr4.p1)=0 v(xr4.n1)=1.2 v(xr5.p1)=0 v(xr5.n1)=1.2

* at most 9.5 ps a step: 50 a cycle of the fastest point, band 7 at 1.2 V (2099 MHz at ff; the
* 10 ps of the print step alone was 47.6 there)
.tran 10p 80n 0 9.5p
.options method=trap
* Figures:
*   quadrant_steady = 1 when q1 q0 hold still from 20 to 80 ns in all three locked cases
*   quadrant_turns  = 1 when, in all three slipping cases, the quadrant steps one bit at a time, always the same
*                     way round, six steps or more after 20 ns (a Gray count going round, one and a half turns)
*   tap_ratio: the worst of the six ring-driven points (2 expected); tap_ratio_<k> and tap_fin_mhz_<k> per point
*   (k = 0..5: 0.8 V b0, 0.8 V b7, 1.0 V b0, 1.0 V b7, 1.2 V b0, 1.2 V b7)
*   tap_duty_pct_v08, tap_duty_pct (1.0 V), tap_duty_pct_v12: out's high share of 20..80 ns, locked cases
*   slip_turn_ns: one turn at 0.8 V (25 expected); tap_power_mw: vreg = 1.0 V, locked, 800 MHz (the lock
*   point), (I(vdd) + I(vreg)) * vdd over 20..80 ns, the vreg current being drawn from vdd through the
*   regulator's pass device
.control
set num_threads=1
run
* vdd from the supply node: {vdd} is not read inside .control under signoff
let vsup = v(vd2)
let vs = vsup[0]
let th = vs/2
let n = length(time)
* locked: each bit's span over 20..80 ns, on the vectors (no meas to fail)
let tw = time gt 20n
let st = 1
foreach k 1 2 3
  let y0 = v(a0$k)
  let y1 = v(a1$k)
  let s0 = vecmax(y0*tw) - vecmin(y0*tw + vs*(tw eq 0))
  let s1 = vecmax(y1*tw) - vecmin(y1*tw + vs*(tw eq 0))
  let st = st * (s0 lt th) * (s1 lt th)
end
let y0 = v(a01)
let y1 = v(a11)
let q0l1 = (y0[n-1] gt th)*2 + (y1[n-1] gt th)
echo "quadrant_locked_gray_v08 = $&q0l1"
* slipping: the quadrant's position p = 2*Q + (I xor Q), from the digitised bits after 20 ns; each step of p
* (mod 4) must be +1 in every case, or -1 in every case (one bit at a time, always the same way round), six
* steps at least. Vector counts cannot fail, so a broken case prints 0, never nothing.
let tw = time[1,n-1] gt 20n
let tu = 1
let slipns = 0
foreach k 1 2 3
  let x0 = v(b0$k) gt th
  let x1 = v(b1$k) gt th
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
* ring-driven points: mean period of out over that of op, rising edges after 15 ns, counted on the vectors
let tz = time[1,n-1] gt 15n
let rw = 2
let ew = -1
foreach k 0 1 2 3 4 5
  let vrk = v(vrr$k)
  let y = v(rout$k) gt th
  let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
  let no = mean(e)*length(e)
  let te = time[1,n-1] * e
  let tao = vecmax(te)
  let tbo = vecmin(te + 1*(te eq 0))
  let y = v(rop$k) gt vrk[0]/2
  let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
  let ni = mean(e)*length(e)
  let te = time[1,n-1] * e
  let pin = (vecmax(te) - vecmin(te + 1*(te eq 0)))/(ni - 1 + 1e-12)
  let e = e * (time[1,n-1] ge tbo) * (time[1,n-1] lt tao)
  let nw = mean(e)*length(e)
  let r = 0
  let fin = 0
  if ni gt 3.5
    let fin = 1e-6/pin
    if no gt 2.5
      let r = nw/(no - 1)
    end
  end
  echo "tap_ratio_$k = $&r"
  echo "tap_fin_mhz_$k = $&fin"
  if abs(r - 2) gt ew
    let ew = abs(r - 2)
    let rw = r
  end
end
let ratio = rw
* duty of out at each vreg as its high share of 20..80 ns
let tq = time[1,n-1] gt 20n
let dt = (time[1,n-1] - time[0,n-2]) * tq
let y = v(out1) gt th
let duty08 = mean(y[0,n-2]*dt)/mean(dt)*100
let y = v(out2) gt th
let duty = mean(y[0,n-2]*dt)/mean(dt)*100
let y = v(out3) gt th
let duty12 = mean(y[0,n-2]*dt)/mean(dt)*100
meas tran id avg i(vd2) from=20n to=80n
meas tran ir avg i(vr2) from=20n to=80n
let pw = -(id + ir)*vs*1e3
echo "quadrant_steady = $&st"
echo "quadrant_turns = $&tu"
echo "slip_turn_ns = $&slipns"
echo "tap_ratio = $&ratio"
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
