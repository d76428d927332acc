* Foyl tap bench: ring/2 at vdd, and the quadrant of the divider against the ring
* The ring's op: 800 MHz (the top of the range), 0..vreg, 100 ps edges. The divider's ip, qp: sine waves,
* common mode vreg - 0.3 V, 75 mV peak to peak (the least single-ended swing), Q 90 deg behind I.
* Three vreg (0.8, 1.0, 1.2 V), each with a locked pair (400 MHz, 45 deg) and a slipping pair
* (410 MHz: one full turn of phase in 100 ns, 40 tap cycles). Figures:
*   quadrant_steady = 1 when q1 q0 hold still from 60 to 260 ns in all three locked cases
*   quadrant_turns  = 1 when, in all three slipping cases, the quadrant steps one bit at a time, always the same
*                     way round, six steps or more after 40 ns (a Gray count going round, one and a half turns)
*   tap_ratio: out's period over in's (2 expected, vreg = 0.8 V, the slowest); tap_duty_pct_v08, tap_duty_pct
*   (1.0 V), tap_duty_pct_v12: out's high share of 60..260 ns; slip_turn_ns: one turn at 0.8 V; tap_power_mw: vreg = 1.0 V,
*   locked, (I(vdd) + I(vreg)) * vdd, the vreg current being drawn from vdd through the regulator's pass device

.param fr=800e6 fd=400e6 fs=410e6 a=0.0375
.param v1=0.8 v2=1.0 v3=1.2
Vd1 vd1 0 {vdd}
Vd2 vd2 0 {vdd}
Vd3 vd3 0 {vdd}
Vr1 vr1 0 {v1}
Vr2 vr2 0 {v2}
Vr3 vr3 0 {v3}
Vx vdx 0 {vdd}
Vin1 in1 0 pulse(0 {v1} 0.2n 100p 100p {0.5/fr-100p} {1/fr})
Vin2 in2 0 pulse(0 {v2} 0.2n 100p 100p {0.5/fr-100p} {1/fr})
Vin3 in3 0 pulse(0 {v3} 0.2n 100p 100p {0.5/fr-100p} {1/fr})
* locked pairs
Vil1 il1 0 sin({v1-0.3} {a} {fd} 0 0 45)
Vql1 ql1 0 sin({v1-0.3} {a} {fd} 0 0 -45)
Vil2 il2 0 sin({v2-0.3} {a} {fd} 0 0 45)
Vql2 ql2 0 sin({v2-0.3} {a} {fd} 0 0 -45)
Vil3 il3 0 sin({v3-0.3} {a} {fd} 0 0 45)
Vql3 ql3 0 sin({v3-0.3} {a} {fd} 0 0 -45)
* slipping pairs
Vis1 is1 0 sin({v1-0.3} {a} {fs} 0 0 45)
Vqs1 qs1 0 sin({v1-0.3} {a} {fs} 0 0 -45)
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

.tran 10p 260n
.options method=trap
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
let y = v(out1) gt th
let fr1 = (y[1,n-1] - y[0,n-2] gt 0) * tq
let nr = mean(fr1)*length(fr1)
let tr = time[1,n-1] * fr1
let tra = vecmax(tr)
let trb = vecmin(tr + 1*(tr eq 0))
let ratio = 0
if nr gt 1
  let ratio = (tra - trb)/(nr - 1)*800e6
end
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
.endc
.end
