v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=injp}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=injn}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=t0}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=ib}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=ip}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=in}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=qp}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=qn}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=vreg}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vss}
T {ilfd: two-stage injection-locked ring divider (Tedesco et al., sections 2.1, 2.2); 4-bit latch-tail DAC} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1I W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {load: I*R sets the swing; R*C sets the pole wp} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=R2I W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l4 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 560 30 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {load, equal to R1 for a symmetric stage} 500 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=M1I L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 900 0 0 1 {name=l8 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 940 30 0 0 {name=l9 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input pair, lvt: headroom at vreg 0.8 V; W 4 gives gm*R near 1.1; its Cgd gives the RHP zero wz} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=M2I L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {input pair, equal to M1} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 0 0 0 {name=M3I L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l15 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l17 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {cross-coupled pair: loop gain for the free-running ring; its current sets the speed (the trim)} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M4I L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l20 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {cross-coupled pair, equal to M3} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5I L=0.15 W=3 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 180 300 0 1 {name=l24 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {injection tail, a switch: the ring (0..vreg, near sinusoidal) turns it on and off at 2f, m = i(2f)/Idc about 1.7; off, the latch holds the stage} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 300 0 0 {name=CDI W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 270 0 0 {name=l27 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 560 330 0 0 {name=l28 sig_type=std_logic lab=in}
T {differential MIM ~19 fF: with R sets the free-running frequency; code 0 near 2.4x the 400 MHz target at tt, so ss (RC +36 %) still locks} 500 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MBI L=1 W=0.5 nf=1 mult=18 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l29 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 900 300 0 1 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 940 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {DAC base: 18 units of ib/3: every code oscillates free-running; less base gives larger first steps} 860 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MU0I L=1 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l33 sig_type=std_logic lab=x0i}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {DAC bit 0: 1 units, L=1 for matching} 1220 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MS0I L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l37 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l38 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l39 sig_type=std_logic lab=x0i}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switch of bit 0, gate at vdd logic; W by weight so each unit sees the same drop} 1580 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 300 0 0 {name=CX0I m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l41 sig_type=std_logic lab=x0i}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load: 5 um} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MU1I L=1 W=0.5 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l43 sig_type=std_logic lab=x1i}
C {devices/lab_pin.sym} 180 600 0 1 {name=l44 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 630 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {DAC bit 1: 2 units, L=1 for matching} 140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MS1I L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 0 {name=l47 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 540 600 0 1 {name=l48 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 580 630 0 0 {name=l49 sig_type=std_logic lab=x1i}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {switch of bit 1, gate at vdd logic; W by weight so each unit sees the same drop} 500 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 600 0 0 {name=CX1I m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 570 0 0 {name=l51 sig_type=std_logic lab=x1i}
C {devices/lab_pin.sym} 920 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire load: 5 um} 860 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MU2I L=1 W=0.5 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l53 sig_type=std_logic lab=x2i}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l54 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {DAC bit 2: 4 units, L=1 for matching} 1220 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=MS2I L=0.15 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l57 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l59 sig_type=std_logic lab=x2i}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {switch of bit 2, gate at vdd logic; W by weight so each unit sees the same drop} 1580 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 600 0 0 {name=CX2I m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l61 sig_type=std_logic lab=x2i}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire load: 5 um} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MU3I L=1 W=0.5 nf=1 mult=8 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l63 sig_type=std_logic lab=x3i}
C {devices/lab_pin.sym} 180 900 0 1 {name=l64 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 930 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l66 sig_type=std_logic lab=vss}
T {DAC bit 3: 8 units, L=1 for matching} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MS3I L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 0 {name=l67 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 540 900 0 1 {name=l68 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 580 930 0 0 {name=l69 sig_type=std_logic lab=x3i}
C {devices/lab_pin.sym} 580 900 0 0 {name=l70 sig_type=std_logic lab=vss}
T {switch of bit 3, gate at vdd logic; W by weight so each unit sees the same drop} 500 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 900 0 0 {name=CX3I m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 870 0 0 {name=l71 sig_type=std_logic lab=x3i}
C {devices/lab_pin.sym} 920 930 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire load: 5 um} 860 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 900 0 0 {name=CTII m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l73 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire load: 10 um + M5} 1220 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 900 0 0 {name=CTCI m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 870 0 0 {name=l75 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 1640 930 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire load: 20 um, 5 DAC branches} 1580 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 900 0 0 {name=COI m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l77 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire load: 15 um between stages + 3 gates} 1940 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1200 0 0 {name=CNI m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l79 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire load: 15 um between stages + 3 gates} 140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 1200 0 0 {name=R1Q W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1170 0 0 {name=l81 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 560 1230 0 0 {name=l82 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l83 sig_type=std_logic lab=vss}
T {load: I*R sets the swing; R*C sets the pole wp} 500 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 1200 0 0 {name=R2Q W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l84 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l85 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {load, equal to R1 for a symmetric stage} 860 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1200 0 0 {name=M1Q L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l87 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l88 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l89 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l90 sig_type=std_logic lab=vss}
T {input pair, lvt: headroom at vreg 0.8 V; W 4 gives gm*R near 1.1; its Cgd gives the RHP zero wz} 1220 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1200 0 0 {name=M2Q L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 1170 0 0 {name=l91 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l92 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1660 1230 0 0 {name=l93 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {input pair, equal to M1} 1580 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=M3Q L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l95 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l96 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l97 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {cross-coupled pair: loop gain for the free-running ring; its current sets the speed (the trim)} 1940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=M4Q L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l99 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l100 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l101 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l102 sig_type=std_logic lab=vss}
T {cross-coupled pair, equal to M3} 140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1500 0 0 {name=M5Q L=0.15 W=3 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1470 0 0 {name=l103 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l104 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 580 1530 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l106 sig_type=std_logic lab=vss}
T {injection tail, a switch: the ring (0..vreg, near sinusoidal) turns it on and off at 2f, m = i(2f)/Idc about 1.7; off, the latch holds the stage} 500 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1500 0 0 {name=CDQ W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l107 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l108 sig_type=std_logic lab=qn}
T {differential MIM ~19 fF: with R sets the free-running frequency; code 0 near 2.4x the 400 MHz target at tt, so ss (RC +36 %) still locks} 860 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1500 0 0 {name=MBQ L=1 W=0.5 nf=1 mult=18 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l109 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 1260 1500 0 1 {name=l110 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l112 sig_type=std_logic lab=vss}
T {DAC base: 18 units of ib/3: every code oscillates free-running; less base gives larger first steps} 1220 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1500 0 0 {name=MU0Q L=1 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1470 0 0 {name=l113 sig_type=std_logic lab=x0q}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l114 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1660 1530 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l116 sig_type=std_logic lab=vss}
T {DAC bit 0: 1 units, L=1 for matching} 1580 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MS0Q L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l117 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 1980 1500 0 1 {name=l118 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l119 sig_type=std_logic lab=x0q}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {switch of bit 0, gate at vdd logic; W by weight so each unit sees the same drop} 1940 1550 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1800 0 0 {name=CX0Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l121 sig_type=std_logic lab=x0q}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire load: 5 um} 140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1800 0 0 {name=MU1Q L=1 W=0.5 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1770 0 0 {name=l123 sig_type=std_logic lab=x1q}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l124 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 1830 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l126 sig_type=std_logic lab=vss}
T {DAC bit 1: 2 units, L=1 for matching} 500 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1800 0 0 {name=MS1Q L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1770 0 0 {name=l127 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l128 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 940 1830 0 0 {name=l129 sig_type=std_logic lab=x1q}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {switch of bit 1, gate at vdd logic; W by weight so each unit sees the same drop} 860 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1800 0 0 {name=CX1Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l131 sig_type=std_logic lab=x1q}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire load: 5 um} 1220 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1800 0 0 {name=MU2Q L=1 W=0.5 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1770 0 0 {name=l133 sig_type=std_logic lab=x2q}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l134 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1660 1830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {DAC bit 2: 4 units, L=1 for matching} 1580 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MS2Q L=0.15 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l137 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l138 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l139 sig_type=std_logic lab=x2q}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {switch of bit 2, gate at vdd logic; W by weight so each unit sees the same drop} 1940 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2100 0 0 {name=CX2Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l141 sig_type=std_logic lab=x2q}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire load: 5 um} 140 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2100 0 0 {name=MU3Q L=1 W=0.5 nf=1 mult=8 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2070 0 0 {name=l143 sig_type=std_logic lab=x3q}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l144 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 2130 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l146 sig_type=std_logic lab=vss}
T {DAC bit 3: 8 units, L=1 for matching} 500 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2100 0 0 {name=MS3Q L=0.15 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2070 0 0 {name=l147 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l148 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 940 2130 0 0 {name=l149 sig_type=std_logic lab=x3q}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l150 sig_type=std_logic lab=vss}
T {switch of bit 3, gate at vdd logic; W by weight so each unit sees the same drop} 860 2150 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 2100 0 0 {name=CX3Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l151 sig_type=std_logic lab=x3q}
C {devices/lab_pin.sym} 1280 2130 0 0 {name=l152 sig_type=std_logic lab=vss}
T {wire load: 5 um} 1220 2150 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 2100 0 0 {name=CTIQ m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 2070 0 0 {name=l153 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 1640 2130 0 0 {name=l154 sig_type=std_logic lab=vss}
T {wire load: 10 um + M5} 1580 2150 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 2100 0 0 {name=CTCQ m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l155 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l156 sig_type=std_logic lab=vss}
T {wire load: 20 um, 5 DAC branches} 1940 2150 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2400 0 0 {name=COQ m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l157 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l158 sig_type=std_logic lab=vss}
T {wire load: 15 um between stages + 3 gates} 140 2450 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 2400 0 0 {name=CNQ m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 2370 0 0 {name=l159 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 560 2430 0 0 {name=l160 sig_type=std_logic lab=vss}
T {wire load: 15 um between stages + 3 gates} 500 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2400 0 0 {name=MD L=1 W=0.5 nf=1 mult=3 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2370 0 0 {name=l161 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l162 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 940 2430 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l164 sig_type=std_logic lab=vss}
T {diode for ib (10 uA): 3 units, so a unit carries 10/3 uA} 860 2450 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 2400 0 0 {name=CIB m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l165 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1280 2430 0 0 {name=l166 sig_type=std_logic lab=vss}
T {wire load: 40 um of bias line + 11 gates} 1220 2450 0 0 0.15 0.15 {}
