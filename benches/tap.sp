* Foyl tap bench: ring/2 at vdd, and the quadrant of the divider against the ring
* quadrant cases: each tap's `in` is the ring's op, from a copy of the ring opened before its last stage
* (ring_open, build/netlist/ring_open.spice from make netlists), its last stage driven at p2 / n2 by an
* ideal sine 0..vreg (the ring's shape), since a locked pair needs a clock at exactly twice the
* divider's frequency: 800 MHz at vreg = 1.0 and 1.2 V, and 400 MHz at 0.8 V, where the ring cannot
* reach 800 MHz (band 7 makes about 410 MHz at ss, 530 at tt at 0.8 V). op and on carry their whole
* load as in the loop: the ring's next stage and couplers, the dummy on on, the tap on op, the
* divider's injection inverters (in ilfd_out) and 12 fF of route each (netlist/foyl_analog.spice).
* The divider's outputs come from a copy of its output stages (ilfd_out) whose input pairs take the
* ideal sines: each output vcm +- a sine of about 75 mV peak to peak a side (the least swing; ag =
* 16 mV a gate over the copy's gain of 2.27-2.37, scratch run at tt/ss/ff, vreg 1.0 V), their common
* mode from the copy's tail and loads (vreg - 0.13 V at 1.0 V) with the 2f ripple that the ring's
* drive puts on the tail; the gates' common mode vreg - 0.3 V carries a 2f ripple of 50 mV
* (assumed), Q 90 deg behind I. Each vreg has a locked pair (fd = half the clock, I at 45 deg) and a
* slipping pair (fd + 40 MHz: one full turn of phase in 25 ns, 36 deg a sample at 0.8 V and 18 deg at
* 1.0 and 1.2 V, so no sample can skip a quadrant), each with a driver and a divider copy of its own.
.include ../build/netlist/ring_open.spice
.param fr=800e6 fd=400e6 fs=440e6 ag=0.016 acm=0.05
.param fr1=400e6 fd1=200e6 fs1=240e6
.param v1=0.8 v2=1.0 v3=1.2
Vd1 vd1 0 {vdd}
Vd2 vd2 0 {vdd}
Vd3 vd3 0 {vdd}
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
XDL1 dp1 dn1 vrd1 vdx vdx vdx inl1 onl1 0 ring_open
XDS1 dp1 dn1 vrd1 vdx vdx vdx ins1 ons1 0 ring_open
XDL2 dp2 dn2 vrd2 vdx 0 vdx inl2 onl2 0 ring_open
XDS2 dp2 dn2 vrd2 vdx 0 vdx ins2 ons2 0 ring_open
XDL3 dp3 dn3 vrd3 0 vdx 0 inl3 onl3 0 ring_open
XDS3 dp3 dn3 vrd3 0 vdx 0 ins3 ons3 0 ring_open
Cwil1 inl1 0 12f
Cwol1 onl1 0 12f
Cwis1 ins1 0 12f
Cwos1 ons1 0 12f
Cwil2 inl2 0 12f
Cwol2 onl2 0 12f
Cwis2 ins2 0 12f
Cwos2 ons2 0 12f
Cwil3 inl3 0 12f
Cwol3 onl3 0 12f
Cwis3 ins3 0 12f
Cwos3 ons3 0 12f
* the gates' common mode with its 2f ripple, one per vreg
Vcm1 cm1 0 sin({v1-0.3} {acm} {fr1})
Vcm2 cm2 0 sin({v2-0.3} {acm} {fr})
Vcm3 cm3 0 sin({v3-0.3} {acm} {fr})
* locked pairs: I at 45 deg, Q at -45 deg; a gate falls as its output rises
Vil1 gil1 cm1 sin(0 {-ag} {fd1} 0 0 45)
Vjl1 gjl1 cm1 sin(0 {ag} {fd1} 0 0 45)
Vql1 gql1 cm1 sin(0 {-ag} {fd1} 0 0 -45)
Vrl1 grl1 cm1 sin(0 {ag} {fd1} 0 0 -45)
Vil2 gil2 cm2 sin(0 {-ag} {fd} 0 0 45)
Vjl2 gjl2 cm2 sin(0 {ag} {fd} 0 0 45)
Vql2 gql2 cm2 sin(0 {-ag} {fd} 0 0 -45)
Vrl2 grl2 cm2 sin(0 {ag} {fd} 0 0 -45)
Vil3 gil3 cm3 sin(0 {-ag} {fd} 0 0 45)
Vjl3 gjl3 cm3 sin(0 {ag} {fd} 0 0 45)
Vql3 gql3 cm3 sin(0 {-ag} {fd} 0 0 -45)
Vrl3 grl3 cm3 sin(0 {ag} {fd} 0 0 -45)
* slipping pairs
Vis1 gis1 cm1 sin(0 {-ag} {fs1} 0 0 45)
Vjs1 gjs1 cm1 sin(0 {ag} {fs1} 0 0 45)
Vqs1 gqs1 cm1 sin(0 {-ag} {fs1} 0 0 -45)
Vrs1 grs1 cm1 sin(0 {ag} {fs1} 0 0 -45)
Vis2 gis2 cm2 sin(0 {-ag} {fs} 0 0 45)
Vjs2 gjs2 cm2 sin(0 {ag} {fs} 0 0 45)
Vqs2 gqs2 cm2 sin(0 {-ag} {fs} 0 0 -45)
Vrs2 grs2 cm2 sin(0 {ag} {fs} 0 0 -45)
Vis3 gis3 cm3 sin(0 {-ag} {fs} 0 0 45)
Vjs3 gjs3 cm3 sin(0 {ag} {fs} 0 0 45)
Vqs3 gqs3 cm3 sin(0 {-ag} {fs} 0 0 -45)
Vrs3 grs3 cm3 sin(0 {ag} {fs} 0 0 -45)
* the divider copies, each on its driver's op / on: ports injp injn xip xin xqp xqn ip in qp qn vreg vdd vss ib
XOL1 inl1 onl1 gil1 gjl1 gql1 grl1 il1 jl1 ql1 rl1 vrd1 vdx 0 bl1 ilfd_out
XOS1 ins1 ons1 gis1 gjs1 gqs1 grs1 is1 js1 qs1 rs1 vrd1 vdx 0 bs1 ilfd_out
XOL2 inl2 onl2 gil2 gjl2 gql2 grl2 il2 jl2 ql2 rl2 vrd2 vdx 0 bl2 ilfd_out
XOS2 ins2 ons2 gis2 gjs2 gqs2 grs2 is2 js2 qs2 rs2 vrd2 vdx 0 bs2 ilfd_out
XOL3 inl3 onl3 gil3 gjl3 gql3 grl3 il3 jl3 ql3 rl3 vrd3 vdx 0 bl3 ilfd_out
XOS3 ins3 ons3 gis3 gjs3 gqs3 grs3 is3 js3 qs3 rs3 vrd3 vdx 0 bs3 ilfd_out
* the divider's bias current, 10 uA each (the bias block's ib_ilfd)
XIbl1 bl1 vdx 0 ibias
XIbs1 bs1 vdx 0 ibias
XIbl2 bl2 vdx 0 ibias
XIbs2 bs2 vdx 0 ibias
XIbl3 bl3 vdx 0 ibias
XIbs3 bs3 vdx 0 ibias
* 8 fF of route on each divider output (netlist/foyl_analog.spice)
Cil1 il1 0 8f
Cjl1 jl1 0 8f
Cql1 ql1 0 8f
Crl1 rl1 0 8f
Cis1 is1 0 8f
Cjs1 js1 0 8f
Cqs1 qs1 0 8f
Crs1 rs1 0 8f
Cil2 il2 0 8f
Cjl2 jl2 0 8f
Cql2 ql2 0 8f
Crl2 rl2 0 8f
Cis2 is2 0 8f
Cjs2 js2 0 8f
Cqs2 qs2 0 8f
Crs2 rs2 0 8f
Cil3 il3 0 8f
Cjl3 jl3 0 8f
Cql3 ql3 0 8f
Crl3 rl3 0 8f
Cis3 is3 0 8f
Cjs3 js3 0 8f
Cqs3 qs3 0 8f
Crs3 rs3 0 8f

XL1 inl1 il1 jl1 ql1 rl1 0 vr1 vdx 0 out1 a01 a11 tap
XL2 inl2 il2 jl2 ql2 rl2 0 vr2 vd2 0 out2 a02 a12 tap
XL3 inl3 il3 jl3 ql3 rl3 0 vr3 vdx 0 out3 a03 a13 tap
XS1 ins1 is1 js1 qs1 rs1 0 vr1 vdx 0 os1 b01 b11 tap
XS2 ins2 is2 js2 qs2 rs2 0 vr2 vdx 0 os2 b02 b12 tap
XS3 ins3 is3 js3 qs3 rs3 0 vr3 vdx 0 os3 b03 b13 tap
* out: psdiv's mux input (mux_in) and 21 fF of route (netlist/foyl_analog.spice)
C1 out1 0 21f
C2 out2 0 21f
C3 out3 0 21f
C4 os1 0 21f
C5 os2 0 21f
C6 os3 0 21f
XM1 out1 vdx 0 mux_in
XM2 out2 vdx 0 mux_in
XM3 out3 vdx 0 mux_in
XM4 os1 vdx 0 mux_in
XM5 os2 vdx 0 mux_in
XM6 os3 vdx 0 mux_in

* tap_ratio: the tap's `in` is driven by the transistor ring (cell ring, on an ideal vreg source, 12 fF of
* route on op and on, as netlist/foyl_analog.spice), its real op (0..vreg, near-sinusoidal, a little
* overshoot), because that is all the tap ever sees: at vreg = 0.8, 1.0 and 1.2 V (the control window's
* ends and vmid) in band 0 (slowest) and band 7 (fastest), six points, so band search and the window's
* ends are covered. op and on carry the same whole load as the quadrant cases' drivers: the tap, the
* divider's injection inverters (a copy of its output stages, ilfd_out, its pairs' gates held at one
* level) and the route; out carries psdiv's mux input beside its route. The divider's own stages do
* not run here, so its outputs' kick on the tail is absent. The ring is kicked on its inner nodes p1 and n1, so op starts from
* its own mid level and the tap's AC-coupled input starts settled. Each point: op's rising edges counted
* between out's first and last rising edge after 15 ns, over out's periods there (exactly 2 for a true
* divide-by-two, whatever the ring's drift as it starts); a point with fewer than 4 op or 3 out edges
* scores 0. tap_ratio is the worst point (farthest from 2). The ring's own frequency is printed per
* point (tap_fin_mhz_<k>). The tap's samplers sit on the copy's outputs, a pair at one level (ip = in_, qp = qn).
Vrr0 vrr0 0 0.8
XR0 vrr0 0 0 0 rop0 ron0 0 ring
Cop0 rop0 0 12f
Con0 ron0 0 12f
Vrp0 rip0 0 0.5
XO0 rop0 ron0 rip0 rip0 rip0 rip0 ri0 rj0 rq0 rr0 vrr0 vdx 0 rb0 ilfd_out
XIb0 rb0 vdx 0 ibias
XT0 rop0 ri0 rj0 rq0 rr0 0 vrr0 vdx 0 rout0 r00 r10 tap
Cro0 rout0 0 21f
XMR0 rout0 vdx 0 mux_in
Vrr1 vrr1 0 0.8
XR1 vrr1 vdx vdx vdx rop1 ron1 0 ring
Cop1 rop1 0 12f
Con1 ron1 0 12f
Vrp1 rip1 0 0.5
XO1 rop1 ron1 rip1 rip1 rip1 rip1 ri1 rj1 rq1 rr1 vrr1 vdx 0 rb1 ilfd_out
XIb1 rb1 vdx 0 ibias
XT1 rop1 ri1 rj1 rq1 rr1 0 vrr1 vdx 0 rout1 r01 r11 tap
Cro1 rout1 0 21f
XMR1 rout1 vdx 0 mux_in
Vrr2 vrr2 0 1.0
XR2 vrr2 0 0 0 rop2 ron2 0 ring
Cop2 rop2 0 12f
Con2 ron2 0 12f
Vrp2 rip2 0 0.7
XO2 rop2 ron2 rip2 rip2 rip2 rip2 ri2 rj2 rq2 rr2 vrr2 vdx 0 rb2 ilfd_out
XIb2 rb2 vdx 0 ibias
XT2 rop2 ri2 rj2 rq2 rr2 0 vrr2 vdx 0 rout2 r02 r12 tap
Cro2 rout2 0 21f
XMR2 rout2 vdx 0 mux_in
Vrr3 vrr3 0 1.0
XR3 vrr3 vdx vdx vdx rop3 ron3 0 ring
Cop3 rop3 0 12f
Con3 ron3 0 12f
Vrp3 rip3 0 0.7
XO3 rop3 ron3 rip3 rip3 rip3 rip3 ri3 rj3 rq3 rr3 vrr3 vdx 0 rb3 ilfd_out
XIb3 rb3 vdx 0 ibias
XT3 rop3 ri3 rj3 rq3 rr3 0 vrr3 vdx 0 rout3 r03 r13 tap
Cro3 rout3 0 21f
XMR3 rout3 vdx 0 mux_in
Vrr4 vrr4 0 1.2
XR4 vrr4 0 0 0 rop4 ron4 0 ring
Cop4 rop4 0 12f
Con4 ron4 0 12f
Vrp4 rip4 0 0.9
XO4 rop4 ron4 rip4 rip4 rip4 rip4 ri4 rj4 rq4 rr4 vrr4 vdx 0 rb4 ilfd_out
XIb4 rb4 vdx 0 ibias
XT4 rop4 ri4 rj4 rq4 rr4 0 vrr4 vdx 0 rout4 r04 r14 tap
Cro4 rout4 0 21f
XMR4 rout4 vdx 0 mux_in
Vrr5 vrr5 0 1.2
XR5 vrr5 vdx vdx vdx rop5 ron5 0 ring
Cop5 rop5 0 12f
Con5 ron5 0 12f
Vrp5 rip5 0 0.9
XO5 rop5 ron5 rip5 rip5 rip5 rip5 ri5 rj5 rq5 rr5 vrr5 vdx 0 rb5 ilfd_out
XIb5 rb5 vdx 0 ibias
XT5 rop5 ri5 rj5 rq5 rr5 0 vrr5 vdx 0 rout5 r05 r15 tap
Cro5 rout5 0 21f
XMR5 rout5 vdx 0 mux_in
* ibias: the divider copy's 10 uA from the real bias (its ib_ilfd, pd low), as the divider takes it
* in the part; the bias's other outputs into the diodes of the blocks that take them (the pump's
* and the regulator's 2/1, the converters' two 4/1), with their routes
.subckt ibias ib vdd vss
Xbias vss vmid ib_cp ib_reg ib ib_conv vdd vss bias
XDcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDrg ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDcv ib_conv ib_conv vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=2 m=2
Cw_vmid vmid vss 10f
Cw_ib ib vss 10f
.ends

