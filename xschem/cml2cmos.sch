v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
T {cml2cmos: AC-coupled, self-biased, symmetric CML to CMOS converter} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for ib (10 uA); L=1 for mirror accuracy} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CCP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 560 30 0 0 {name=l6 sig_type=std_logic lab=a}
T {AC coupling ~100 fF: blocks the divider common mode; corner far below 320 MHz} 500 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=CCN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l8 sig_type=std_logic lab=b}
T {AC coupling, equal to CCP} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RBA W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {bias resistor ~36k: a sits at the replica trip point} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1640 0 0 0 {name=RBB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l12 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {bias resistor, equal to RBA} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPR L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l15 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l16 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {replica inverter, shorted: vb = trip point of MPA/MNA} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l19 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 180 300 0 1 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l21 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 220 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {replica NMOS, equal to MNA} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MFR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l23 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 540 300 0 1 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {replica footer, equal to MFA} 500 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MNM L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 900 300 0 1 {name=l28 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 940 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {mirror 4x ib into the PMOS diode MPD} 860 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MPD L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l32 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {PMOS diode: gate line of the headers} 1220 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 300 0 0 {name=MHR L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l36 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l37 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {replica header, equal to MHA} 1580 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MHA L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l40 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l41 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {header, 4x ib: rise and fall slew alike, so the duty holds} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MHB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 1 {name=l44 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l45 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 220 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {header, equal to MHA} 140 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 600 0 0 {name=CPB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 570 0 0 {name=l47 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 560 630 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load: 15 um + 4 gates} 500 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 600 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=l49 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 900 600 0 1 {name=l50 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 940 630 0 0 {name=l51 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 940 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {first inverter, self-biased at its trip point} 860 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l53 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l54 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l55 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {first inverter NMOS} 1220 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=MFA L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l57 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {footer 4x ib: caps the crowbar current at the trip point} 1580 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l61 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l62 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l63 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {first inverter of the inn side, equal to MPA} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l65 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 180 900 0 1 {name=l66 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 930 0 0 {name=l67 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 220 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {equal to MNA} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MFB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 0 {name=l69 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 540 900 0 1 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 930 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l72 sig_type=std_logic lab=vss}
T {equal to MFA} 500 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 900 0 0 {name=MP2A L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 870 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 900 0 1 {name=l74 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 940 930 0 0 {name=l75 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 940 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {second inverter: restores full swing} 860 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MN2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l77 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l78 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {PMOS twice the NMOS for equal edges} 1220 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 900 0 0 {name=MP2B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 870 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l82 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1660 930 0 0 {name=l83 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {equal to MP2A} 1580 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l85 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l86 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {equal to MN2A} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPKA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l90 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l91 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {cross-coupled pair as strong as the drivers: averages the a and b edges, so the 2f common mode of the divider cancels} 140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1200 0 0 {name=MNKA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 0 {name=l93 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l94 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 1230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, as MN2A} 500 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1200 0 0 {name=MPKB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l98 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 940 1230 0 0 {name=l99 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {keeper, equal to MPKA} 860 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MNKB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l101 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l102 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {keeper, equal to MNKA} 1220 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1200 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1170 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l106 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1660 1230 0 0 {name=l107 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {output inverter: drives ~45 fF (psdiv, obuf, route)} 1580 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l110 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {PMOS twice the NMOS for 50 % duty} 1940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MP3D L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l114 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l115 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {dummy output inverter: loads a2 as MP3 loads b2} 140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1500 0 0 {name=MN3D L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1470 0 0 {name=l117 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l118 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 1530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {dummy, equal to MN3} 500 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1500 0 0 {name=CDM W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l121 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l122 sig_type=std_logic lab=vss}
T {dummy load ~25 fF, as out} 860 1550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1500 0 0 {name=CA m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l123 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire load: 5 um + 2 gates} 1220 1550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 1500 0 0 {name=CB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 1470 0 0 {name=l125 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1640 1530 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire load: 5 um + 2 gates} 1580 1550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1500 0 0 {name=CA1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l127 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load: 5 um + 2 gates} 1940 1550 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1800 0 0 {name=CB1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l129 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire load: 5 um + 2 gates} 140 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 1800 0 0 {name=CA2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 1770 0 0 {name=l131 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 560 1830 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire load: 5 um + 4 gates} 500 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 1800 0 0 {name=CB2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l133 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire load: 5 um + 4 gates} 860 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1800 0 0 {name=CVB m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l135 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire load: 10 um + 2 gates} 1220 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 1800 0 0 {name=CIB m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 1770 0 0 {name=l137 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1640 1830 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load: 10 um + 4 gates} 1580 1850 0 0 0.15 0.15 {}
