v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=ip}
C {devices/ipin.sym} -200 -355 0 0 {name=p10 lab=in_}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=qp}
C {devices/ipin.sym} -200 -325 0 0 {name=p11 lab=qn}
C {devices/ipin.sym} -200 -310 0 0 {name=p12 lab=pd}
C {devices/iopin.sym} -80 -310 0 0 {name=p4 lab=vreg}
C {devices/iopin.sym} -80 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -80 -250 0 0 {name=p6 lab=vss}
C {devices/opin.sym} -80 -220 0 0 {name=p7 lab=out}
C {devices/opin.sym} -80 -190 0 0 {name=p8 lab=q0}
C {devices/opin.sym} -80 -160 0 0 {name=p9 lab=q1}
T {tap: the ring's op AC-coupled (100 fF MIM) into a self-biased inverter on vdd: the level shift is the coupling, whatever vreg (0.8..1.2 V).} 200 -585 0 0 0.3 0.3 {}
T {A second inverter squares the clock cl; a 9-transistor TSPC toggle on vdd divides it by two (at vdd the TSPC has no falling-edge race),} 200 -560 0 0 0.3 0.3 {}
T {and t, buffered to yb, gives out = ring/2 (CMOS at vdd, the logic's clock) and the comparators' clock ck. The vreg pin is kept for the port list and carries nothing.} 200 -535 0 0 0.3 0.3 {}
T {On each rising edge of ck two StrongARM comparators sample ip against in_ and qp against qn, each side AC-coupled (43 fF MIM, 200 kOhm to vb),} 200 -510 0 0 0.3 0.3 {}
T {through an always-on preamp: both outputs of each divider stage see the same load, and the latch's kick lands on the preamp, not on the divider.} 200 -485 0 0 0.3 0.3 {}
T {NAND latches hold the decisions; q0 = not I, q1 = not Q: the signs of I and Q are a Gray code of the quadrant (one bit per boundary).} 200 -460 0 0 0.3 0.3 {}
T {vb = 0.55 vdd from a res_high_po divider biases the preamps' NMOS pairs at every corner.} 200 -435 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1600 0 0 {name=CC W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1630 0 0 {name=lx1 lab=in}
C {devices/lab_pin.sym} 0 -1570 0 0 {name=lx2 lab=xi}
T {100 fF MIM: AC coupling of op; in series with xi the ring sees 4.25-4.38 fF (tt, 640-800 MHz), copied on on by the ring's dummy} 60 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 -1600 0 0 {name=RF W=0.35 L=70 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 420 -1630 0 0 {name=lx3 lab=xi}
C {devices/lab_pin.sym} 420 -1570 0 0 {name=lx4 lab=x1}
C {devices/lab_pin.sym} 400 -1600 0 0 {name=lx5 lab=vss}
T {~400 kOhm: holds xi at the inverter's own trip point; with the gain, the high-pass sits near 30 MHz, below band 0 at 0.8 V, ss (105 MHz)} 480 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1600 0 0 {name=MA1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -1630 2 0 {name=lx6 lab=x1}
C {devices/lab_pin.sym} 820 -1600 0 0 {name=lx7 lab=xi}
C {devices/lab_pin.sym} 860 -1570 2 0 {name=lx8 lab=xs}
C {devices/lab_pin.sym} 860 -1600 2 0 {name=lx9 lab=vss}
T {W=0.42 (min): input inverter on vdd, biased at its trip point; least gate load on op} 900 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1600 0 0 {name=MA1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1570 2 0 {name=lx10 lab=x1}
C {devices/lab_pin.sym} 1240 -1600 0 0 {name=lx11 lab=xi}
C {devices/lab_pin.sym} 1280 -1630 2 0 {name=lx12 lab=vdd}
C {devices/lab_pin.sym} 1280 -1600 2 0 {name=lx13 lab=vdd}
T {W=0.84: 2:1 for a trip point near vdd/2} 1320 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -1600 0 0 {name=MA2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1630 2 0 {name=lx14 lab=cl}
C {devices/lab_pin.sym} 1660 -1600 0 0 {name=lx15 lab=x1}
C {devices/lab_pin.sym} 1700 -1570 2 0 {name=lx16 lab=vss}
C {devices/lab_pin.sym} 1700 -1600 2 0 {name=lx17 lab=vss}
T {W=0.42: squares x1 into the TSPC clock cl} 1740 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1600 0 0 {name=MA2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1570 2 0 {name=lx18 lab=cl}
C {devices/lab_pin.sym} 2080 -1600 0 0 {name=lx19 lab=x1}
C {devices/lab_pin.sym} 2120 -1630 2 0 {name=lx20 lab=vdd}
C {devices/lab_pin.sym} 2120 -1600 2 0 {name=lx21 lab=vdd}
T {W=0.84} 2160 -1660 0 0 0.15 0.15 {}
C {devices/capa.sym} 2520 -1600 0 0 {name=CW_xi m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 -1630 0 0 {name=lx22 lab=xi}
C {devices/lab_pin.sym} 2520 -1570 0 0 {name=lx23 lab=vss}
T {1 fF: 3 um of route} 2580 -1660 0 0 0.15 0.15 {}
C {devices/capa.sym} 2940 -1600 0 0 {name=CW_cl m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2940 -1630 0 0 {name=lx24 lab=cl}
C {devices/lab_pin.sym} 2940 -1570 0 0 {name=lx25 lab=vss}
T {2 fF: 8 um, four clock gates} 3000 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MT1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1370 2 0 {name=lx26 lab=tx1}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=lx27 lab=t}
C {devices/lab_pin.sym} 20 -1430 2 0 {name=lx28 lab=vdd}
C {devices/lab_pin.sym} 20 -1400 2 0 {name=lx29 lab=vdd}
T {W=0.84: stage-1 PMOS pair in series (D = t); at vdd, 2.1 GHz ring (1.2 V, band 7, ff) is 4 GHz of margin} 60 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1400 0 0 {name=MT2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1370 2 0 {name=lx30 lab=n1}
C {devices/lab_pin.sym} 400 -1400 0 0 {name=lx31 lab=cl}
C {devices/lab_pin.sym} 440 -1430 2 0 {name=lx32 lab=tx1}
C {devices/lab_pin.sym} 440 -1400 2 0 {name=lx33 lab=vdd}
T {W=0.84: clocked PMOS of the p-latch} 480 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1400 0 0 {name=MT3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -1430 2 0 {name=lx34 lab=n1}
C {devices/lab_pin.sym} 820 -1400 0 0 {name=lx35 lab=t}
C {devices/lab_pin.sym} 860 -1370 2 0 {name=lx36 lab=vss}
C {devices/lab_pin.sym} 860 -1400 2 0 {name=lx37 lab=vss}
T {W=0.42: stage-1 pull-down} 900 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1400 0 0 {name=MT4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1370 2 0 {name=lx38 lab=n2}
C {devices/lab_pin.sym} 1240 -1400 0 0 {name=lx39 lab=cl}
C {devices/lab_pin.sym} 1280 -1430 2 0 {name=lx40 lab=vdd}
C {devices/lab_pin.sym} 1280 -1400 2 0 {name=lx41 lab=vdd}
T {W=0.84: precharge of n2 while cl is low} 1320 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -1400 0 0 {name=MT5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1430 2 0 {name=lx42 lab=n2}
C {devices/lab_pin.sym} 1660 -1400 0 0 {name=lx43 lab=n1}
C {devices/lab_pin.sym} 1700 -1370 2 0 {name=lx44 lab=tx2}
C {devices/lab_pin.sym} 1700 -1400 2 0 {name=lx45 lab=vss}
T {W=0.84: evaluation pair of stage 2} 1740 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1400 0 0 {name=MT6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1430 2 0 {name=lx46 lab=tx2}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=lx47 lab=cl}
C {devices/lab_pin.sym} 2120 -1370 2 0 {name=lx48 lab=vss}
C {devices/lab_pin.sym} 2120 -1400 2 0 {name=lx49 lab=vss}
T {W=0.84: clocked foot} 2160 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MT7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1170 2 0 {name=lx50 lab=t}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=lx51 lab=n2}
C {devices/lab_pin.sym} 20 -1230 2 0 {name=lx52 lab=vdd}
C {devices/lab_pin.sym} 20 -1200 2 0 {name=lx53 lab=vdd}
T {W=0.84: output pull-up} 60 -1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1200 0 0 {name=MT8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1230 2 0 {name=lx54 lab=t}
C {devices/lab_pin.sym} 400 -1200 0 0 {name=lx55 lab=cl}
C {devices/lab_pin.sym} 440 -1170 2 0 {name=lx56 lab=tx3}
C {devices/lab_pin.sym} 440 -1200 2 0 {name=lx57 lab=vss}
T {W=0.84: clocked output pull-down} 480 -1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1200 0 0 {name=MT9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -1230 2 0 {name=lx58 lab=tx3}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=lx59 lab=n2}
C {devices/lab_pin.sym} 860 -1170 2 0 {name=lx60 lab=vss}
C {devices/lab_pin.sym} 860 -1200 2 0 {name=lx61 lab=vss}
T {W=0.84} 900 -1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1200 0 0 {name=MYn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1230 2 0 {name=lx62 lab=yb}
C {devices/lab_pin.sym} 1240 -1200 0 0 {name=lx63 lab=t}
C {devices/lab_pin.sym} 1280 -1170 2 0 {name=lx64 lab=vss}
C {devices/lab_pin.sym} 1280 -1200 2 0 {name=lx65 lab=vss}
T {W=0.42/0.84: buffers t (dynamic) to yb, which drives the out and ck chains} 1320 -1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1200 0 0 {name=MYp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1170 2 0 {name=lx66 lab=yb}
C {devices/lab_pin.sym} 1660 -1200 0 0 {name=lx67 lab=t}
C {devices/lab_pin.sym} 1700 -1230 2 0 {name=lx68 lab=vdd}
C {devices/lab_pin.sym} 1700 -1200 2 0 {name=lx69 lab=vdd}
T {W=0.84} 1740 -1260 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 -1200 0 0 {name=CW_n1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 -1230 0 0 {name=lx70 lab=n1}
C {devices/lab_pin.sym} 2100 -1170 0 0 {name=lx71 lab=vss}
T {1 fF: 3 um and two gates} 2160 -1260 0 0 0.15 0.15 {}
C {devices/capa.sym} 2520 -1200 0 0 {name=CW_n2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 -1230 0 0 {name=lx72 lab=n2}
C {devices/lab_pin.sym} 2520 -1170 0 0 {name=lx73 lab=vss}
T {1 fF} 2580 -1260 0 0 0.15 0.15 {}
C {devices/capa.sym} 2940 -1200 0 0 {name=CW_t m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2940 -1230 0 0 {name=lx74 lab=t}
C {devices/lab_pin.sym} 2940 -1170 0 0 {name=lx75 lab=vss}
T {1 fF} 3000 -1260 0 0 0.15 0.15 {}
C {devices/capa.sym} 3360 -1200 0 0 {name=CW_yb m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3360 -1230 0 0 {name=lx76 lab=yb}
C {devices/lab_pin.sym} 3360 -1170 0 0 {name=lx77 lab=vss}
T {2 fF: 8 um to the two chains} 3420 -1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MNo1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 2 0 {name=l107 lab=ob}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l108 lab=yb}
C {devices/lab_pin.sym} 2540 630 2 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2540 600 2 0 {name=l110 lab=vss}
T {W=0.42/0.84: inverter from yb towards out} 2580 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 600 0 0 {name=MPo1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 630 2 0 {name=l111 lab=ob}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l112 lab=yb}
C {devices/lab_pin.sym} 2960 570 2 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2960 600 2 0 {name=l114 lab=vdd}
T {W=0.42/0.84: inverter from yb towards the comparators' clock ck} 3000 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNo2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l115 lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l116 lab=ob}
C {devices/lab_pin.sym} 20 830 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l118 lab=vss}
T {W=1/2: drives 21 fF of route and psdiv's mux} 60 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPo2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 830 2 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 400 800 0 0 {name=l120 lab=ob}
C {devices/lab_pin.sym} 440 770 2 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 440 800 2 0 {name=l122 lab=vdd}
T {W=1/2: drives 21 fF of route and psdiv's mux} 480 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MNk1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 770 2 0 {name=l123 lab=kb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l124 lab=yb}
C {devices/lab_pin.sym} 860 830 2 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 860 800 2 0 {name=l126 lab=vss}
T {W=0.42/0.84: comparator clock, apart from out} 900 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MPk1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 830 2 0 {name=l127 lab=kb}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l128 lab=yb}
C {devices/lab_pin.sym} 1280 770 2 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1280 800 2 0 {name=l130 lab=vdd}
T {W=0.42/0.84: comparator clock, apart from out} 1320 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MNk2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 2 0 {name=l131 lab=ck}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l132 lab=kb}
C {devices/lab_pin.sym} 1700 830 2 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1700 800 2 0 {name=l134 lab=vss}
T {W=1/2: two comparators' tails and resets} 1740 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MPk2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 830 2 0 {name=l135 lab=ck}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l136 lab=kb}
C {devices/lab_pin.sym} 2120 770 2 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2120 800 2 0 {name=l138 lab=vdd}
T {W=1/2: two comparators' tails and resets} 2160 740 0 0 0.15 0.15 {}
C {devices/capa.sym} 2520 800 0 0 {name=CW_ck m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l139 lab=ck}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l140 lab=vss}
T {5 fF: 15 um, 2 tails and 8 reset gates' share} 2580 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2940 800 0 0 {name=RB1 W=0.35 L=97 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2940 770 0 0 {name=l141 lab=vbs}
C {devices/lab_pin.sym} 2940 830 0 0 {name=l142 lab=vb}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l143 lab=vss}
T {90 kOhm (0.35 x 97 um): vb = 0.55 vdd, 9 uA; from vdd through MPB} 3000 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RB2 W=0.35 L=118 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l144 lab=vb}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l146 lab=vss}
T {110 kOhm (0.35 x 118 um)} 60 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l147 lab=vb}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l148 lab=vss}
T {200 fF MIM: holds vb against the four RC legs} 480 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 0 0 {name=CIi W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l149 lab=ip}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l150 lab=cii}
T {43 fF MIM (4.5 x 4.5 um): AC coupling of ip (in series with the node and the preamp's gate), the same on in_} 900 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1000 0 0 {name=RIi W=0.35 L=215 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l151 lab=cii}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l152 lab=vb}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l153 lab=vss}
T {200 kOhm: 8.6 ns with 43 fF, corner 18 MHz, 3.3 deg at 320 MHz} 1320 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1000 0 0 {name=RRi W=0.35 L=215 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l154 lab=vb}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l155 lab=cri}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l156 lab=vss}
T {200 kOhm: the other side of the pair, the same RC} 1740 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CRi W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l157 lab=in_}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l158 lab=cri}
T {43 fF MIM from in_: the same load and kickback on both outputs of the I stage} 2160 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1000 0 0 {name=MCit L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 970 2 0 {name=l159 lab=tli}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l160 lab=ck}
C {devices/lab_pin.sym} 2540 1030 2 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 2540 1000 2 0 {name=l162 lab=vss}
T {W=1: clocked tail} 2580 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1000 0 0 {name=MCi1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 970 2 0 {name=l163 lab=dai}
C {devices/lab_pin.sym} 2920 1000 0 0 {name=l164 lab=pbi}
C {devices/lab_pin.sym} 2960 1030 2 0 {name=l165 lab=tli}
C {devices/lab_pin.sym} 2960 1000 2 0 {name=l166 lab=vss}
T {W=1 L=0.15: latch input pair behind the preamp; its offset is divided by the preamp's gain (about 2.3), and its small gate keeps the kick on the preamp's output small} 3000 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MCi2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l167 lab=dbi}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l168 lab=pai}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l169 lab=tli}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l170 lab=vss}
T {W=1 L=0.15: latch input pair} 60 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MCi3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 2 0 {name=l171 lab=xai}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l172 lab=xbi}
C {devices/lab_pin.sym} 440 1230 2 0 {name=l173 lab=dai}
C {devices/lab_pin.sym} 440 1200 2 0 {name=l174 lab=vss}
T {W=1: latch NMOS} 480 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MCi4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 2 0 {name=l175 lab=xbi}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l176 lab=xai}
C {devices/lab_pin.sym} 860 1230 2 0 {name=l177 lab=dbi}
C {devices/lab_pin.sym} 860 1200 2 0 {name=l178 lab=vss}
T {W=1: latch NMOS} 900 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MCi5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1230 2 0 {name=l179 lab=xai}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l180 lab=xbi}
C {devices/lab_pin.sym} 1280 1170 2 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1280 1200 2 0 {name=l182 lab=vdd}
T {W=1: latch PMOS} 1320 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MCi6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1230 2 0 {name=l183 lab=xbi}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l184 lab=xai}
C {devices/lab_pin.sym} 1700 1170 2 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1700 1200 2 0 {name=l186 lab=vdd}
T {W=1: latch PMOS} 1740 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MCir0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l187 lab=xai}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l188 lab=ck}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l190 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 2160 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1200 0 0 {name=MCir1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1230 2 0 {name=l191 lab=xbi}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l192 lab=ck}
C {devices/lab_pin.sym} 2540 1170 2 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2540 1200 2 0 {name=l194 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 2580 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1200 0 0 {name=MCir2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 1230 2 0 {name=l195 lab=dai}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l196 lab=ck}
C {devices/lab_pin.sym} 2960 1170 2 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2960 1200 2 0 {name=l198 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 3000 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MCir3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l199 lab=dbi}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l200 lab=ck}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l202 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MNSRiaa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 2 0 {name=l203 lab=qpi}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l204 lab=xai}
C {devices/lab_pin.sym} 440 1430 2 0 {name=l205 lab=SRia_x}
C {devices/lab_pin.sym} 440 1400 2 0 {name=l206 lab=vss}
T {W=0.42: two in series, twice the inverter NMOS (NAND latch, set by xa)} 480 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MNSRiab L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 2 0 {name=l207 lab=SRia_x}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l208 lab=qmi}
C {devices/lab_pin.sym} 860 1430 2 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 860 1400 2 0 {name=l210 lab=vss}
T {W=0.42: series pull-down (NAND latch, set by xa)} 900 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1400 0 0 {name=MPSRiaa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1430 2 0 {name=l211 lab=qpi}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l212 lab=xai}
C {devices/lab_pin.sym} 1280 1370 2 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1280 1400 2 0 {name=l214 lab=vdd}
T {W=0.42: parallel pull-up, one PMOS alone matches the NMOS stack} 1320 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1400 0 0 {name=MPSRiab L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1430 2 0 {name=l215 lab=qpi}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l216 lab=qmi}
C {devices/lab_pin.sym} 1700 1370 2 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1700 1400 2 0 {name=l218 lab=vdd}
T {W=0.42: parallel pull-up (NAND latch, set by xa)} 1740 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MNSRiba L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 2 0 {name=l219 lab=qmi}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l220 lab=xbi}
C {devices/lab_pin.sym} 2120 1430 2 0 {name=l221 lab=SRib_x}
C {devices/lab_pin.sym} 2120 1400 2 0 {name=l222 lab=vss}
T {W=0.42: two in series, twice the inverter NMOS (NAND latch, set by xb)} 2160 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1400 0 0 {name=MNSRibb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1370 2 0 {name=l223 lab=SRib_x}
C {devices/lab_pin.sym} 2500 1400 0 0 {name=l224 lab=qpi}
C {devices/lab_pin.sym} 2540 1430 2 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 2540 1400 2 0 {name=l226 lab=vss}
T {W=0.42: series pull-down (NAND latch, set by xb)} 2580 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1400 0 0 {name=MPSRiba L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 1430 2 0 {name=l227 lab=qmi}
C {devices/lab_pin.sym} 2920 1400 0 0 {name=l228 lab=xbi}
C {devices/lab_pin.sym} 2960 1370 2 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 2960 1400 2 0 {name=l230 lab=vdd}
T {W=0.42: parallel pull-up, one PMOS alone matches the NMOS stack} 3000 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPSRibb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l231 lab=qmi}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l232 lab=qpi}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l234 lab=vdd}
T {W=0.42: parallel pull-up (NAND latch, set by xb)} 60 1540 0 0 0.15 0.15 {}
C {devices/capa.sym} 420 1600 0 0 {name=CW_cii m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l235 lab=cii}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l236 lab=vss}
T {2 fF: 5 um and one gate} 480 1540 0 0 0.15 0.15 {}
C {devices/capa.sym} 840 1600 0 0 {name=CW_cri m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l237 lab=cri}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l238 lab=vss}
T {2 fF: 5 um and one gate} 900 1540 0 0 0.15 0.15 {}
C {devices/capa.sym} 1260 1600 0 0 {name=CW_xai m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l239 lab=xai}
C {devices/lab_pin.sym} 1260 1630 0 0 {name=l240 lab=vss}
T {2 fF} 1320 1540 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 1600 0 0 {name=CW_xbi m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1680 1570 0 0 {name=l241 lab=xbi}
C {devices/lab_pin.sym} 1680 1630 0 0 {name=l242 lab=vss}
T {2 fF} 1740 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=CIq W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l243 lab=qp}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l244 lab=ciq}
T {43 fF MIM (4.5 x 4.5 um): AC coupling of qp (in series with the node and the preamp's gate), the same on qn} 2160 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 1600 0 0 {name=RIq W=0.35 L=215 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l245 lab=ciq}
C {devices/lab_pin.sym} 2520 1630 0 0 {name=l246 lab=vb}
C {devices/lab_pin.sym} 2500 1600 0 0 {name=l247 lab=vss}
T {200 kOhm: 8.6 ns with 43 fF, corner 18 MHz, 3.3 deg at 320 MHz} 2580 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2940 1600 0 0 {name=RRq W=0.35 L=215 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2940 1570 0 0 {name=l248 lab=vb}
C {devices/lab_pin.sym} 2940 1630 0 0 {name=l249 lab=crq}
C {devices/lab_pin.sym} 2920 1600 0 0 {name=l250 lab=vss}
T {200 kOhm: the other side of the pair, the same RC} 3000 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CRq W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l251 lab=qn}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l252 lab=crq}
T {43 fF MIM from qn: the same load and kickback on both outputs of the Q stage} 60 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MCqt L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 2 0 {name=l253 lab=tlq}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l254 lab=ck}
C {devices/lab_pin.sym} 440 1830 2 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 440 1800 2 0 {name=l256 lab=vss}
T {W=1: clocked tail} 480 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=MCq1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 2 0 {name=l257 lab=daq}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l258 lab=pbq}
C {devices/lab_pin.sym} 860 1830 2 0 {name=l259 lab=tlq}
C {devices/lab_pin.sym} 860 1800 2 0 {name=l260 lab=vss}
T {W=1 L=0.15: latch input pair behind the preamp; its offset is divided by the preamp's gain (about 2.3), and its small gate keeps the kick on the preamp's output small} 900 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1800 0 0 {name=MCq2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1770 2 0 {name=l261 lab=dbq}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l262 lab=paq}
C {devices/lab_pin.sym} 1280 1830 2 0 {name=l263 lab=tlq}
C {devices/lab_pin.sym} 1280 1800 2 0 {name=l264 lab=vss}
T {W=1 L=0.15: latch input pair} 1320 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=MCq3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 2 0 {name=l265 lab=xaq}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l266 lab=xbq}
C {devices/lab_pin.sym} 1700 1830 2 0 {name=l267 lab=daq}
C {devices/lab_pin.sym} 1700 1800 2 0 {name=l268 lab=vss}
T {W=1: latch NMOS} 1740 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=MCq4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 2 0 {name=l269 lab=xbq}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l270 lab=xaq}
C {devices/lab_pin.sym} 2120 1830 2 0 {name=l271 lab=dbq}
C {devices/lab_pin.sym} 2120 1800 2 0 {name=l272 lab=vss}
T {W=1: latch NMOS} 2160 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1800 0 0 {name=MCq5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1830 2 0 {name=l273 lab=xaq}
C {devices/lab_pin.sym} 2500 1800 0 0 {name=l274 lab=xbq}
C {devices/lab_pin.sym} 2540 1770 2 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 2540 1800 2 0 {name=l276 lab=vdd}
T {W=1: latch PMOS} 2580 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1800 0 0 {name=MCq6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 1830 2 0 {name=l277 lab=xbq}
C {devices/lab_pin.sym} 2920 1800 0 0 {name=l278 lab=xaq}
C {devices/lab_pin.sym} 2960 1770 2 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 2960 1800 2 0 {name=l280 lab=vdd}
T {W=1: latch PMOS} 3000 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MCqr0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l281 lab=xaq}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l282 lab=ck}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l284 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 60 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=MCqr1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2030 2 0 {name=l285 lab=xbq}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l286 lab=ck}
C {devices/lab_pin.sym} 440 1970 2 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 440 2000 2 0 {name=l288 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 480 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2000 0 0 {name=MCqr2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2030 2 0 {name=l289 lab=daq}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l290 lab=ck}
C {devices/lab_pin.sym} 860 1970 2 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 860 2000 2 0 {name=l292 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 900 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2000 0 0 {name=MCqr3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2030 2 0 {name=l293 lab=dbq}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l294 lab=ck}
C {devices/lab_pin.sym} 1280 1970 2 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 1280 2000 2 0 {name=l296 lab=vdd}
T {W=0.5: reset to vdd while ck is low} 1320 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2000 0 0 {name=MNSRqaa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1970 2 0 {name=l297 lab=qpq}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l298 lab=xaq}
C {devices/lab_pin.sym} 1700 2030 2 0 {name=l299 lab=SRqa_x}
C {devices/lab_pin.sym} 1700 2000 2 0 {name=l300 lab=vss}
T {W=0.42: two in series, twice the inverter NMOS (NAND latch, set by xa)} 1740 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MNSRqab L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 2 0 {name=l301 lab=SRqa_x}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l302 lab=qmq}
C {devices/lab_pin.sym} 2120 2030 2 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2120 2000 2 0 {name=l304 lab=vss}
T {W=0.42: series pull-down (NAND latch, set by xa)} 2160 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2000 0 0 {name=MPSRqaa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 2030 2 0 {name=l305 lab=qpq}
C {devices/lab_pin.sym} 2500 2000 0 0 {name=l306 lab=xaq}
C {devices/lab_pin.sym} 2540 1970 2 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 2540 2000 2 0 {name=l308 lab=vdd}
T {W=0.42: parallel pull-up, one PMOS alone matches the NMOS stack} 2580 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 2000 0 0 {name=MPSRqab L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 2030 2 0 {name=l309 lab=qpq}
C {devices/lab_pin.sym} 2920 2000 0 0 {name=l310 lab=qmq}
C {devices/lab_pin.sym} 2960 1970 2 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 2960 2000 2 0 {name=l312 lab=vdd}
T {W=0.42: parallel pull-up (NAND latch, set by xa)} 3000 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNSRqba L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l313 lab=qmq}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l314 lab=xbq}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l315 lab=SRqb_x}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l316 lab=vss}
T {W=0.42: two in series, twice the inverter NMOS (NAND latch, set by xb)} 60 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MNSRqbb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 2 0 {name=l317 lab=SRqb_x}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l318 lab=qpq}
C {devices/lab_pin.sym} 440 2230 2 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 440 2200 2 0 {name=l320 lab=vss}
T {W=0.42: series pull-down (NAND latch, set by xb)} 480 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2200 0 0 {name=MPSRqba L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2230 2 0 {name=l321 lab=qmq}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l322 lab=xbq}
C {devices/lab_pin.sym} 860 2170 2 0 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 860 2200 2 0 {name=l324 lab=vdd}
T {W=0.42: parallel pull-up, one PMOS alone matches the NMOS stack} 900 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2200 0 0 {name=MPSRqbb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2230 2 0 {name=l325 lab=qmq}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l326 lab=qpq}
C {devices/lab_pin.sym} 1280 2170 2 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1280 2200 2 0 {name=l328 lab=vdd}
T {W=0.42: parallel pull-up (NAND latch, set by xb)} 1320 2140 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 2200 0 0 {name=CW_ciq m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1680 2170 0 0 {name=l329 lab=ciq}
C {devices/lab_pin.sym} 1680 2230 0 0 {name=l330 lab=vss}
T {2 fF: 5 um and one gate} 1740 2140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 2200 0 0 {name=CW_crq m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 2170 0 0 {name=l331 lab=crq}
C {devices/lab_pin.sym} 2100 2230 0 0 {name=l332 lab=vss}
T {2 fF: 5 um and one gate} 2160 2140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2520 2200 0 0 {name=CW_xaq m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 2170 0 0 {name=l333 lab=xaq}
C {devices/lab_pin.sym} 2520 2230 0 0 {name=l334 lab=vss}
T {2 fF} 2580 2140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2940 2200 0 0 {name=CW_xbq m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2940 2170 0 0 {name=l335 lab=xbq}
C {devices/lab_pin.sym} 2940 2230 0 0 {name=l336 lab=vss}
T {2 fF} 3000 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNq0o L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l337 lab=q0}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l338 lab=qpi}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l340 lab=vss}
T {W=0.42/0.84: q0 = not I, to the logic} 60 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2400 0 0 {name=MPq0o L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2430 2 0 {name=l341 lab=q0}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l342 lab=qpi}
C {devices/lab_pin.sym} 440 2370 2 0 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 440 2400 2 0 {name=l344 lab=vdd}
T {W=0.42/0.84: q0 = not I, to the logic} 480 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MNq1o L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 2 0 {name=l345 lab=q1}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l346 lab=qpq}
C {devices/lab_pin.sym} 860 2430 2 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 860 2400 2 0 {name=l348 lab=vss}
T {W=0.42/0.84: q1 = not Q, to the logic} 900 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2400 0 0 {name=MPq1o L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2430 2 0 {name=l349 lab=q1}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l350 lab=qpq}
C {devices/lab_pin.sym} 1280 2370 2 0 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 1280 2400 2 0 {name=l352 lab=vdd}
T {W=0.42/0.84: q1 = not Q, to the logic} 1320 2340 0 0 0.15 0.15 {}
T {Preamps: each divider pair (AC-coupled, at vb) drives an always-on NMOS pair with res_high_po loads, and the latch takes the preamp's outputs: the latch's kick lands on the preamp, not on the divider.} 0 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MPi1 L=0.3 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 2 0 {name=lpi1a lab=pai}
C {devices/lab_pin.sym} -20 2700 0 0 {name=lpi1b lab=cii}
C {devices/lab_pin.sym} 20 2730 2 0 {name=lpi1c lab=spi}
C {devices/lab_pin.sym} 20 2700 2 0 {name=lpi1d lab=vss}
T {W=2 L=0.3: preamp pair, sigma(offset) near 5 mV against 65 mV of least differential amplitude after coupling; always on (2.7 uA, gm 53 uS at tt), so the divider sees a constant gate load} 60 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2700 0 0 {name=MPi2 L=0.3 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2670 2 0 {name=lpi2a lab=pbi}
C {devices/lab_pin.sym} 400 2700 0 0 {name=lpi2b lab=cri}
C {devices/lab_pin.sym} 440 2730 2 0 {name=lpi2c lab=spi}
C {devices/lab_pin.sym} 440 2700 2 0 {name=lpi2d lab=vss}
T {W=2 L=0.3: preamp pair} 480 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 2700 0 0 {name=RLi1 W=0.35 L=43 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 2670 0 0 {name=lpi3a lab=vdd}
C {devices/lab_pin.sym} 840 2730 0 0 {name=lpi3b lab=pai}
C {devices/lab_pin.sym} 820 2700 0 0 {name=lpi3c lab=vss}
T {about 44 kOhm (0.35 x 43 um): 0.12 V of drop at 2.7 uA, a gain of about 2.3 with the pair's gm (tt), the latch's inputs near 1.68 V} 900 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2700 0 0 {name=RLi2 W=0.35 L=43 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1260 2670 0 0 {name=lpi4a lab=vdd}
C {devices/lab_pin.sym} 1260 2730 0 0 {name=lpi4b lab=pbi}
C {devices/lab_pin.sym} 1240 2700 0 0 {name=lpi4c lab=vss}
T {44 kOhm: equal load} 1320 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2700 0 0 {name=RTi W=0.35 L=48 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1680 2670 0 0 {name=lpi5a lab=spi}
C {devices/lab_pin.sym} 1680 2730 0 0 {name=lpi5b lab=vss}
C {devices/lab_pin.sym} 1660 2700 0 0 {name=lpi5c lab=vss}
T {about 49 kOhm (0.35 x 48 um) tail: 5.5 uA from the 0.27 V at the sources (vb less Vgs, tt); two preamps add about 16 uW} 1740 2640 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 2700 0 0 {name=CWpai m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=lpi6a lab=pai}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=lpi6b lab=vss}
T {2 fF: 5 um and one latch gate} 2160 2640 0 0 0.15 0.15 {}
C {devices/capa.sym} 2520 2700 0 0 {name=CWpbi m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 2670 0 0 {name=lpi7a lab=pbi}
C {devices/lab_pin.sym} 2520 2730 0 0 {name=lpi7b lab=vss}
T {2 fF: 5 um and one latch gate} 2580 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=MPq1 L=0.3 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 2 0 {name=lpq8a lab=paq}
C {devices/lab_pin.sym} -20 3100 0 0 {name=lpq8b lab=ciq}
C {devices/lab_pin.sym} 20 3130 2 0 {name=lpq8c lab=spq}
C {devices/lab_pin.sym} 20 3100 2 0 {name=lpq8d lab=vss}
T {W=2 L=0.3: preamp pair, sigma(offset) near 5 mV against 65 mV of least differential amplitude after coupling; always on (2.7 uA, gm 53 uS at tt), so the divider sees a constant gate load} 60 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3100 0 0 {name=MPq2 L=0.3 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3070 2 0 {name=lpq9a lab=pbq}
C {devices/lab_pin.sym} 400 3100 0 0 {name=lpq9b lab=crq}
C {devices/lab_pin.sym} 440 3130 2 0 {name=lpq9c lab=spq}
C {devices/lab_pin.sym} 440 3100 2 0 {name=lpq9d lab=vss}
T {W=2 L=0.3: preamp pair} 480 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 3100 0 0 {name=RLq1 W=0.35 L=43 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 3070 0 0 {name=lpq10a lab=vdd}
C {devices/lab_pin.sym} 840 3130 0 0 {name=lpq10b lab=paq}
C {devices/lab_pin.sym} 820 3100 0 0 {name=lpq10c lab=vss}
T {about 44 kOhm (0.35 x 43 um): 0.12 V of drop at 2.7 uA, a gain of about 2.3 with the pair's gm (tt), the latch's inputs near 1.68 V} 900 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 3100 0 0 {name=RLq2 W=0.35 L=43 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1260 3070 0 0 {name=lpq11a lab=vdd}
C {devices/lab_pin.sym} 1260 3130 0 0 {name=lpq11b lab=pbq}
C {devices/lab_pin.sym} 1240 3100 0 0 {name=lpq11c lab=vss}
T {44 kOhm: equal load} 1320 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1680 3100 0 0 {name=RTq W=0.35 L=48 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1680 3070 0 0 {name=lpq12a lab=spq}
C {devices/lab_pin.sym} 1680 3130 0 0 {name=lpq12b lab=vss}
C {devices/lab_pin.sym} 1660 3100 0 0 {name=lpq12c lab=vss}
T {about 49 kOhm (0.35 x 48 um) tail: 5.5 uA from the 0.27 V at the sources (vb less Vgs, tt); two preamps add about 16 uW} 1740 3040 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 3100 0 0 {name=CWpaq m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 3070 0 0 {name=lpq13a lab=paq}
C {devices/lab_pin.sym} 2100 3130 0 0 {name=lpq13b lab=vss}
T {2 fF: 5 um and one latch gate} 2160 3040 0 0 0.15 0.15 {}
C {devices/capa.sym} 2520 3100 0 0 {name=CWpbq m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2520 3070 0 0 {name=lpq14a lab=pbq}
C {devices/lab_pin.sym} 2520 3130 0 0 {name=lpq14b lab=vss}
T {2 fF: 5 um and one latch gate} 2580 3040 0 0 0.15 0.15 {}
T {Power-down: pd = 1 cuts every current (input inverter, vb divider and so the preamps) and parks x1 high, cl low, t high, out and ck low (comparators in reset); nothing floats.} 0 3340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MIPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 2 0 {name=lMIPnd lab=pdb}
C {devices/lab_pin.sym} -20 3500 0 0 {name=lMIPng lab=pd}
C {devices/lab_pin.sym} 20 3530 2 0 {name=lMIPns lab=vss}
C {devices/lab_pin.sym} 20 3500 2 0 {name=lMIPnb lab=vss}
T {W=0.42: pd inverter (min), pdb for the switches; static} 60 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3500 0 0 {name=MIPp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3470 2 0 {name=lMIPps lab=vdd}
C {devices/lab_pin.sym} 400 3500 0 0 {name=lMIPpg lab=pd}
C {devices/lab_pin.sym} 440 3530 2 0 {name=lMIPpd lab=pdb}
C {devices/lab_pin.sym} 440 3500 2 0 {name=lMIPpb lab=vdd}
T {W=0.84: PMOS twice the NMOS} 480 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3500 0 0 {name=MSX L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3470 2 0 {name=lMSXd lab=xs}
C {devices/lab_pin.sym} 820 3500 0 0 {name=lMSXg lab=pdb}
C {devices/lab_pin.sym} 860 3530 2 0 {name=lMSXs lab=vss}
C {devices/lab_pin.sym} 860 3500 2 0 {name=lMSXb lab=vss}
T {W=1.26 (3x MA1n): in series with the input NMOS, on (about 0.35 kOhm) but in standby; the ring's dummy carries a copy, so on is still loaded as op} 900 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3500 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3470 2 0 {name=lMPXs lab=vdd}
C {devices/lab_pin.sym} 1240 3500 0 0 {name=lMPXg lab=pdb}
C {devices/lab_pin.sym} 1280 3530 2 0 {name=lMPXd lab=x1}
C {devices/lab_pin.sym} 1280 3500 2 0 {name=lMPXb lab=vdd}
T {W=0.42 (min): parks x1 high in standby; RF then takes xi to vdd too, so no current flows in RF; a copy in the ring's dummy} 1320 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3500 0 0 {name=MPT L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3470 2 0 {name=lMPTs lab=vdd}
C {devices/lab_pin.sym} 1660 3500 0 0 {name=lMPTg lab=pdb}
C {devices/lab_pin.sym} 1700 3530 2 0 {name=lMPTd lab=t}
C {devices/lab_pin.sym} 1700 3500 2 0 {name=lMPTb lab=vdd}
T {W=0.42 (min): holds t high in standby, where cl is low and the TSPC would leave t floating; n1 low, n2 high, yb low} 1740 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3500 0 0 {name=MPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3470 2 0 {name=lMPBs lab=vdd}
C {devices/lab_pin.sym} 2080 3500 0 0 {name=lMPBg lab=pd}
C {devices/lab_pin.sym} 2120 3530 2 0 {name=lMPBd lab=vbs}
C {devices/lab_pin.sym} 2120 3500 2 0 {name=lMPBb lab=vdd}
T {W=4: the vb divider's switch (about 0.7 kOhm on, vb 2.5 mV lower); off in standby, RB2 takes vb to vss and the preamps' pairs are off} 2160 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=MRi L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 2 0 {name=lMRid lab=qmi}
C {devices/lab_pin.sym} -20 3700 0 0 {name=lMRig lab=pd}
C {devices/lab_pin.sym} 20 3730 2 0 {name=lMRis lab=vss}
C {devices/lab_pin.sym} 20 3700 2 0 {name=lMRib lab=vss}
T {W=0.42 (min): sets I's NAND latch in standby (qmi low, qpi high, q0 low), where both its set inputs are held high by the reset: no latch rests between its states; the sequencer aligns the tap again after a wake} 60 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3700 0 0 {name=MRq L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3670 2 0 {name=lMRqd lab=qmq}
C {devices/lab_pin.sym} 400 3700 0 0 {name=lMRqg lab=pd}
C {devices/lab_pin.sym} 440 3730 2 0 {name=lMRqs lab=vss}
C {devices/lab_pin.sym} 440 3700 2 0 {name=lMRqb lab=vss}
T {W=0.42: the same on Q's latch (q1 low)} 480 3640 0 0 0.15 0.15 {}
