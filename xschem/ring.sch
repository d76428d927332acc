v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -80 -400 0 0 {name=p1 lab=vreg}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=b2}
C {devices/opin.sym} -80 -280 0 0 {name=p5 lab=op}
C {devices/opin.sym} -80 -250 0 0 {name=p6 lab=on}
C {devices/iopin.sym} -80 -220 0 0 {name=p7 lab=vss}
T {ring: two 3-inverter rings on vreg, cross-coupled by back-to-back inverters (pseudo-differential).} 200 -500 0 0 0.3 0.3 {}
T {Band = 4*b2+2*b1+b0 adds switched fingers of 1.5, 3 and 6 units to a base of 3 units (unit 0.6/0.15 NMOS) in every inverter.} 200 -475 0 0 0.3 0.3 {}
T {ring p: p1 p2 op; ring n: n1 n2 on. NMOS at L = 0.15 and lvt PMOS at 0.35 (its minimum): at L = 0.3 band 7 made only 666 MHz at ss 125 C. Switches at minimum L.} 200 -450 0 0 0.3 0.3 {}
T {band complements on vreg: the PMOS switches conduct when their gate is 0} 180 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l1 lab=bb0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=b0}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
T {min inverter: drives 6 switch gates, static} 140 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 0 0 {name=MBP0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 2 0 {name=l5 lab=vreg}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 480 30 2 0 {name=l7 lab=bb0}
C {devices/lab_pin.sym} 480 0 2 0 {name=l8 lab=vreg}
T {b at vdd > vreg turns it fully off} 400 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l9 lab=bb1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 740 30 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 2 0 {name=l12 lab=vss}
T {min inverter: drives 6 switch gates, static} 660 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=MBP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 2 0 {name=l13 lab=vreg}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=b1}
C {devices/lab_pin.sym} 1000 30 2 0 {name=l15 lab=bb1}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l16 lab=vreg}
T {b at vdd > vreg turns it fully off} 920 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 2 0 {name=l17 lab=bb2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=b2}
C {devices/lab_pin.sym} 1260 30 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l20 lab=vss}
T {min inverter: drives 6 switch gates, static} 1180 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MBP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l21 lab=vreg}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=b2}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l23 lab=bb2}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l24 lab=vreg}
T {b at vdd > vreg turns it fully off} 1440 45 0 0 0.18 0.18 {}
T {stage P1: op -> p1} 180 90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MNP1 L=0.15 W=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=l25 lab=p1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=op}
C {devices/lab_pin.sym} 220 230 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l28 lab=vss}
T {base: 3 units of 0.6/0.15 (lvt), sets band 0} 140 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=MPP1 L=0.35 W=1.6 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 170 2 0 {name=l29 lab=vreg}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 lab=op}
C {devices/lab_pin.sym} 480 230 2 0 {name=l31 lab=p1}
C {devices/lab_pin.sym} 480 200 2 0 {name=l32 lab=vreg}
T {base PMOS 3 x 1.6/0.35: 2.7x the NMOS width at 0.35, the lvt PMOS minimum L (W/L 1.14x the NMOS)} 400 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MNP1f0 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 2 0 {name=l33 lab=p1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=op}
C {devices/lab_pin.sym} 740 230 2 0 {name=l35 lab=snP10}
C {devices/lab_pin.sym} 740 200 2 0 {name=l36 lab=vss}
T {finger of bit 0: 1 x 0.9/0.15 = 1.5 base units} 660 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MNP1s0 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 2 0 {name=l37 lab=snP10}
C {devices/lab_pin.sym} 960 200 0 0 {name=l38 lab=b0}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l40 lab=vss}
T {switch: gate at vdd, min L, low R} 920 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 200 0 0 {name=MPP1f0 L=0.35 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 2 0 {name=l41 lab=spP10}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l42 lab=op}
C {devices/lab_pin.sym} 1260 230 2 0 {name=l43 lab=p1}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l44 lab=vreg}
T {finger of bit 0: 1 x 2.4/0.35, 2.7x the NMOS finger width} 1180 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MPP1s0 L=0.35 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 2 0 {name=l45 lab=vreg}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=bb0}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l47 lab=spP10}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l48 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=MNP1f1 L=0.15 W=0.9 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 2 0 {name=l49 lab=p1}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l50 lab=op}
C {devices/lab_pin.sym} 1780 230 2 0 {name=l51 lab=snP11}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l52 lab=vss}
T {finger of bit 1: 2 x 0.9/0.15 = 3 base units} 1700 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MNP1s1 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 2 0 {name=l53 lab=snP11}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 2040 230 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2040 200 2 0 {name=l56 lab=vss}
T {switch: gate at vdd, min L, low R} 1960 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPP1f1 L=0.35 W=2.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 2 0 {name=l57 lab=spP11}
C {devices/lab_pin.sym} 180 400 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 220 430 2 0 {name=l59 lab=p1}
C {devices/lab_pin.sym} 220 400 2 0 {name=l60 lab=vreg}
T {finger of bit 1: 2 x 2.4/0.35, 2.7x the NMOS finger width} 140 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=MPP1s1 L=0.35 W=4.8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 370 2 0 {name=l61 lab=vreg}
C {devices/lab_pin.sym} 440 400 0 0 {name=l62 lab=bb1}
C {devices/lab_pin.sym} 480 430 2 0 {name=l63 lab=spP11}
C {devices/lab_pin.sym} 480 400 2 0 {name=l64 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 400 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=MNP1f2 L=0.15 W=0.9 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 370 2 0 {name=l65 lab=p1}
C {devices/lab_pin.sym} 700 400 0 0 {name=l66 lab=op}
C {devices/lab_pin.sym} 740 430 2 0 {name=l67 lab=snP12}
C {devices/lab_pin.sym} 740 400 2 0 {name=l68 lab=vss}
T {finger of bit 2: 4 x 0.9/0.15 = 6 base units} 660 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MNP1s2 L=0.15 W=1.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 2 0 {name=l69 lab=snP12}
C {devices/lab_pin.sym} 960 400 0 0 {name=l70 lab=b2}
C {devices/lab_pin.sym} 1000 430 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1000 400 2 0 {name=l72 lab=vss}
T {switch: gate at vdd, min L, low R} 920 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MPP1f2 L=0.35 W=2.4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 2 0 {name=l73 lab=spP12}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l74 lab=op}
C {devices/lab_pin.sym} 1260 430 2 0 {name=l75 lab=p1}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l76 lab=vreg}
T {finger of bit 2: 4 x 2.4/0.35, 2.7x the NMOS finger width} 1180 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MPP1s2 L=0.35 W=4.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 2 0 {name=l77 lab=vreg}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l78 lab=bb2}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l79 lab=spP12}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l80 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 445 0 0 0.18 0.18 {}
T {stage P2: p1 -> p2} 180 490 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MNP2 L=0.15 W=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=l81 lab=p2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l82 lab=p1}
C {devices/lab_pin.sym} 220 630 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 220 600 2 0 {name=l84 lab=vss}
T {base: 3 units of 0.6/0.15 (lvt), sets band 0} 140 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=MPP2 L=0.35 W=1.6 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 570 2 0 {name=l85 lab=vreg}
C {devices/lab_pin.sym} 440 600 0 0 {name=l86 lab=p1}
C {devices/lab_pin.sym} 480 630 2 0 {name=l87 lab=p2}
C {devices/lab_pin.sym} 480 600 2 0 {name=l88 lab=vreg}
T {base PMOS 3 x 1.6/0.35: 2.7x the NMOS width at 0.35, the lvt PMOS minimum L (W/L 1.14x the NMOS)} 400 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=MNP2f0 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 2 0 {name=l89 lab=p2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l90 lab=p1}
C {devices/lab_pin.sym} 740 630 2 0 {name=l91 lab=snP20}
C {devices/lab_pin.sym} 740 600 2 0 {name=l92 lab=vss}
T {finger of bit 0: 1 x 0.9/0.15 = 1.5 base units} 660 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MNP2s0 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 2 0 {name=l93 lab=snP20}
C {devices/lab_pin.sym} 960 600 0 0 {name=l94 lab=b0}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1000 600 2 0 {name=l96 lab=vss}
T {switch: gate at vdd, min L, low R} 920 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 600 0 0 {name=MPP2f0 L=0.35 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 2 0 {name=l97 lab=spP20}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l98 lab=p1}
C {devices/lab_pin.sym} 1260 630 2 0 {name=l99 lab=p2}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l100 lab=vreg}
T {finger of bit 0: 1 x 2.4/0.35, 2.7x the NMOS finger width} 1180 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MPP2s0 L=0.35 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l101 lab=vreg}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l102 lab=bb0}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l103 lab=spP20}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l104 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 600 0 0 {name=MNP2f1 L=0.15 W=0.9 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 2 0 {name=l105 lab=p2}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l106 lab=p1}
C {devices/lab_pin.sym} 1780 630 2 0 {name=l107 lab=snP21}
C {devices/lab_pin.sym} 1780 600 2 0 {name=l108 lab=vss}
T {finger of bit 1: 2 x 0.9/0.15 = 3 base units} 1700 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MNP2s1 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 2 0 {name=l109 lab=snP21}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l110 lab=b1}
C {devices/lab_pin.sym} 2040 630 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l112 lab=vss}
T {switch: gate at vdd, min L, low R} 1960 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPP2f1 L=0.35 W=2.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 2 0 {name=l113 lab=spP21}
C {devices/lab_pin.sym} 180 800 0 0 {name=l114 lab=p1}
C {devices/lab_pin.sym} 220 830 2 0 {name=l115 lab=p2}
C {devices/lab_pin.sym} 220 800 2 0 {name=l116 lab=vreg}
T {finger of bit 1: 2 x 2.4/0.35, 2.7x the NMOS finger width} 140 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=MPP2s1 L=0.35 W=4.8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 770 2 0 {name=l117 lab=vreg}
C {devices/lab_pin.sym} 440 800 0 0 {name=l118 lab=bb1}
C {devices/lab_pin.sym} 480 830 2 0 {name=l119 lab=spP21}
C {devices/lab_pin.sym} 480 800 2 0 {name=l120 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 400 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=MNP2f2 L=0.15 W=0.9 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 2 0 {name=l121 lab=p2}
C {devices/lab_pin.sym} 700 800 0 0 {name=l122 lab=p1}
C {devices/lab_pin.sym} 740 830 2 0 {name=l123 lab=snP22}
C {devices/lab_pin.sym} 740 800 2 0 {name=l124 lab=vss}
T {finger of bit 2: 4 x 0.9/0.15 = 6 base units} 660 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MNP2s2 L=0.15 W=1.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 2 0 {name=l125 lab=snP22}
C {devices/lab_pin.sym} 960 800 0 0 {name=l126 lab=b2}
C {devices/lab_pin.sym} 1000 830 2 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1000 800 2 0 {name=l128 lab=vss}
T {switch: gate at vdd, min L, low R} 920 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 800 0 0 {name=MPP2f2 L=0.35 W=2.4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 2 0 {name=l129 lab=spP22}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l130 lab=p1}
C {devices/lab_pin.sym} 1260 830 2 0 {name=l131 lab=p2}
C {devices/lab_pin.sym} 1260 800 2 0 {name=l132 lab=vreg}
T {finger of bit 2: 4 x 2.4/0.35, 2.7x the NMOS finger width} 1180 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MPP2s2 L=0.35 W=4.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l133 lab=vreg}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l134 lab=bb2}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l135 lab=spP22}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l136 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 845 0 0 0.18 0.18 {}
T {stage P3: p2 -> op} 180 890 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MNP3 L=0.15 W=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 970 2 0 {name=l137 lab=op}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l138 lab=p2}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l140 lab=vss}
T {base: 3 units of 0.6/0.15 (lvt), sets band 0} 140 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1000 0 0 {name=MPP3 L=0.35 W=1.6 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 970 2 0 {name=l141 lab=vreg}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l142 lab=p2}
C {devices/lab_pin.sym} 480 1030 2 0 {name=l143 lab=op}
C {devices/lab_pin.sym} 480 1000 2 0 {name=l144 lab=vreg}
T {base PMOS 3 x 1.6/0.35: 2.7x the NMOS width at 0.35, the lvt PMOS minimum L (W/L 1.14x the NMOS)} 400 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=MNP3f0 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 970 2 0 {name=l145 lab=op}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l146 lab=p2}
C {devices/lab_pin.sym} 740 1030 2 0 {name=l147 lab=snP30}
C {devices/lab_pin.sym} 740 1000 2 0 {name=l148 lab=vss}
T {finger of bit 0: 1 x 0.9/0.15 = 1.5 base units} 660 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MNP3s0 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 2 0 {name=l149 lab=snP30}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l150 lab=b0}
C {devices/lab_pin.sym} 1000 1030 2 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1000 1000 2 0 {name=l152 lab=vss}
T {switch: gate at vdd, min L, low R} 920 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1000 0 0 {name=MPP3f0 L=0.35 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 2 0 {name=l153 lab=spP30}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l154 lab=p2}
C {devices/lab_pin.sym} 1260 1030 2 0 {name=l155 lab=op}
C {devices/lab_pin.sym} 1260 1000 2 0 {name=l156 lab=vreg}
T {finger of bit 0: 1 x 2.4/0.35, 2.7x the NMOS finger width} 1180 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=MPP3s0 L=0.35 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 2 0 {name=l157 lab=vreg}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l158 lab=bb0}
C {devices/lab_pin.sym} 1520 1030 2 0 {name=l159 lab=spP30}
C {devices/lab_pin.sym} 1520 1000 2 0 {name=l160 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1000 0 0 {name=MNP3f1 L=0.15 W=0.9 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 970 2 0 {name=l161 lab=op}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l162 lab=p2}
C {devices/lab_pin.sym} 1780 1030 2 0 {name=l163 lab=snP31}
C {devices/lab_pin.sym} 1780 1000 2 0 {name=l164 lab=vss}
T {finger of bit 1: 2 x 0.9/0.15 = 3 base units} 1700 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=MNP3s1 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 970 2 0 {name=l165 lab=snP31}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l166 lab=b1}
C {devices/lab_pin.sym} 2040 1030 2 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2040 1000 2 0 {name=l168 lab=vss}
T {switch: gate at vdd, min L, low R} 1960 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MPP3f1 L=0.35 W=2.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 2 0 {name=l169 lab=spP31}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l170 lab=p2}
C {devices/lab_pin.sym} 220 1230 2 0 {name=l171 lab=op}
C {devices/lab_pin.sym} 220 1200 2 0 {name=l172 lab=vreg}
T {finger of bit 1: 2 x 2.4/0.35, 2.7x the NMOS finger width} 140 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1200 0 0 {name=MPP3s1 L=0.35 W=4.8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 2 0 {name=l173 lab=vreg}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l174 lab=bb1}
C {devices/lab_pin.sym} 480 1230 2 0 {name=l175 lab=spP31}
C {devices/lab_pin.sym} 480 1200 2 0 {name=l176 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 400 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1200 0 0 {name=MNP3f2 L=0.15 W=0.9 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 2 0 {name=l177 lab=op}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l178 lab=p2}
C {devices/lab_pin.sym} 740 1230 2 0 {name=l179 lab=snP32}
C {devices/lab_pin.sym} 740 1200 2 0 {name=l180 lab=vss}
T {finger of bit 2: 4 x 0.9/0.15 = 6 base units} 660 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=MNP3s2 L=0.15 W=1.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 2 0 {name=l181 lab=snP32}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l182 lab=b2}
C {devices/lab_pin.sym} 1000 1230 2 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1000 1200 2 0 {name=l184 lab=vss}
T {switch: gate at vdd, min L, low R} 920 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1200 0 0 {name=MPP3f2 L=0.35 W=2.4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 2 0 {name=l185 lab=spP32}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l186 lab=p2}
C {devices/lab_pin.sym} 1260 1230 2 0 {name=l187 lab=op}
C {devices/lab_pin.sym} 1260 1200 2 0 {name=l188 lab=vreg}
T {finger of bit 2: 4 x 2.4/0.35, 2.7x the NMOS finger width} 1180 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MPP3s2 L=0.35 W=4.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l189 lab=vreg}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l190 lab=bb2}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l191 lab=spP32}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l192 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 1245 0 0 0.18 0.18 {}
T {stage N1: on -> n1} 180 1290 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=MNN1 L=0.15 W=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 2 0 {name=l193 lab=n1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l194 lab=on}
C {devices/lab_pin.sym} 220 1430 2 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 220 1400 2 0 {name=l196 lab=vss}
T {base: 3 units of 0.6/0.15 (lvt), sets band 0} 140 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1400 0 0 {name=MPN1 L=0.35 W=1.6 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 2 0 {name=l197 lab=vreg}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l198 lab=on}
C {devices/lab_pin.sym} 480 1430 2 0 {name=l199 lab=n1}
C {devices/lab_pin.sym} 480 1400 2 0 {name=l200 lab=vreg}
T {base PMOS 3 x 1.6/0.35: 2.7x the NMOS width at 0.35, the lvt PMOS minimum L (W/L 1.14x the NMOS)} 400 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1400 0 0 {name=MNN1f0 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 2 0 {name=l201 lab=n1}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l202 lab=on}
C {devices/lab_pin.sym} 740 1430 2 0 {name=l203 lab=snN10}
C {devices/lab_pin.sym} 740 1400 2 0 {name=l204 lab=vss}
T {finger of bit 0: 1 x 0.9/0.15 = 1.5 base units} 660 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MNN1s0 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 2 0 {name=l205 lab=snN10}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l206 lab=b0}
C {devices/lab_pin.sym} 1000 1430 2 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1000 1400 2 0 {name=l208 lab=vss}
T {switch: gate at vdd, min L, low R} 920 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1400 0 0 {name=MPN1f0 L=0.35 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 2 0 {name=l209 lab=spN10}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l210 lab=on}
C {devices/lab_pin.sym} 1260 1430 2 0 {name=l211 lab=n1}
C {devices/lab_pin.sym} 1260 1400 2 0 {name=l212 lab=vreg}
T {finger of bit 0: 1 x 2.4/0.35, 2.7x the NMOS finger width} 1180 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1400 0 0 {name=MPN1s0 L=0.35 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 2 0 {name=l213 lab=vreg}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l214 lab=bb0}
C {devices/lab_pin.sym} 1520 1430 2 0 {name=l215 lab=spN10}
C {devices/lab_pin.sym} 1520 1400 2 0 {name=l216 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1400 0 0 {name=MNN1f1 L=0.15 W=0.9 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1370 2 0 {name=l217 lab=n1}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l218 lab=on}
C {devices/lab_pin.sym} 1780 1430 2 0 {name=l219 lab=snN11}
C {devices/lab_pin.sym} 1780 1400 2 0 {name=l220 lab=vss}
T {finger of bit 1: 2 x 0.9/0.15 = 3 base units} 1700 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=MNN1s1 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1370 2 0 {name=l221 lab=snN11}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l222 lab=b1}
C {devices/lab_pin.sym} 2040 1430 2 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2040 1400 2 0 {name=l224 lab=vss}
T {switch: gate at vdd, min L, low R} 1960 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MPN1f1 L=0.35 W=2.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 2 0 {name=l225 lab=spN11}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l226 lab=on}
C {devices/lab_pin.sym} 220 1630 2 0 {name=l227 lab=n1}
C {devices/lab_pin.sym} 220 1600 2 0 {name=l228 lab=vreg}
T {finger of bit 1: 2 x 2.4/0.35, 2.7x the NMOS finger width} 140 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=MPN1s1 L=0.35 W=4.8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 2 0 {name=l229 lab=vreg}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l230 lab=bb1}
C {devices/lab_pin.sym} 480 1630 2 0 {name=l231 lab=spN11}
C {devices/lab_pin.sym} 480 1600 2 0 {name=l232 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 400 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=MNN1f2 L=0.15 W=0.9 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 2 0 {name=l233 lab=n1}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l234 lab=on}
C {devices/lab_pin.sym} 740 1630 2 0 {name=l235 lab=snN12}
C {devices/lab_pin.sym} 740 1600 2 0 {name=l236 lab=vss}
T {finger of bit 2: 4 x 0.9/0.15 = 6 base units} 660 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=MNN1s2 L=0.15 W=1.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 2 0 {name=l237 lab=snN12}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l238 lab=b2}
C {devices/lab_pin.sym} 1000 1630 2 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1000 1600 2 0 {name=l240 lab=vss}
T {switch: gate at vdd, min L, low R} 920 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1600 0 0 {name=MPN1f2 L=0.35 W=2.4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 2 0 {name=l241 lab=spN12}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l242 lab=on}
C {devices/lab_pin.sym} 1260 1630 2 0 {name=l243 lab=n1}
C {devices/lab_pin.sym} 1260 1600 2 0 {name=l244 lab=vreg}
T {finger of bit 2: 4 x 2.4/0.35, 2.7x the NMOS finger width} 1180 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1600 0 0 {name=MPN1s2 L=0.35 W=4.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 2 0 {name=l245 lab=vreg}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l246 lab=bb2}
C {devices/lab_pin.sym} 1520 1630 2 0 {name=l247 lab=spN12}
C {devices/lab_pin.sym} 1520 1600 2 0 {name=l248 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 1645 0 0 0.18 0.18 {}
T {stage N2: n1 -> n2} 180 1690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1800 0 0 {name=MNN2 L=0.15 W=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 2 0 {name=l249 lab=n2}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l250 lab=n1}
C {devices/lab_pin.sym} 220 1830 2 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 220 1800 2 0 {name=l252 lab=vss}
T {base: 3 units of 0.6/0.15 (lvt), sets band 0} 140 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1800 0 0 {name=MPN2 L=0.35 W=1.6 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1770 2 0 {name=l253 lab=vreg}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l254 lab=n1}
C {devices/lab_pin.sym} 480 1830 2 0 {name=l255 lab=n2}
C {devices/lab_pin.sym} 480 1800 2 0 {name=l256 lab=vreg}
T {base PMOS 3 x 1.6/0.35: 2.7x the NMOS width at 0.35, the lvt PMOS minimum L (W/L 1.14x the NMOS)} 400 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1800 0 0 {name=MNN2f0 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 2 0 {name=l257 lab=n2}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l258 lab=n1}
C {devices/lab_pin.sym} 740 1830 2 0 {name=l259 lab=snN20}
C {devices/lab_pin.sym} 740 1800 2 0 {name=l260 lab=vss}
T {finger of bit 0: 1 x 0.9/0.15 = 1.5 base units} 660 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1800 0 0 {name=MNN2s0 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1770 2 0 {name=l261 lab=snN20}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l262 lab=b0}
C {devices/lab_pin.sym} 1000 1830 2 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1000 1800 2 0 {name=l264 lab=vss}
T {switch: gate at vdd, min L, low R} 920 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1800 0 0 {name=MPN2f0 L=0.35 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 2 0 {name=l265 lab=spN20}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l266 lab=n1}
C {devices/lab_pin.sym} 1260 1830 2 0 {name=l267 lab=n2}
C {devices/lab_pin.sym} 1260 1800 2 0 {name=l268 lab=vreg}
T {finger of bit 0: 1 x 2.4/0.35, 2.7x the NMOS finger width} 1180 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1800 0 0 {name=MPN2s0 L=0.35 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 2 0 {name=l269 lab=vreg}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l270 lab=bb0}
C {devices/lab_pin.sym} 1520 1830 2 0 {name=l271 lab=spN20}
C {devices/lab_pin.sym} 1520 1800 2 0 {name=l272 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1800 0 0 {name=MNN2f1 L=0.15 W=0.9 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1770 2 0 {name=l273 lab=n2}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l274 lab=n1}
C {devices/lab_pin.sym} 1780 1830 2 0 {name=l275 lab=snN21}
C {devices/lab_pin.sym} 1780 1800 2 0 {name=l276 lab=vss}
T {finger of bit 1: 2 x 0.9/0.15 = 3 base units} 1700 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1800 0 0 {name=MNN2s1 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1770 2 0 {name=l277 lab=snN21}
C {devices/lab_pin.sym} 2000 1800 0 0 {name=l278 lab=b1}
C {devices/lab_pin.sym} 2040 1830 2 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2040 1800 2 0 {name=l280 lab=vss}
T {switch: gate at vdd, min L, low R} 1960 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=MPN2f1 L=0.35 W=2.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 2 0 {name=l281 lab=spN21}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l282 lab=n1}
C {devices/lab_pin.sym} 220 2030 2 0 {name=l283 lab=n2}
C {devices/lab_pin.sym} 220 2000 2 0 {name=l284 lab=vreg}
T {finger of bit 1: 2 x 2.4/0.35, 2.7x the NMOS finger width} 140 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2000 0 0 {name=MPN2s1 L=0.35 W=4.8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1970 2 0 {name=l285 lab=vreg}
C {devices/lab_pin.sym} 440 2000 0 0 {name=l286 lab=bb1}
C {devices/lab_pin.sym} 480 2030 2 0 {name=l287 lab=spN21}
C {devices/lab_pin.sym} 480 2000 2 0 {name=l288 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 400 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2000 0 0 {name=MNN2f2 L=0.15 W=0.9 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 2 0 {name=l289 lab=n2}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l290 lab=n1}
C {devices/lab_pin.sym} 740 2030 2 0 {name=l291 lab=snN22}
C {devices/lab_pin.sym} 740 2000 2 0 {name=l292 lab=vss}
T {finger of bit 2: 4 x 0.9/0.15 = 6 base units} 660 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2000 0 0 {name=MNN2s2 L=0.15 W=1.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1970 2 0 {name=l293 lab=snN22}
C {devices/lab_pin.sym} 960 2000 0 0 {name=l294 lab=b2}
C {devices/lab_pin.sym} 1000 2030 2 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1000 2000 2 0 {name=l296 lab=vss}
T {switch: gate at vdd, min L, low R} 920 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2000 0 0 {name=MPN2f2 L=0.35 W=2.4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1970 2 0 {name=l297 lab=spN22}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l298 lab=n1}
C {devices/lab_pin.sym} 1260 2030 2 0 {name=l299 lab=n2}
C {devices/lab_pin.sym} 1260 2000 2 0 {name=l300 lab=vreg}
T {finger of bit 2: 4 x 2.4/0.35, 2.7x the NMOS finger width} 1180 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=MPN2s2 L=0.35 W=4.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 2 0 {name=l301 lab=vreg}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l302 lab=bb2}
C {devices/lab_pin.sym} 1520 2030 2 0 {name=l303 lab=spN22}
C {devices/lab_pin.sym} 1520 2000 2 0 {name=l304 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 2045 0 0 0.18 0.18 {}
T {stage N3: n2 -> on} 180 2090 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2200 0 0 {name=MNN3 L=0.15 W=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 2 0 {name=l305 lab=on}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l306 lab=n2}
C {devices/lab_pin.sym} 220 2230 2 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 220 2200 2 0 {name=l308 lab=vss}
T {base: 3 units of 0.6/0.15 (lvt), sets band 0} 140 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2200 0 0 {name=MPN3 L=0.35 W=1.6 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 2170 2 0 {name=l309 lab=vreg}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l310 lab=n2}
C {devices/lab_pin.sym} 480 2230 2 0 {name=l311 lab=on}
C {devices/lab_pin.sym} 480 2200 2 0 {name=l312 lab=vreg}
T {base PMOS 3 x 1.6/0.35: 2.7x the NMOS width at 0.35, the lvt PMOS minimum L (W/L 1.14x the NMOS)} 400 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2200 0 0 {name=MNN3f0 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2170 2 0 {name=l313 lab=on}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l314 lab=n2}
C {devices/lab_pin.sym} 740 2230 2 0 {name=l315 lab=snN30}
C {devices/lab_pin.sym} 740 2200 2 0 {name=l316 lab=vss}
T {finger of bit 0: 1 x 0.9/0.15 = 1.5 base units} 660 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2200 0 0 {name=MNN3s0 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2170 2 0 {name=l317 lab=snN30}
C {devices/lab_pin.sym} 960 2200 0 0 {name=l318 lab=b0}
C {devices/lab_pin.sym} 1000 2230 2 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1000 2200 2 0 {name=l320 lab=vss}
T {switch: gate at vdd, min L, low R} 920 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2200 0 0 {name=MPN3f0 L=0.35 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 2170 2 0 {name=l321 lab=spN30}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l322 lab=n2}
C {devices/lab_pin.sym} 1260 2230 2 0 {name=l323 lab=on}
C {devices/lab_pin.sym} 1260 2200 2 0 {name=l324 lab=vreg}
T {finger of bit 0: 1 x 2.4/0.35, 2.7x the NMOS finger width} 1180 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2200 0 0 {name=MPN3s0 L=0.35 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2170 2 0 {name=l325 lab=vreg}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l326 lab=bb0}
C {devices/lab_pin.sym} 1520 2230 2 0 {name=l327 lab=spN30}
C {devices/lab_pin.sym} 1520 2200 2 0 {name=l328 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2200 0 0 {name=MNN3f1 L=0.15 W=0.9 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 2170 2 0 {name=l329 lab=on}
C {devices/lab_pin.sym} 1740 2200 0 0 {name=l330 lab=n2}
C {devices/lab_pin.sym} 1780 2230 2 0 {name=l331 lab=snN31}
C {devices/lab_pin.sym} 1780 2200 2 0 {name=l332 lab=vss}
T {finger of bit 1: 2 x 0.9/0.15 = 3 base units} 1700 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2200 0 0 {name=MNN3s1 L=0.15 W=1.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 2170 2 0 {name=l333 lab=snN31}
C {devices/lab_pin.sym} 2000 2200 0 0 {name=l334 lab=b1}
C {devices/lab_pin.sym} 2040 2230 2 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 2040 2200 2 0 {name=l336 lab=vss}
T {switch: gate at vdd, min L, low R} 1960 2245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2400 0 0 {name=MPN3f1 L=0.35 W=2.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 2 0 {name=l337 lab=spN31}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l338 lab=n2}
C {devices/lab_pin.sym} 220 2430 2 0 {name=l339 lab=on}
C {devices/lab_pin.sym} 220 2400 2 0 {name=l340 lab=vreg}
T {finger of bit 1: 2 x 2.4/0.35, 2.7x the NMOS finger width} 140 2445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2400 0 0 {name=MPN3s1 L=0.35 W=4.8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 2370 2 0 {name=l341 lab=vreg}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l342 lab=bb1}
C {devices/lab_pin.sym} 480 2430 2 0 {name=l343 lab=spN31}
C {devices/lab_pin.sym} 480 2400 2 0 {name=l344 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 400 2445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2400 0 0 {name=MNN3f2 L=0.15 W=0.9 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 2 0 {name=l345 lab=on}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l346 lab=n2}
C {devices/lab_pin.sym} 740 2430 2 0 {name=l347 lab=snN32}
C {devices/lab_pin.sym} 740 2400 2 0 {name=l348 lab=vss}
T {finger of bit 2: 4 x 0.9/0.15 = 6 base units} 660 2445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2400 0 0 {name=MNN3s2 L=0.15 W=1.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2370 2 0 {name=l349 lab=snN32}
C {devices/lab_pin.sym} 960 2400 0 0 {name=l350 lab=b2}
C {devices/lab_pin.sym} 1000 2430 2 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1000 2400 2 0 {name=l352 lab=vss}
T {switch: gate at vdd, min L, low R} 920 2445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2400 0 0 {name=MPN3f2 L=0.35 W=2.4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 2370 2 0 {name=l353 lab=spN32}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l354 lab=n2}
C {devices/lab_pin.sym} 1260 2430 2 0 {name=l355 lab=on}
C {devices/lab_pin.sym} 1260 2400 2 0 {name=l356 lab=vreg}
T {finger of bit 2: 4 x 2.4/0.35, 2.7x the NMOS finger width} 1180 2445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2400 0 0 {name=MPN3s2 L=0.35 W=4.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 2 0 {name=l357 lab=vreg}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l358 lab=bb2}
C {devices/lab_pin.sym} 1520 2430 2 0 {name=l359 lab=spN32}
C {devices/lab_pin.sym} 1520 2400 2 0 {name=l360 lab=vreg}
T {switch: 2x finger W, Vgs is only vreg} 1440 2445 0 0 0.18 0.18 {}
T {couplers: back-to-back inverters force ring n opposite to ring p} 180 2490 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2600 0 0 {name=MCN1ab L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 2 0 {name=l361 lab=n1}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l362 lab=p1}
C {devices/lab_pin.sym} 220 2630 2 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 220 2600 2 0 {name=l364 lab=vss}
T {coupler 0.6/0.15: one third of the base, holds the two rings in antiphase} 140 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2600 0 0 {name=MCP1ab L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 2570 2 0 {name=l365 lab=vreg}
C {devices/lab_pin.sym} 440 2600 0 0 {name=l366 lab=p1}
C {devices/lab_pin.sym} 480 2630 2 0 {name=l367 lab=n1}
C {devices/lab_pin.sym} 480 2600 2 0 {name=l368 lab=vreg}
T {coupler PMOS 1.6/0.35: one third of the base PMOS} 400 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2600 0 0 {name=MCN1ba L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2570 2 0 {name=l369 lab=p1}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l370 lab=n1}
C {devices/lab_pin.sym} 740 2630 2 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 740 2600 2 0 {name=l372 lab=vss}
T {coupler 0.6/0.15: one third of the base, holds the two rings in antiphase} 660 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2600 0 0 {name=MCP1ba L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 2570 2 0 {name=l373 lab=vreg}
C {devices/lab_pin.sym} 960 2600 0 0 {name=l374 lab=n1}
C {devices/lab_pin.sym} 1000 2630 2 0 {name=l375 lab=p1}
C {devices/lab_pin.sym} 1000 2600 2 0 {name=l376 lab=vreg}
T {coupler PMOS 1.6/0.35: one third of the base PMOS} 920 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2600 0 0 {name=MCN2ab L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 2570 2 0 {name=l377 lab=n2}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l378 lab=p2}
C {devices/lab_pin.sym} 1260 2630 2 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 1260 2600 2 0 {name=l380 lab=vss}
T {coupler 0.6/0.15: one third of the base, holds the two rings in antiphase} 1180 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2600 0 0 {name=MCP2ab L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2570 2 0 {name=l381 lab=vreg}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l382 lab=p2}
C {devices/lab_pin.sym} 1520 2630 2 0 {name=l383 lab=n2}
C {devices/lab_pin.sym} 1520 2600 2 0 {name=l384 lab=vreg}
T {coupler PMOS 1.6/0.35: one third of the base PMOS} 1440 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2600 0 0 {name=MCN2ba L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 2570 2 0 {name=l385 lab=p2}
C {devices/lab_pin.sym} 1740 2600 0 0 {name=l386 lab=n2}
C {devices/lab_pin.sym} 1780 2630 2 0 {name=l387 lab=vss}
C {devices/lab_pin.sym} 1780 2600 2 0 {name=l388 lab=vss}
T {coupler 0.6/0.15: one third of the base, holds the two rings in antiphase} 1700 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2600 0 0 {name=MCP2ba L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 2570 2 0 {name=l389 lab=vreg}
C {devices/lab_pin.sym} 2000 2600 0 0 {name=l390 lab=n2}
C {devices/lab_pin.sym} 2040 2630 2 0 {name=l391 lab=p2}
C {devices/lab_pin.sym} 2040 2600 2 0 {name=l392 lab=vreg}
T {coupler PMOS 1.6/0.35: one third of the base PMOS} 1960 2645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2800 0 0 {name=MCN3ab L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 2 0 {name=l393 lab=on}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l394 lab=op}
C {devices/lab_pin.sym} 220 2830 2 0 {name=l395 lab=vss}
C {devices/lab_pin.sym} 220 2800 2 0 {name=l396 lab=vss}
T {coupler 0.6/0.15: one third of the base, holds the two rings in antiphase} 140 2845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2800 0 0 {name=MCP3ab L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 2770 2 0 {name=l397 lab=vreg}
C {devices/lab_pin.sym} 440 2800 0 0 {name=l398 lab=op}
C {devices/lab_pin.sym} 480 2830 2 0 {name=l399 lab=on}
C {devices/lab_pin.sym} 480 2800 2 0 {name=l400 lab=vreg}
T {coupler PMOS 1.6/0.35: one third of the base PMOS} 400 2845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2800 0 0 {name=MCN3ba L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2770 2 0 {name=l401 lab=op}
C {devices/lab_pin.sym} 700 2800 0 0 {name=l402 lab=on}
C {devices/lab_pin.sym} 740 2830 2 0 {name=l403 lab=vss}
C {devices/lab_pin.sym} 740 2800 2 0 {name=l404 lab=vss}
T {coupler 0.6/0.15: one third of the base, holds the two rings in antiphase} 660 2845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2800 0 0 {name=MCP3ba L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 2770 2 0 {name=l405 lab=vreg}
C {devices/lab_pin.sym} 960 2800 0 0 {name=l406 lab=on}
C {devices/lab_pin.sym} 1000 2830 2 0 {name=l407 lab=op}
C {devices/lab_pin.sym} 1000 2800 2 0 {name=l408 lab=vreg}
T {coupler PMOS 1.6/0.35: one third of the base PMOS} 920 2845 0 0 0.18 0.18 {}
T {dummy on on: sized for the first-cut tap's clock input on op (the round-3 tap differs)} 180 2890 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3000 0 0 {name=MDN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2970 2 0 {name=l409 lab=vss}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l410 lab=on}
C {devices/lab_pin.sym} 220 3030 2 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 220 3000 2 0 {name=l412 lab=vss}
T {dummy 1/0.15: the first-cut tap's input inverter; the round-3 tap loads op with a 7 x 7 um MIM instead} 140 3045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 3000 0 0 {name=MDP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2970 2 0 {name=l413 lab=vreg}
C {devices/lab_pin.sym} 440 3000 0 0 {name=l414 lab=on}
C {devices/lab_pin.sym} 480 3030 2 0 {name=l415 lab=vreg}
C {devices/lab_pin.sym} 480 3000 2 0 {name=l416 lab=vreg}
T {dummy 1/0.15: the first-cut tap's input inverter, not the round-3 tap's MIM} 400 3045 0 0 0.18 0.18 {}
T {wire loads: 0.2 fF/um of route + 1 fF a gate input} 180 3090 0 0 0.35 0.35 {}
C {devices/capa.sym} 200 3200 0 0 {name=Cwp1 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 3170 0 0 {name=l417 lab=p1}
C {devices/lab_pin.sym} 200 3230 0 0 {name=l418 lab=vss}
T {15 um (3 fF) + 4 fF of stubs; the net drives 10 transistor gates} 140 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 3200 0 0 {name=Cwp2 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 3170 0 0 {name=l419 lab=p2}
C {devices/lab_pin.sym} 460 3230 0 0 {name=l420 lab=vss}
T {15 um (3 fF) + 4 fF of stubs; the net drives 10 transistor gates} 400 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 3200 0 0 {name=Cwn1 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 3170 0 0 {name=l421 lab=n1}
C {devices/lab_pin.sym} 720 3230 0 0 {name=l422 lab=vss}
T {15 um (3 fF) + 4 fF of stubs; the net drives 10 transistor gates} 660 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 980 3200 0 0 {name=Cwn2 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 3170 0 0 {name=l423 lab=n2}
C {devices/lab_pin.sym} 980 3230 0 0 {name=l424 lab=vss}
T {15 um (3 fF) + 4 fF of stubs; the net drives 10 transistor gates} 920 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 1240 3200 0 0 {name=Cwopi m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 3170 0 0 {name=l425 lab=op}
C {devices/lab_pin.sym} 1240 3230 0 0 {name=l426 lab=vss}
T {inside the ring: 10 um (2 fF) + 3 fF of stubs; 10 transistor gates in the cell} 1180 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 3200 0 0 {name=Cwoni m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 3170 0 0 {name=l427 lab=on}
C {devices/lab_pin.sym} 1500 3230 0 0 {name=l428 lab=vss}
T {inside the ring: 10 um (2 fF) + 3 fF of stubs; 10 transistor gates in the cell} 1440 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 1760 3200 0 0 {name=Cwbb0 m=1 value=18f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 3170 0 0 {name=l429 lab=bb0}
C {devices/lab_pin.sym} 1760 3230 0 0 {name=l430 lab=vss}
T {60 um along six stages + 6 gates} 1700 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 2020 3200 0 0 {name=Cwbb1 m=1 value=18f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 3170 0 0 {name=l431 lab=bb1}
C {devices/lab_pin.sym} 2020 3230 0 0 {name=l432 lab=vss}
T {60 um along six stages + 6 gates} 1960 3245 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 3400 0 0 {name=Cwbb2 m=1 value=18f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 3370 0 0 {name=l433 lab=bb2}
C {devices/lab_pin.sym} 200 3430 0 0 {name=l434 lab=vss}
T {60 um along six stages + 6 gates} 140 3445 0 0 0.18 0.18 {}
