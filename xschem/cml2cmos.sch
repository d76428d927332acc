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
T {cml2cmos: self-biased complementary differential CML to CMOS converter} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {load of the ib line (10 uA shared by both converters), as before; the stage below is self-biased} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MN1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, DC-coupled: lvt so it conducts at the divider's 0.65-0.85 V common mode; 4 um2: Pelgrom 5.5 mV um gives 3.9 mV pair sigma, 2.0 mV at the output with MP1 (duty sigma 0.46 %); larger loads the divider beyond its ss lock} 500 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=MN2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {equal to MN1} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MP1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l15 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {complementary pair, lvt (Vsg up to 1 V at 0.75 V gates); half the width of MN1: lvt PMOS mismatch is 2.5x worse, so it takes the smaller gm share} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l17 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l19 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {equal to MP1} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNT L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NMOS tail, gate on the self-bias node vb: CM feedback that centres vb and o1 between the rails at any input common mode} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPT L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 300 0 1 {name=l26 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS tail, gate on vb, twice MNT for hole mobility; about 90 uA at tt} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=MPI L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 300 0 1 {name=l30 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 330 0 0 {name=l31 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {first inverter: P 1.2 / N 1 puts its trip point at o1's balance level (tt, no mismatch: duty 49.7 %)} 500 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l33 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 900 300 0 1 {name=l34 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 940 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {first inverter NMOS, small: light load on o1} 860 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l38 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {output inverter: drives ~45 fF (psdiv, obuf, route)} 1220 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l42 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {PMOS twice the NMOS for equal edges} 1580 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 300 0 0 {name=CVB m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l45 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire load: 10 um + 2 gates} 1940 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 600 0 0 {name=CO1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l47 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load: 5 um + 2 gates} 140 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 600 0 0 {name=CO2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 570 0 0 {name=l49 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 560 630 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load: 5 um + 2 gates} 500 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 600 0 0 {name=CNS m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 570 0 0 {name=l51 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 920 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire load: 5 um} 860 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 600 0 0 {name=CPS m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l53 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load: 5 um} 1220 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 600 0 0 {name=CIB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 570 0 0 {name=l55 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1640 630 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load: 10 um + 1 gate} 1580 650 0 0 0.15 0.15 {}
