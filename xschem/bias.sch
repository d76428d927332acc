v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -80 -370 0 0 {name=p2 lab=vmid}
C {devices/opin.sym} -80 -340 0 0 {name=p3 lab=ib_cp}
C {devices/opin.sym} -80 -310 0 0 {name=p4 lab=ib_reg}
C {devices/opin.sym} -80 -280 0 0 {name=p5 lab=ib_ilfd}
C {devices/opin.sym} -80 -250 0 0 {name=p6 lab=ib_conv}
C {devices/iopin.sym} -80 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -80 -190 0 0 {name=p8 lab=vss}
T {bias: beta multiplier (MN1 1x, MN2 Kx with RS) and PMOS mirrors sourcing 10 uA into each} 200 -500 0 0 0.3 0.3 {}
T {consumer's diode NMOS (ib_conv 20 uA for the two converters). Start-up: MST pulls the PMOS gate low} 200 -475 0 0 0.3 0.3 {}
T {while nb is below threshold. vmid = 1.0 V from a res_high_po divider of vdd. pd = 1: all off.} 200 -450 0 0 0.3 0.3 {}
T {core: weak-inversion beta multiplier, I = n Vt ln(K) / RS} 180 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
T {1x diode, L=1 for matching} 140 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MN2 L=1 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 2 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 480 30 2 0 {name=l7 lab=rs}
C {devices/lab_pin.sym} 480 0 2 0 {name=l8 lab=vss}
T {K=8: ln(K) sets the PTAT drop on RS} 400 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RS W=0.35 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=rs}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=vss}
T {sets 10 uA with n Vt ln(K)} 660 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1000 30 2 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l15 lab=vdd}
T {mirror into the diode, L=2 for output resistance} 920 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MP2 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 1260 30 2 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l19 lab=vdd}
T {PMOS diode of the core} 1180 45 0 0 0.18 0.18 {}
T {outputs: 10 uA each, 20 uA for the converters} 180 90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MOCP L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 220 230 2 0 {name=l22 lab=ib_cp}
C {devices/lab_pin.sym} 220 200 2 0 {name=l23 lab=vdd}
T {10 uA to cp} 140 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MORG L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 440 200 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 480 230 2 0 {name=l26 lab=ib_reg}
C {devices/lab_pin.sym} 480 200 2 0 {name=l27 lab=vdd}
T {10 uA to reg} 400 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MOIL L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 740 230 2 0 {name=l30 lab=ib_ilfd}
C {devices/lab_pin.sym} 740 200 2 0 {name=l31 lab=vdd}
T {10 uA to ilfd} 660 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MOCV L=2 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 960 200 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l34 lab=ib_conv}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l35 lab=vdd}
T {20 uA shared by two cml2cmos} 920 245 0 0 0.18 0.18 {}
T {start-up and power-down} 180 290 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MSP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 220 430 2 0 {name=l38 lab=st}
C {devices/lab_pin.sym} 220 400 2 0 {name=l39 lab=vdd}
T {weak pull-up, L=8: about 1 uA} 140 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 2 0 {name=l40 lab=st}
C {devices/lab_pin.sym} 440 400 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 480 430 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 480 400 2 0 {name=l43 lab=vss}
T {turns st off once the core runs} 400 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MST L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 2 0 {name=l44 lab=pb}
C {devices/lab_pin.sym} 700 400 0 0 {name=l45 lab=st}
C {devices/lab_pin.sym} 740 430 2 0 {name=l46 lab=sx}
C {devices/lab_pin.sym} 740 400 2 0 {name=l47 lab=vss}
T {injects start current into the PMOS diode} 660 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 2 0 {name=l48 lab=sx}
C {devices/lab_pin.sym} 960 400 0 0 {name=l49 lab=pdb}
C {devices/lab_pin.sym} 1000 430 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1000 400 2 0 {name=l51 lab=vss}
T {no start-up pull while pd=1} 920 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 2 0 {name=l52 lab=pdb}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 1260 430 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l55 lab=vss}
T {pd inverter} 1180 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPDP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 2 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l57 lab=pd}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l58 lab=pdb}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l59 lab=vdd}
T {pd inverter} 1440 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MOFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 2 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l61 lab=pdb}
C {devices/lab_pin.sym} 1780 430 2 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l63 lab=vdd}
T {pd=1: mirrors off} 1700 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MOFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 2 0 {name=l64 lab=nb}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l65 lab=pd}
C {devices/lab_pin.sym} 2040 430 2 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2040 400 2 0 {name=l67 lab=vss}
T {pd=1: core off} 1960 445 0 0 0.18 0.18 {}
T {vmid: res_high_po divider of vdd, 1.0 V at 1.8 V} 180 490 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MDV L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l69 lab=pd}
C {devices/lab_pin.sym} 220 630 2 0 {name=l70 lab=dtop}
C {devices/lab_pin.sym} 220 600 2 0 {name=l71 lab=vdd}
T {pd=1 cuts the divider} 140 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=RTOP W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 570 0 0 {name=l72 lab=dtop}
C {devices/lab_pin.sym} 460 630 0 0 {name=l73 lab=vmid}
C {devices/lab_pin.sym} 440 600 0 0 {name=l74 lab=vss}
T {0.8 of vdd across 4/9 of the string} 400 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RBOT W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l75 lab=vmid}
C {devices/lab_pin.sym} 720 630 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 700 600 0 0 {name=l77 lab=vss}
T {5/9 of the string: vmid = 1.0 V at 1.8 V} 660 645 0 0 0.18 0.18 {}
T {wire loads} 180 690 0 0 0.35 0.35 {}
C {devices/capa.sym} 200 800 0 0 {name=Cwpb m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l78 lab=pb}
C {devices/lab_pin.sym} 200 830 0 0 {name=l79 lab=vss}
T {50 um along the mirrors + 7 gates} 140 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 800 0 0 {name=Cwnb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 770 0 0 {name=l80 lab=nb}
C {devices/lab_pin.sym} 460 830 0 0 {name=l81 lab=vss}
T {15 um + 3 gates} 400 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 800 0 0 {name=Cwst m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 770 0 0 {name=l82 lab=st}
C {devices/lab_pin.sym} 720 830 0 0 {name=l83 lab=vss}
T {5 um + 1 gate} 660 845 0 0 0.18 0.18 {}
