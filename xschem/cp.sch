v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 -570 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -200 -510 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -200 -480 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 -450 0 0 {name=p6 lab=preset}
C {devices/iopin.sym} -80 -420 0 0 {name=p7 lab=vmid}
C {devices/iopin.sym} -80 -390 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -200 -360 0 0 {name=p9 lab=i0}
C {devices/ipin.sym} -200 -330 0 0 {name=p10 lab=i1}
C {devices/iopin.sym} -80 -300 0 0 {name=p11 lab=vctrl}
C {devices/iopin.sym} -80 -270 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -80 -240 0 0 {name=p13 lab=vss}
T {cp: current-steering pump, Icp = (3 + i0 + 2 i1) x 5 uA = 15/20/25/30 uA} 200 -700 0 0 0.3 0.3 {}
T {up source copies a replica of the sink code through a PMOS diode; L=2 mirrors} 200 -675 0 0 0.3 0.3 {}
T {dum follows vctrl through a unity-gain lvt buffer, so the sources never see a step} 200 -650 0 0 0.3 0.3 {}
T {en = 0 or preset = 1 turns the mirrors off; preset = 1 drives vctrl to vmid through a two-stage follower} 200 -625 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNen L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
T {en complement} 140 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MPen L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 480 30 2 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 480 0 2 0 {name=l8 lab=vdd}
T {en complement} 400 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNona L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l9 lab=on}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 740 30 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 2 0 {name=l12 lab=vss}
T {pump on = en and not preset} 660 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MNonb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 2 0 {name=l13 lab=on}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=preset}
C {devices/lab_pin.sym} 1000 30 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l16 lab=vss}
T {pump on = en and not preset} 920 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MPona L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1260 30 2 0 {name=l19 lab=on_x}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l20 lab=vdd}
T {pump on = en and not preset} 1180 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPonb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l21 lab=on_x}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=preset}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l24 lab=vdd}
T {pump on = en and not preset} 1440 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MNoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 2 0 {name=l25 lab=onb}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 1780 30 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l28 lab=vss}
T {pump off} 1700 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MPoff L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 lab=on}
C {devices/lab_pin.sym} 2040 30 2 0 {name=l31 lab=onb}
C {devices/lab_pin.sym} 2040 0 2 0 {name=l32 lab=vdd}
T {pump off} 1960 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNprb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=l33 lab=presetb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=preset}
C {devices/lab_pin.sym} 220 230 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l36 lab=vss}
T {preset complement: pulls the follower bias off} 140 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MPprb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 440 200 0 0 {name=l38 lab=preset}
C {devices/lab_pin.sym} 480 230 2 0 {name=l39 lab=presetb}
C {devices/lab_pin.sym} 480 200 2 0 {name=l40 lab=vdd}
T {preset complement: pulls the follower bias off} 400 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNib L=2 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 2 0 {name=l41 lab=ib}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 740 230 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 200 2 0 {name=l44 lab=vss}
T {diode: 2 units of 5 uA (10 uA from bias); L=2 for ro and flicker} 660 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MNgp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 2 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} 960 200 0 0 {name=l46 lab=on}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l48 lab=vss}
T {gate switch: mirror follows ib when on} 920 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNgd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 2 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l50 lab=onb}
C {devices/lab_pin.sym} 1260 230 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l52 lab=vss}
T {gate pull-down: sinks off} 1180 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNs0 L=2 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 2 0 {name=l53 lab=ns0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l56 lab=vss}
T {sink: 3 unit(s) of 5 uA, L=2 for ro} 1440 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MNw0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 2 0 {name=l57 lab=ns}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1780 230 2 0 {name=l59 lab=ns0}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l60 lab=vss}
T {code switch (base one always on: equal drop)} 1700 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MNs1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 2 0 {name=l61 lab=ns1}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 2040 230 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2040 200 2 0 {name=l64 lab=vss}
T {sink: 1 unit(s) of 5 uA, L=2 for ro} 1960 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNw1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 2 0 {name=l65 lab=ns}
C {devices/lab_pin.sym} 180 400 0 0 {name=l66 lab=i0}
C {devices/lab_pin.sym} 220 430 2 0 {name=l67 lab=ns1}
C {devices/lab_pin.sym} 220 400 2 0 {name=l68 lab=vss}
T {code switch (base one always on: equal drop)} 140 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MNs2 L=2 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 2 0 {name=l69 lab=ns2}
C {devices/lab_pin.sym} 440 400 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 480 430 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 480 400 2 0 {name=l72 lab=vss}
T {sink: 2 unit(s) of 5 uA, L=2 for ro} 400 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNw2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 2 0 {name=l73 lab=ns}
C {devices/lab_pin.sym} 700 400 0 0 {name=l74 lab=i1}
C {devices/lab_pin.sym} 740 430 2 0 {name=l75 lab=ns2}
C {devices/lab_pin.sym} 740 400 2 0 {name=l76 lab=vss}
T {code switch (base one always on: equal drop)} 660 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MNdn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 2 0 {name=l77 lab=vctrl}
C {devices/lab_pin.sym} 960 400 0 0 {name=l78 lab=dn}
C {devices/lab_pin.sym} 1000 430 2 0 {name=l79 lab=ns}
C {devices/lab_pin.sym} 1000 400 2 0 {name=l80 lab=vss}
T {steering to vctrl: W=2 keeps drop < 20 mV} 920 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MNdd L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 2 0 {name=l81 lab=dum}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l82 lab=dnb}
C {devices/lab_pin.sym} 1260 430 2 0 {name=l83 lab=ns}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l84 lab=vss}
T {steering to the dummy at vctrl} 1180 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNr0 L=2 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 2 0 {name=l85 lab=nr0}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l88 lab=vss}
T {replica of the sink: 3 unit(s)} 1440 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MNv0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 2 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1780 430 2 0 {name=l91 lab=nr0}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l92 lab=vss}
T {replica code switch} 1700 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MNr1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 2 0 {name=l93 lab=nr1}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 2040 430 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2040 400 2 0 {name=l96 lab=vss}
T {replica of the sink: 1 unit(s)} 1960 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNv1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 lab=i0}
C {devices/lab_pin.sym} 220 630 2 0 {name=l99 lab=nr1}
C {devices/lab_pin.sym} 220 600 2 0 {name=l100 lab=vss}
T {replica code switch} 140 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=MNr2 L=2 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 2 0 {name=l101 lab=nr2}
C {devices/lab_pin.sym} 440 600 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 480 630 2 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 480 600 2 0 {name=l104 lab=vss}
T {replica of the sink: 2 unit(s)} 400 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MNv2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 2 0 {name=l105 lab=vbp}
C {devices/lab_pin.sym} 700 600 0 0 {name=l106 lab=i1}
C {devices/lab_pin.sym} 740 630 2 0 {name=l107 lab=nr2}
C {devices/lab_pin.sym} 740 600 2 0 {name=l108 lab=vss}
T {replica code switch} 660 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=MPd L=2 W=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 960 600 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 1000 600 2 0 {name=l112 lab=vdd}
T {PMOS diode: 6x4/2 keeps Vsd margin at ss, 1.2 V} 920 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MPpu L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 2 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l114 lab=on}
C {devices/lab_pin.sym} 1260 630 2 0 {name=l115 lab=vbp}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l116 lab=vdd}
T {pull-up: sources off when off} 1180 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPs L=2 W=4.1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l118 lab=vbp}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l119 lab=ps}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l120 lab=vdd}
T {up source: 1:1 with the diode plus 2.5 % for its lower Vsd} 1440 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MPup L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 2 0 {name=l121 lab=ps}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l122 lab=upb}
C {devices/lab_pin.sym} 1780 630 2 0 {name=l123 lab=vctrl}
C {devices/lab_pin.sym} 1780 600 2 0 {name=l124 lab=vdd}
T {steering to vctrl (on when up)} 1700 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 600 0 0 {name=MPud L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 2 0 {name=l125 lab=ps}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l126 lab=up}
C {devices/lab_pin.sym} 2040 630 2 0 {name=l127 lab=dum}
C {devices/lab_pin.sym} 2040 600 2 0 {name=l128 lab=vdd}
T {steering to the dummy (on when not up)} 1960 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNt L=2 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 2 0 {name=l129 lab=tail}
C {devices/lab_pin.sym} 180 800 0 0 {name=l130 lab=ib}
C {devices/lab_pin.sym} 220 830 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 220 800 2 0 {name=l132 lab=vss}
T {tail 40 uA: can source the whole 30 uA sink} 140 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 800 0 0 {name=MNa L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 770 2 0 {name=l133 lab=oa}
C {devices/lab_pin.sym} 440 800 0 0 {name=l134 lab=vctrl}
C {devices/lab_pin.sym} 480 830 2 0 {name=l135 lab=tail}
C {devices/lab_pin.sym} 480 800 2 0 {name=l136 lab=vss}
T {lvt pair: headroom at vctrl 0.8 V} 400 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=MNb L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 2 0 {name=l137 lab=dum}
C {devices/lab_pin.sym} 700 800 0 0 {name=l138 lab=dum}
C {devices/lab_pin.sym} 740 830 2 0 {name=l139 lab=tail}
C {devices/lab_pin.sym} 740 800 2 0 {name=l140 lab=vss}
T {lvt pair, follower input} 660 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=MPa L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 2 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 960 800 0 0 {name=l142 lab=oa}
C {devices/lab_pin.sym} 1000 830 2 0 {name=l143 lab=oa}
C {devices/lab_pin.sym} 1000 800 2 0 {name=l144 lab=vdd}
T {mirror load} 920 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=MPb L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 2 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l146 lab=oa}
C {devices/lab_pin.sym} 1260 830 2 0 {name=l147 lab=dum}
C {devices/lab_pin.sym} 1260 800 2 0 {name=l148 lab=vdd}
T {mirror load, output} 1180 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=Cdum model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 2 0 {name=l149 lab=dum}
C {devices/lab_pin.sym} 1500 830 2 0 {name=l150 lab=vss}
T {0.8 pF: dominant pole, holds dum through pulses} 1440 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 1000 0 0 {name=Cw_dum value=2.5f}
C {devices/lab_pin.sym} 200 970 2 0 {name=l159 lab=dum}
C {devices/lab_pin.sym} 200 1030 2 0 {name=l160 lab=vss}
T {wire load: 1 fF a gate input (1 transistor gates) + 10 um} 140 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 1000 0 0 {name=Cw_enb value=3.0f}
C {devices/lab_pin.sym} 460 970 2 0 {name=l161 lab=enb}
C {devices/lab_pin.sym} 460 1030 2 0 {name=l162 lab=vss}
T {wire load: 1 fF a gate input (2 transistor gates) + 10 um} 400 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 1000 0 0 {name=Cw_nr0 value=2.0f}
C {devices/lab_pin.sym} 720 970 2 0 {name=l163 lab=nr0}
C {devices/lab_pin.sym} 720 1030 2 0 {name=l164 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 660 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 980 1000 0 0 {name=Cw_nr1 value=2.0f}
C {devices/lab_pin.sym} 980 970 2 0 {name=l165 lab=nr1}
C {devices/lab_pin.sym} 980 1030 2 0 {name=l166 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 920 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 1240 1000 0 0 {name=Cw_nr2 value=2.0f}
C {devices/lab_pin.sym} 1240 970 2 0 {name=l167 lab=nr2}
C {devices/lab_pin.sym} 1240 1030 2 0 {name=l168 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1180 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 1000 0 0 {name=Cw_ns value=2.0f}
C {devices/lab_pin.sym} 1500 970 2 0 {name=l169 lab=ns}
C {devices/lab_pin.sym} 1500 1030 2 0 {name=l170 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1440 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 1760 1000 0 0 {name=Cw_ns0 value=2.0f}
C {devices/lab_pin.sym} 1760 970 2 0 {name=l171 lab=ns0}
C {devices/lab_pin.sym} 1760 1030 2 0 {name=l172 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1700 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 2020 1000 0 0 {name=Cw_ns1 value=2.0f}
C {devices/lab_pin.sym} 2020 970 2 0 {name=l173 lab=ns1}
C {devices/lab_pin.sym} 2020 1030 2 0 {name=l174 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1960 1045 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 1200 0 0 {name=Cw_ns2 value=2.0f}
C {devices/lab_pin.sym} 200 1170 2 0 {name=l175 lab=ns2}
C {devices/lab_pin.sym} 200 1230 2 0 {name=l176 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 140 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 1200 0 0 {name=Cw_oa value=3.0f}
C {devices/lab_pin.sym} 460 1170 2 0 {name=l177 lab=oa}
C {devices/lab_pin.sym} 460 1230 2 0 {name=l178 lab=vss}
T {wire load: 1 fF a gate input (2 transistor gates) + 10 um} 400 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 1200 0 0 {name=Cw_on value=4.0f}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l179 lab=on}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l180 lab=vss}
T {wire load: 1 fF a gate input (4 transistor gates) + 10 um} 660 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 980 1200 0 0 {name=Cw_on_x value=2.0f}
C {devices/lab_pin.sym} 980 1170 2 0 {name=l181 lab=on_x}
C {devices/lab_pin.sym} 980 1230 2 0 {name=l182 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 920 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 1240 1200 0 0 {name=Cw_onb value=2.5f}
C {devices/lab_pin.sym} 1240 1170 2 0 {name=l183 lab=onb}
C {devices/lab_pin.sym} 1240 1230 2 0 {name=l184 lab=vss}
T {wire load: 1 fF a gate input (1 transistor gates) + 10 um} 1180 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 1200 0 0 {name=Cw_presetb value=3.5f}
C {devices/lab_pin.sym} 1500 1170 2 0 {name=l185 lab=presetb}
C {devices/lab_pin.sym} 1500 1230 2 0 {name=l186 lab=vss}
T {wire load: 1 fF a gate input (2 transistor gates) + 10 um} 1440 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 1760 1200 0 0 {name=Cw_ps value=2.0f}
C {devices/lab_pin.sym} 1760 1170 2 0 {name=l187 lab=ps}
C {devices/lab_pin.sym} 1760 1230 2 0 {name=l188 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1700 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 2020 1200 0 0 {name=Cw_tail value=2.0f}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l189 lab=tail}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l190 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1960 1245 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 1400 0 0 {name=Cw_vbn value=5.0f}
C {devices/lab_pin.sym} 200 1370 2 0 {name=l191 lab=vbn}
C {devices/lab_pin.sym} 200 1430 2 0 {name=l192 lab=vss}
T {wire load: 1 fF a gate input (6 transistor gates) + 10 um} 140 1445 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 1400 0 0 {name=Cw_vbp value=3.0f}
C {devices/lab_pin.sym} 460 1370 2 0 {name=l193 lab=vbp}
C {devices/lab_pin.sym} 460 1430 2 0 {name=l194 lab=vss}
T {wire load: 1 fF a gate input (2 transistor gates) + 10 um} 400 1445 0 0 0.18 0.18 {}
T {preset follower (R16): 5T stage from ib, PMOS source and NMOS sink on vctrl, on only while preset = 1} 180 1520 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MNbg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 2 0 {name=l301 lab=ib}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l302 lab=preset}
C {devices/lab_pin.sym} 220 1630 2 0 {name=l303 lab=pbb}
C {devices/lab_pin.sym} 220 1600 2 0 {name=l304 lab=vss}
T {bias switch: follower mirror gate follows ib while preset} 140 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1600 0 0 {name=MNbd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 2 0 {name=l305 lab=pbb}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l306 lab=presetb}
C {devices/lab_pin.sym} 480 1630 2 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 480 1600 2 0 {name=l308 lab=vss}
T {bias pull-down: follower off while preset = 0} 400 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MNbt L=2 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 2 0 {name=l309 lab=pbt}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l310 lab=pbb}
C {devices/lab_pin.sym} 740 1630 2 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 740 1600 2 0 {name=l312 lab=vss}
T {tail 4 units = 20 uA: slews pbo at 20 V/us into Cb} 660 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1600 0 0 {name=MNbi L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 2 0 {name=l313 lab=pbo}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l314 lab=vmid}
C {devices/lab_pin.sym} 1000 1630 2 0 {name=l315 lab=pbt}
C {devices/lab_pin.sym} 1000 1600 2 0 {name=l316 lab=vss}
T {+ input, lvt 4/1: tail in saturation at vmid 0.93 V (ss)} 920 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1600 0 0 {name=MNbf L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 2 0 {name=l317 lab=pbd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l318 lab=vctrl}
C {devices/lab_pin.sym} 1260 1630 2 0 {name=l319 lab=pbt}
C {devices/lab_pin.sym} 1260 1600 2 0 {name=l320 lab=vss}
T {- input from vctrl (unity feedback)} 1180 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MPbd L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 2 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l322 lab=pbd}
C {devices/lab_pin.sym} 1520 1630 2 0 {name=l323 lab=pbd}
C {devices/lab_pin.sym} 1520 1600 2 0 {name=l324 lab=vdd}
T {mirror diode, 4/1 at 10 uA} 1440 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1600 0 0 {name=MPbm L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1570 2 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l326 lab=pbd}
C {devices/lab_pin.sym} 1780 1630 2 0 {name=l327 lab=pbo}
C {devices/lab_pin.sym} 1780 1600 2 0 {name=l328 lab=vdd}
T {mirror output: first stage out pbo} 1700 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1600 0 0 {name=MPbu L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1570 2 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l330 lab=preset}
C {devices/lab_pin.sym} 2040 1630 2 0 {name=l331 lab=pbo}
C {devices/lab_pin.sym} 2040 1600 2 0 {name=l332 lab=vdd}
T {pbo to vdd while preset = 0: source off} 1960 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPbo L=0.5 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 2 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l334 lab=pbo}
C {devices/lab_pin.sym} 220 1830 2 0 {name=l335 lab=vctrl}
C {devices/lab_pin.sym} 220 1800 2 0 {name=l336 lab=vdd}
T {source 8/0.5: 0.15-1 mA into R1 and C1 from a discharged filter; off at vdd} 140 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1800 0 0 {name=MNbs L=2 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1770 2 0 {name=l337 lab=vctrl}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l338 lab=pbb}
C {devices/lab_pin.sym} 480 1830 2 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 480 1800 2 0 {name=l340 lab=vss}
T {sink 4 units = 20 uA: class A pull-down and gm of the output at rest} 400 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1800 0 0 {name=Cb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 2 0 {name=l341 lab=pbo}
C {devices/lab_pin.sym} 720 1830 2 0 {name=l342 lab=pbc}
T {~1 pF Miller cap pbo to vctrl through the switch: the filter C2 pole (20-30 MHz) is the output pole, so split it} 660 1845 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 2000 0 0 {name=Cw_pbb value=10.0f}
C {devices/lab_pin.sym} 200 1970 2 0 {name=l343 lab=pbb}
C {devices/lab_pin.sym} 200 2030 2 0 {name=l344 lab=vss}
T {wire load: 1 fF a gate input (8 transistor gates) + 10 um} 140 2045 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 2000 0 0 {name=Cw_pbt value=2.0f}
C {devices/lab_pin.sym} 460 1970 2 0 {name=l345 lab=pbt}
C {devices/lab_pin.sym} 460 2030 2 0 {name=l346 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 400 2045 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 2000 0 0 {name=Cw_pbd value=4.0f}
C {devices/lab_pin.sym} 720 1970 2 0 {name=l347 lab=pbd}
C {devices/lab_pin.sym} 720 2030 2 0 {name=l348 lab=vss}
T {wire load: 1 fF a gate input (2 transistor gates) + 10 um} 660 2045 0 0 0.18 0.18 {}
C {devices/capa.sym} 980 2000 0 0 {name=Cw_pbo value=3.0f}
C {devices/lab_pin.sym} 980 1970 2 0 {name=l349 lab=pbo}
C {devices/lab_pin.sym} 980 2030 2 0 {name=l350 lab=vss}
T {wire load: 1 fF a gate input (1 transistor gates) + 10 um} 920 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1800 0 0 {name=MNbc L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1770 2 0 {name=l401 lab=pbc}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l402 lab=preset}
C {devices/lab_pin.sym} 1000 1830 2 0 {name=l403 lab=vctrl}
C {devices/lab_pin.sym} 1000 1800 2 0 {name=l404 lab=vss}
T {Miller switch: open while preset = 0, so vdd does not reach vctrl} 920 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1800 0 0 {name=MPbc L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 2 0 {name=l405 lab=vctrl}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l406 lab=presetb}
C {devices/lab_pin.sym} 1260 1830 2 0 {name=l407 lab=pbc}
C {devices/lab_pin.sym} 1260 1800 2 0 {name=l408 lab=vdd}
T {Miller switch, PMOS half; its kOhms act as the nulling resistor} 1180 1845 0 0 0.18 0.18 {}
C {devices/capa.sym} 1240 2000 0 0 {name=Cw_pbc value=2.0f}
C {devices/lab_pin.sym} 1240 1970 2 0 {name=l409 lab=pbc}
C {devices/lab_pin.sym} 1240 2030 2 0 {name=l410 lab=vss}
T {wire load: 1 fF a gate input (0 transistor gates) + 10 um} 1180 2045 0 0 0.18 0.18 {}
