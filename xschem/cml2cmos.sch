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
C {devices/ipin.sym} -400 140 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
T {cml2cmos: CML to CMOS converter with a duty-correction loop} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode of ib (10 uA of the bias block's 20 uA, shared with the other converter's diode); W 4 L 1: 1.9 mV vth spread (kit), 0.1 deg of delay: its mirrors set the pair's output common mode, on which the slicer's delay depends} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MT L=0.5 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair's tail, W 24 L 0.5 (74 uA at tt, 0.19 V across it): saturated, so a 2f common mode moves its current little (W 48 L 1 in triode moved it +-24 %); its small drain keeps ns's 2f charging current small} 500 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=MN1 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 900 0 0 1 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input pair, lvt so it conducts at the divider's 0.55-0.95 V common mode; W 12 L 0.15: wide for a low Vgs, so MT stays saturated; 16.7 fF on each input at tt 400, the same on inp and inn (the pair is the only load on them); its offset (4.1 mV) is the duty loop's to cancel} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=MN2 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {equal to MN1} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1640 0 0 0 {name=RL1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l18 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {load to vdd, W 1 L 25 (8.5 kOhm at tt); with RB1 a 6.3 kOhm Thevenin load from 1.34 V: outputs near 1.0 V, pole near 1.6 GHz; a load to vdd alone put them at 1.25 V and made the delay 4x as sensitive to the tail current} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RL2 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l21 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {equal to RL1} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RB1 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l23 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 200 330 0 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 300 0 1 {name=l25 sig_type=std_logic lab=vss}
T {load to vss, W 1 L 75 (24.7 kOhm): pulls the output common mode down to the slicer's best range; 54 uA through RL1-RB1, to vss through MSB} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 300 0 0 {name=RB2 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 270 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 560 330 0 0 {name=l27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {equal to RB1} 500 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MTA L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 900 300 0 1 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 940 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {correction pair's tail, 2x MD's width (18 uA): the loop's reach, +-110 mV at the pair's outputs} 860 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l33 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l34 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l35 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {correction pair: steers the tail between the loads, so a difference of ep and en shifts the slicing level; W 4 L 1, slow and off the signal path} 1220 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l37 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l39 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {equal to MA1} 1580 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MTE L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l41 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {error amplifier's tail, 0.5x MD's width (4.3 uA)} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=ME1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 180 600 0 1 {name=l46 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 220 630 0 0 {name=l47 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {error amplifier: compares the average of out with the average of its complement o2a (mid-supply at 50 %); W 4 L 2: 1.3 mV vth sigma, 0.06 deg of edge a device (10 mV moves the duty 0.27 %)} 140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=ME2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 0 {name=l49 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 540 600 0 1 {name=l50 sig_type=std_logic lab=vab}
C {devices/lab_pin.sym} 580 630 0 0 {name=l51 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 580 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {equal to ME1} 500 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 920 600 0 0 {name=RE1 W=0.35 L=59 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 630 0 0 {name=l54 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 900 600 0 1 {name=l55 sig_type=std_logic lab=vss}
T {error amplifier load, W 0.35 L 59 (435 kOhm): gain about 8, outputs near 0.87 V so MA1/MA2 stay saturated} 860 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 600 0 0 {name=RE2 W=0.35 L=59 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l58 sig_type=std_logic lab=vss}
T {equal to RE1} 1220 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1640 600 0 0 {name=RA1 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 570 0 0 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1640 630 0 0 {name=l60 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l61 sig_type=std_logic lab=vss}
T {duty averaging, W 0.35 L 60 (442 kOhm) with CA1: 130 ns, the loop's dominant pole; its 400 MHz ripple is about 9 mV p-p} 1580 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CA1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l62 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l63 sig_type=std_logic lab=vss}
T {averaging capacitor, 12 x 12 um (295 fF)} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 900 0 0 {name=RA2 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l64 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 200 930 0 0 {name=l65 sig_type=std_logic lab=vab}
C {devices/lab_pin.sym} 180 900 0 1 {name=l66 sig_type=std_logic lab=vss}
T {equal to RA1, on the complement o2a} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 900 0 0 {name=CA2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 870 0 0 {name=l67 sig_type=std_logic lab=vab}
C {devices/lab_pin.sym} 560 930 0 0 {name=l68 sig_type=std_logic lab=vss}
T {equal to CA1} 500 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 900 0 0 {name=MN1a L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 870 0 0 {name=l69 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 900 900 0 1 {name=l70 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 940 930 0 0 {name=l71 sig_type=std_logic lab=nsa}
C {devices/lab_pin.sym} 940 900 0 0 {name=l72 sig_type=std_logic lab=vss}
T {complementary self-biased slicer (lvt, works at the pair's 0.8-1.2 V outputs); W 4 L 0.15: twice the first cut's width with the PMOS and tails (delay sigma 0.64 to 0.37 deg, 12 instances); light enough load on the pair's outputs} 860 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 900 0 0 {name=MN2a L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l73 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l74 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l75 sig_type=std_logic lab=nsa}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {equal to MN1a} 1220 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 900 0 0 {name=MP1a L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 870 0 0 {name=l77 sig_type=std_logic lab=psa}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l78 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1660 930 0 0 {name=l79 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {complementary pair, lvt PMOS at its least L (0.35); W 8: lvt PMOS mismatch is 2x the NMOS's, so twice the width} 1580 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MP2a L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l81 sig_type=std_logic lab=psa}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l82 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l83 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {equal to MP1a} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNTa L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l85 sig_type=std_logic lab=nsa}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l86 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {NMOS tail on the self-bias node: W 8 L 0.3, L 2x minimum for its vth spread (the slicer's delay follows its current); 37 uA at tt} 140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MPTa L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l90 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 580 1230 0 0 {name=l91 sig_type=std_logic lab=psa}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {PMOS tail on the self-bias node, twice MNTa for hole mobility} 500 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1200 0 0 {name=MPIa L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l94 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 940 1230 0 0 {name=l95 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {first inverter P 3 / N 2.5: trip near o1's balance (0.82 V); 2.5x the first cut so its drive spread adds little delay spread} 860 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MNIa L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l97 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l98 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {first inverter NMOS} 1220 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1200 0 0 {name=MN1b L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 1170 0 0 {name=l101 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l102 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1660 1230 0 0 {name=l103 sig_type=std_logic lab=nsb}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {slicer b; a copy of slicer a with its inputs swapped, so ap and an carry equal loads (the copy's o1b swings as o1a does)} 1580 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MN2b L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l105 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l106 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l107 sig_type=std_logic lab=nsb}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {equal to MN1b} 1940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MP1b L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l109 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l110 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l111 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {slicer b} 140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1500 0 0 {name=MP2b L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1470 0 0 {name=l113 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l114 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 580 1530 0 0 {name=l115 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {equal to MP1b} 500 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1500 0 0 {name=MNTb L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1470 0 0 {name=l117 sig_type=std_logic lab=nsb}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l118 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 940 1530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {slicer b} 860 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1500 0 0 {name=MPTb L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 1500 0 1 {name=l122 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l123 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {slicer b} 1220 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1500 0 0 {name=MPIb L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1470 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l126 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 1660 1530 0 0 {name=l127 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {first inverter of slicer b: the same load on o1b as on o1a} 1580 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNIb L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l129 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 1980 1500 0 1 {name=l130 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {as MNIa} 1940 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPO L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1800 0 1 {name=l134 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l135 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {output inverter: drives ~45 fF (psdiv, obuf, route) and RA1} 140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1800 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1770 0 0 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l138 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 580 1830 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {PMOS twice the NMOS for equal edges} 500 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 1800 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l141 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate: 10 um from the pair to both slicers} 860 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1800 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l143 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l144 sig_type=std_logic lab=vss}
T {equal to CW1} 1220 1850 0 0 0.15 0.15 {}
T {power-down: pd = 1 cuts every current and parks out low; off the signal path, the same in both converters} 140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MIPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=lMIPnd sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 180 2100 0 1 {name=lMIPng sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 2130 0 0 {name=lMIPns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2100 0 0 {name=lMIPnb sig_type=std_logic lab=vss}
T {pd inverter (min): pdb for the load switch; static, no current at either level} 140 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2100 0 0 {name=MIPp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2070 0 0 {name=lMIPps sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 2100 0 1 {name=lMIPpg sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 580 2130 0 0 {name=lMIPpd sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 580 2100 0 0 {name=lMIPpb sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 500 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2100 0 0 {name=MSB L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2070 0 0 {name=lMSBd sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 900 2100 0 1 {name=lMSBg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 940 2130 0 0 {name=lMSBs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2100 0 0 {name=lMSBb sig_type=std_logic lab=vss}
T {load switch, W 8 L 0.15 (about 55 Ohm on, 4 mV under the 80 uA of RB1 and RB2): common to both loads, so it moves ap and an alike; off in standby, ap and an go to vdd through RL1/RL2} 860 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2100 0 0 {name=MZa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=lMZad sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 1260 2100 0 1 {name=lMZag sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1300 2130 0 0 {name=lMZas sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 2100 0 0 {name=lMZab sig_type=std_logic lab=vss}
T {pulls slicer a's self-bias node low in standby (min, 0.3 fF on vba otherwise): both tails off, o1a low through MN1a/MN2a, so o2a high and out low} 1220 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2100 0 0 {name=MZb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2070 0 0 {name=lMZbd sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=lMZbg sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1660 2130 0 0 {name=lMZbs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=lMZbb sig_type=std_logic lab=vss}
T {the same on slicer b, so ap and an keep equal loads} 1580 2150 0 0 0.15 0.15 {}
