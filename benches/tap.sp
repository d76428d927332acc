* Foyl tap bench: ring/2 at vdd, and the quadrant of the divider against the ring
* quadrant cases: an ideal sine clock on `in` (0..vreg, the ring's shape), since a locked pair needs a
* clock at exactly twice the divider's frequency: 800 MHz at vreg = 1.0 and 1.2 V, and 400 MHz at
* 0.8 V, where the ring cannot reach 800 MHz (band 7 makes about 410 MHz at ss, 530 at tt at 0.8 V).
* ip, qp: sine waves, common mode vreg - 0.3 V, 75 mV peak to peak (the least single-ended swing), Q 90 deg
* behind I; each vreg with a locked pair (fd = half the clock, I at 45 deg) and a slipping pair (fd + 10 MHz:
* one full turn of phase in 100 ns).
.param fr=800e6 fd=400e6 fs=410e6 a=0.0375
.param fr1=400e6 fd1=200e6 fs1=210e6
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
* locked pairs
Vil1 il1 0 sin({v1-0.3} {a} {fd1} 0 0 45)
Vql1 ql1 0 sin({v1-0.3} {a} {fd1} 0 0 -45)
Vil2 il2 0 sin({v2-0.3} {a} {fd} 0 0 45)
Vql2 ql2 0 sin({v2-0.3} {a} {fd} 0 0 -45)
Vil3 il3 0 sin({v3-0.3} {a} {fd} 0 0 45)
Vql3 ql3 0 sin({v3-0.3} {a} {fd} 0 0 -45)
* slipping pairs
Vis1 is1 0 sin({v1-0.3} {a} {fs1} 0 0 45)
Vqs1 qs1 0 sin({v1-0.3} {a} {fs1} 0 0 -45)
Vis2 is2 0 sin({v2-0.3} {a} {fs} 0 0 45)
Vqs2 qs2 0 sin({v2-0.3} {a} {fs} 0 0 -45)
Vis3 is3 0 sin({v3-0.3} {a} {fs} 0 0 45)
Vqs3 qs3 0 sin({v3-0.3} {a} {fs} 0 0 -45)

XL1 in1 il1 ql1 vr1 vdx 0 out1 a01 a11 tap
XL2 in2 il2 ql2 vr2 vd2 0 out2 a02 a12 tap
XL3 in3 il3 ql3 vr3 vdx 0 out3 a03 a13 tap
XS1 in1 is1 qs1 vr1 vdx 0 os1 b01 b11 tap
XS2 in2 is2 qs2 vr2 vdx 0 os2 b02 b12 tap
XS3 in3 is3 qs3 vr3 vdx 0 os3 b03 b13 tap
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
* (the harder case for the divider). Each point: op's rising edges counted between out's first and
* last rising edge after 20 ns, over out's periods there (exactly 2 for a true divide-by-two, whatever
* the ring's drift as it starts); a point with fewer than 4 op or 3 out edges scores 0. tap_ratio is the
* worst point (farthest from 2). The ring's own frequency is printed per point (tap_fin_mhz_<k>).
* the ring-driven points: ring on an ideal vreg, band 0 (b2 b1 b0 = 000) or band 7 (111), its op into a tap
Vrr0 vrr0 0 0.8
XR0 vrr0 0 0 0 rop0 ron0 0 ring
Cop0 rop0 0 12f
Con0 ron0 0 12f
Vrp0 rip0 0 0.5
XT0 rop0 rip0 rip0 vrr0 vdx 0 rout0 r00 r10 tap
Cro0 rout0 0 21f
.ic v(rop0)=0 v(ron0)=0.8
Vrr1 vrr1 0 0.8
XR1 vrr1 vdx vdx vdx rop1 ron1 0 ring
Cop1 rop1 0 12f
Con1 ron1 0 12f
Vrp1 rip1 0 0.5
XT1 rop1 rip1 rip1 vrr1 vdx 0 rout1 r01 r11 tap
Cro1 rout1 0 21f
.ic v(rop1)=0 v(ron1)=0.8
Vrr2 vrr2 0 1.0
XR2 vrr2 0 0 0 rop2 ron2 0 ring
Cop2 rop2 0 12f
Con2 ron2 0 12f
Vrp2 rip2 0 0.7
XT2 rop2 rip2 rip2 vrr2 vdx 0 rout2 r02 r12 tap
Cro2 rout2 0 21f
.ic v(rop2)=0 v(ron2)=1.0
Vrr3 vrr3 0 1.0
XR3 vrr3 vdx vdx vdx rop3 ron3 0 ring
Cop3 rop3 0 12f
Con3 ron3 0 12f
Vrp3 rip3 0 0.7
XT3 rop3 rip3 rip3 vrr3 vdx 0 rout3 r03 r13 tap
Cro3 rout3 0 21f
.ic v(rop3)=0 v(ron3)=1.0
Vrr4 vrr4 0 1.2
XR4 vrr4 0 0 0 rop4 ron4 0 ring
Cop4 rop4 0 12f
Con4 ron4 0 12f
Vrp4 rip4 0 0.9
XT4 rop4 rip4 rip4 vrr4 vdx 0 rout4 r04 r14 tap
Cro4 rout4 0 21f
.ic v(rop4)=0 v(ron4)=1.2
Vrr5 vrr5 0 1.2
XR5 vrr5 vdx vdx vdx rop5 ron5 0 ring
Cop5 rop5 0 12f
Con5 ron5 0 12f
Vrp5 rip5 0 0.9
XT5 rop5 rip5 rip5 vrr5 vdx 0 rout5 r05 r15 tap
Cro5 rout5 0 21f
.ic v(rop5)=0 v(ron5)=1.2

.tran 10p 260n
.options method=trap
* Figures:
*   quadrant_steady = 1 when q1 q0 hold still from 60 to 260 ns in all three locked cases
*   quadrant_turns  = 1 when, in all three slipping cases, the quadrant steps one bit at a time, always the same
*                     way round, six steps or more after 40 ns (a Gray count going round, one and a half turns)
*   tap_ratio: the worst of the six ring-driven points (2 expected); tap_ratio_<k> and tap_fin_mhz_<k> per point
*   (k = 0..5: 0.8 V b0, 0.8 V b7, 1.0 V b0, 1.0 V b7, 1.2 V b0, 1.2 V b7)
*   tap_duty_pct_v08, tap_duty_pct (1.0 V), tap_duty_pct_v12: out's high share of 60..260 ns, locked cases
*   slip_turn_ns: one turn at 0.8 V; tap_power_mw: vreg = 1.0 V, locked, 800 MHz (the lock point),
*   (I(vdd) + I(vreg)) * vdd, the vreg current being drawn from vdd through the regulator's pass device
.control
set num_threads=1
run
* vdd from the supply node: {vdd} is not read inside .control under signoff
let vsup = v(vd2)
let vs = vsup[0]
let th = vs/2
meas tran mx01 max v(a01) from=60n to=260n
meas tran mn01 min v(a01) from=60n to=260n
meas tran mx11 max v(a11) from=60n to=260n
meas tran mn11 min v(a11) from=60n to=260n
meas tran mx02 max v(a02) from=60n to=260n
meas tran mn02 min v(a02) from=60n to=260n
meas tran mx12 max v(a12) from=60n to=260n
meas tran mn12 min v(a12) from=60n to=260n
meas tran mx03 max v(a03) from=60n to=260n
meas tran mn03 min v(a03) from=60n to=260n
meas tran mx13 max v(a13) from=60n to=260n
meas tran mn13 min v(a13) from=60n to=260n
let st = ((mx01-mn01) lt th) * ((mx11-mn11) lt th) * ((mx02-mn02) lt th) * ((mx12-mn12) lt th) * ((mx03-mn03) lt th) * ((mx13-mn13) lt th)
let q0l1 = (mx01 gt th)*2 + (mx11 gt th)
echo "quadrant_locked_gray_v08 = $&q0l1"
* slipping: the quadrant's position p = 2*Q + (I xor Q), from the digitised bits after 40 ns; each step of p
* (mod 4) must be +1 in every case, or -1 in every case (one bit at a time, always the same way round), six
* steps at least. No meas here: vector counts cannot fail, so a broken case prints 0, never nothing.
let n = length(time)
let tw = time[1,n-1] gt 40n
let nst = 0
let tu = 1
let x0 = v(b01) gt th
let x1 = v(b11) gt th
let ps = 2*x1 + abs(x0 - x1)
let dp = ps[1,n-1] - ps[0,n-2]
let dp = (dp + 4*(dp lt 0)) * tw
let c1 = mean(dp eq 1)*length(dp)
let c3 = mean(dp eq 3)*length(dp)
let c2 = mean(dp eq 2)*length(dp)
let tu = tu * (((c1 ge 6)*(c3 eq 0) + (c3 ge 6)*(c1 eq 0)) * (c2 eq 0))
let tch = time[1,n-1] * ((dp gt 0) * tw)
let tfa = vecmax(tch)
let tfb = vecmin(tch + 1*((tch eq 0)))
let nch = c1 + c2 + c3
let x0 = v(b02) gt th
let x1 = v(b12) gt th
let ps = 2*x1 + abs(x0 - x1)
let dp = ps[1,n-1] - ps[0,n-2]
let dp = (dp + 4*(dp lt 0)) * tw
let c1 = mean(dp eq 1)*length(dp)
let c3 = mean(dp eq 3)*length(dp)
let c2 = mean(dp eq 2)*length(dp)
let tu = tu * (((c1 ge 6)*(c3 eq 0) + (c3 ge 6)*(c1 eq 0)) * (c2 eq 0))
let x0 = v(b03) gt th
let x1 = v(b13) gt th
let ps = 2*x1 + abs(x0 - x1)
let dp = ps[1,n-1] - ps[0,n-2]
let dp = (dp + 4*(dp lt 0)) * tw
let c1 = mean(dp eq 1)*length(dp)
let c3 = mean(dp eq 3)*length(dp)
let c2 = mean(dp eq 2)*length(dp)
let tu = tu * (((c1 ge 6)*(c3 eq 0) + (c3 ge 6)*(c1 eq 0)) * (c2 eq 0))
* one turn (four steps) in ns, at vreg = 0.8 V, from the first and last step; 0 when it did not step
let slipns = 0
if nch gt 1
  let slipns = (tfa - tfb)/(nch - 1)*4*1e9
end
* tap clock: ratio at vreg = 0.8 V from the first and last rising edge of out after 60 ns (exact periods),
* duty of out at each vreg as its high share of 60..260 ns. Vector counts again: no meas to fail.
let tq = time[1,n-1] gt 60n
let dt = (time[1,n-1] - time[0,n-2]) * tq
* ring-driven points: mean period of out over that of op, rising edges after 20 ns, counted on the vectors
let tz = time[1,n-1] gt 20n
let rw = 2
let ew = -1
let y = v(rout0) gt th
let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
let no = mean(e)*length(e)
let te = time[1,n-1] * e
let tao = vecmax(te)
let tbo = vecmin(te + 1*(te eq 0))
let y = v(rop0) gt 0.4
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
echo "tap_ratio_0 = $&r"
echo "tap_fin_mhz_0 = $&fin"
if abs(r - 2) gt ew
  let ew = abs(r - 2)
  let rw = r
end
let y = v(rout1) gt th
let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
let no = mean(e)*length(e)
let te = time[1,n-1] * e
let tao = vecmax(te)
let tbo = vecmin(te + 1*(te eq 0))
let y = v(rop1) gt 0.4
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
echo "tap_ratio_1 = $&r"
echo "tap_fin_mhz_1 = $&fin"
if abs(r - 2) gt ew
  let ew = abs(r - 2)
  let rw = r
end
let y = v(rout2) gt th
let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
let no = mean(e)*length(e)
let te = time[1,n-1] * e
let tao = vecmax(te)
let tbo = vecmin(te + 1*(te eq 0))
let y = v(rop2) gt 0.5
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
echo "tap_ratio_2 = $&r"
echo "tap_fin_mhz_2 = $&fin"
if abs(r - 2) gt ew
  let ew = abs(r - 2)
  let rw = r
end
let y = v(rout3) gt th
let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
let no = mean(e)*length(e)
let te = time[1,n-1] * e
let tao = vecmax(te)
let tbo = vecmin(te + 1*(te eq 0))
let y = v(rop3) gt 0.5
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
echo "tap_ratio_3 = $&r"
echo "tap_fin_mhz_3 = $&fin"
if abs(r - 2) gt ew
  let ew = abs(r - 2)
  let rw = r
end
let y = v(rout4) gt th
let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
let no = mean(e)*length(e)
let te = time[1,n-1] * e
let tao = vecmax(te)
let tbo = vecmin(te + 1*(te eq 0))
let y = v(rop4) gt 0.6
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
echo "tap_ratio_4 = $&r"
echo "tap_fin_mhz_4 = $&fin"
if abs(r - 2) gt ew
  let ew = abs(r - 2)
  let rw = r
end
let y = v(rout5) gt th
let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
let no = mean(e)*length(e)
let te = time[1,n-1] * e
let tao = vecmax(te)
let tbo = vecmin(te + 1*(te eq 0))
let y = v(rop5) gt 0.6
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
echo "tap_ratio_5 = $&r"
echo "tap_fin_mhz_5 = $&fin"
if abs(r - 2) gt ew
  let ew = abs(r - 2)
  let rw = r
end
let ratio = rw
let y = v(out1) gt th
let duty08 = mean(y[0,n-2]*dt)/mean(dt)*100
let y = v(out2) gt th
let duty = mean(y[0,n-2]*dt)/mean(dt)*100
let y = v(out3) gt th
let duty12 = mean(y[0,n-2]*dt)/mean(dt)*100
meas tran id avg i(vd2) from=100n to=260n
meas tran ir avg i(vr2) from=100n to=260n
let pw = -(id + ir)*vs*1e3
echo "quadrant_steady = $&st"
echo "quadrant_turns = $&tu"
echo "slip_turn_ns = $&slipns"
echo "tap_ratio = $&ratio"
echo "tap_duty_pct = $&duty"
echo "tap_duty_pct_v08 = $&duty08"
echo "tap_duty_pct_v12 = $&duty12"
echo "tap_power_mw = $&pw"
* the run's own CPU accounting, read by benches/core_minutes.py
rusage time
.endc
.end
