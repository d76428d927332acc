v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -80 -370 0 0 {name=p2 lab=vreg}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -80 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -80 -250 0 0 {name=p6 lab=vss}
T {reg: five-transistor OTA (NMOS pair, PMOS mirror) driving a PMOS pass device from vdd.} 200 -500 0 0 0.3 0.3 {}
T {vreg feeds back to the OTA's diode-side input: a unity-gain follower of vctrl.} 200 -475 0 0 0.3 0.3 {}
T {Miller capacitor CC from the pass gate to vreg is the dominant pole; COUT holds vreg against the ring's edges.} 200 -450 0 0 0.3 0.3 {}
T {pd = 1: the pass gate is pulled to vdd and the tail mirror is shorted off.} 200 -425 0 0 0.3 0.3 {}
T {bias: ib is 10 uA from the bias cell into this diode} 180 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
T {diode of the 10 uA input, L=1 for matching} 140 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MT L=1 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 2 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 480 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 0 2 0 {name=l8 lab=vss}
T {tail: 12 x 10 uA; with the x4 pair, crossover 29 MHz at ss 125 C, 0.3 mA} 400 45 0 0 0.18 0.18 {}
T {OTA: vreg on the diode side (non-inverting to the gate), vctrl on the output side} 180 90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=1 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=l9 lab=dm}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=vreg}
C {devices/lab_pin.sym} 220 230 2 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 200 2 0 {name=l12 lab=vss}
T {pair: lvt keeps the tail in saturation at vctrl=0.8 V} 140 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=M2 L=1 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 170 2 0 {name=l13 lab=gp}
C {devices/lab_pin.sym} 440 200 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 480 230 2 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 480 200 2 0 {name=l16 lab=vss}
T {pair 4 x 4/1: 3.75 uA a square, near weak inversion, gm close to I/(n Vt)} 400 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=M3 L=1 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l18 lab=dm}
C {devices/lab_pin.sym} 740 230 2 0 {name=l19 lab=dm}
C {devices/lab_pin.sym} 740 200 2 0 {name=l20 lab=vdd}
T {mirror diode, lvt: dm stays high so M1 keeps its Vds at vctrl=1.2} 660 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=M4 L=1 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 960 200 0 0 {name=l22 lab=dm}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l23 lab=gp}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l24 lab=vdd}
T {mirror output, 4 x 4/1: low Vsg lets gp rise near vdd to shut the pass at light load (offset)} 920 245 0 0 0.18 0.18 {}
T {pass device, compensation, output capacitor, bleeder} 180 290 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPASS L=0.35 W=5 nf=1 mult=64 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 220 430 2 0 {name=l27 lab=vreg}
C {devices/lab_pin.sym} 220 400 2 0 {name=l28 lab=vdd}
T {pass: lvt, 3 mA at Vsd=0.5 V (ss, 1.71 V, vreg 1.2 V)} 140 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 0 {name=l29 lab=gp}
C {devices/lab_pin.sym} 460 430 0 0 {name=l30 lab=vreg}
T {Miller: dominant pole on the pass gate} 400 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=COUT model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l31 lab=vreg}
C {devices/lab_pin.sym} 720 430 0 0 {name=l32 lab=vss}
T {~11 pF (6 x 1.82 pF): holds vreg through each ring edge; output pole at light load} 660 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=RBL W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l33 lab=vreg}
C {devices/lab_pin.sym} 980 430 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 960 400 0 0 {name=l35 lab=vss}
T {bleeder ~1.9 kOhm, 0.53 mA at 1 V (tt): raises the least load, so the pass gm and output pole stay up at 0.3 mA} 920 445 0 0 0.18 0.18 {}
T {power-down} 180 490 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=l36 lab=pdb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l37 lab=pd}
C {devices/lab_pin.sym} 220 630 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 220 600 2 0 {name=l39 lab=vss}
T {pd inverter} 140 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MPDP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 2 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 440 600 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 480 630 2 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 480 600 2 0 {name=l43 lab=vdd}
T {pd inverter} 400 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l45 lab=pdb}
C {devices/lab_pin.sym} 740 630 2 0 {name=l46 lab=gp}
C {devices/lab_pin.sym} 740 600 2 0 {name=l47 lab=vdd}
T {pd=1: pass gate to vdd, pass off} 660 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MOFFT L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 2 0 {name=l48 lab=ib}
C {devices/lab_pin.sym} 960 600 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1000 600 2 0 {name=l51 lab=vss}
T {pd=1: tail mirror off} 920 645 0 0 0.18 0.18 {}
T {wire loads} 180 690 0 0 0.35 0.35 {}
C {devices/capa.sym} 200 800 0 0 {name=Cwgp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l52 lab=gp}
C {devices/lab_pin.sym} 200 830 0 0 {name=l53 lab=vss}
T {20 um to the pass array + 2 f} 140 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 460 800 0 0 {name=Cwdm m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 770 0 0 {name=l54 lab=dm}
C {devices/lab_pin.sym} 460 830 0 0 {name=l55 lab=vss}
T {10 um + 2 gates} 400 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 800 0 0 {name=Cwt m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 770 0 0 {name=l56 lab=tail}
C {devices/lab_pin.sym} 720 830 0 0 {name=l57 lab=vss}
T {10 um} 660 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 980 800 0 0 {name=Cwpdb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 770 0 0 {name=l58 lab=pdb}
C {devices/lab_pin.sym} 980 830 0 0 {name=l59 lab=vss}
T {10 um + 1 gate} 920 845 0 0 0.18 0.18 {}