.subckt ilfd_out injp injn xip xin xqp xqn ip in qp qn vreg vdd vss ib
* the divider's output stages as xschem/ilfd.sch draws them, less the cross-coupled pairs: each
* stage's injection inverters (its load on op / on), MIM and tail (the bias unit, the trim's code-8
* unit on), the input pair and the res_high_po loads, so the tap sees the divider's output resistance
* and its 2f tail ripple; the pairs' gates xip .. xqn from the bench's ideal sines
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNAI vai injp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPAI vai injp vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNBI vbi vai vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPBI vbi vai vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCCI vbi vgi sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XRBI vgi ib vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XMBI tii vgi vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMU3I x3i vgi vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMS3I tii vdd x3i vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1I in xin tii vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2I ip xip tii vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1I ip vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
XR2I in vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
XMNAQ vaq injn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPAQ vaq injn vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNBQ vbq vaq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPBQ vbq vaq vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCCQ vbq vgq sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XRBQ vgq ib vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XMBQ tiq vgq vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMU3Q x3q vgq vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMS3Q tiq vdd x3q vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1Q qn xqn tiq vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2Q qp xqp tiq vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1Q qp vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
XR2Q qn vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
.ends
.subckt mux_in tap vdd vss
* psdiv's mux input on the tap's out, as xschem/psdiv.sch draws it: the NAND of tap and sel_tap (sel_tap
* high, as in the band search) into the output NAND's gates (its iclk side high)
XMNmta ckt tap mt_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNmtb mt_x vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmta ckt tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmtb ckt vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNmoa ck0 ckt mo_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNmob mo_x vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmoa ck0 ckt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmob ck0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.ic v(xr0.p1)=0 v(xr0.n1)=0.8 v(xr1.p1)=0 v(xr1.n1)=0.8 v(xr2.p1)=0 v(xr2.n1)=1.0
+ v(xr3.p1)=0 v(xr3.n1)=1.0 v(xr4.p1)=0 v(xr4.n1)=1.2 v(xr5.p1)=0 v(xr5.n1)=1.2

* at most 9.5 ps a step: 50 a cycle of the fastest point, band 7 at 1.2 V (2099 MHz at ff; the
* 10 ps of the print step alone was 47.6 there). 100 ns, the cases judged over 40..100 ns: the
* divider copies' tail gates are AC-coupled (RB 21 kOhm into about 1.6 pF, tau about 34 ns) and the
* tap's input too (about 40 ns), and each starts from the operating point with its drive held; at
* ss the quadrant still stepped at 21.4 ns (locked, 1.0 V) and twice back at 23.8-23.9 ns (slipping,
* 1.0 V) on the 80 ns run judged from 20 ns, then held or turned as it should (docs/failures.md,
* tap bench items on R43). The window keeps its 60 ns.
.tran 10p 100n 0 9.5p
.options method=trap
* Figures:
*   quadrant_steady = 1 when q1 q0 hold still from 40 to 100 ns in all three locked cases
*   quadrant_turns  = 1 when, in all three slipping cases, the quadrant steps one bit at a time, always the same
*                     way round, six steps or more after 40 ns (a Gray count going round, one and a half turns)
*   tap_ratio: the worst of the six ring-driven points (2 expected); tap_ratio_<k> and tap_fin_mhz_<k> per point
*   (k = 0..5: 0.8 V b0, 0.8 V b7, 1.0 V b0, 1.0 V b7, 1.2 V b0, 1.2 V b7)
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
let tw = time gt 40n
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
* slipping: the quadrant's position p = 2*Q + (I xor Q), from the digitised bits after 40 ns; each step of p
* (mod 4) must be +1 in every case, or -1 in every case (one bit at a time, always the same way round), six
* steps at least. Vector counts cannot fail, so a broken case prints 0, never nothing.
let tw = time[1,n-1] gt 40n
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
* duty of out at each vreg as its high share of 40..100 ns
let tq = time[1,n-1] gt 40n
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
