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
T {ilfd: two-stage injection-locked ring divider (Tedesco et al., sections 2.1, 2.2); mirror tails with the ring, buffered by an inverter pair on vreg, AC-coupled onto their gates; 4-bit trim of the input-pair tail} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {bias diode W 8 L 1 at ib = 10 uA; every tail unit is W 12 L 1, so it mirrors 15 uA; L 1, 12 um2 a unit (3x the first cut's) for the tails' share of quadrature (R26, R33)} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R1I W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l6 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 30 0 0 {name=l7 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 900 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {load W 2.85 L 10.5, 1.34 kOhm at tt (29.9 um2, R23 asks 20): 2.15 kOhm / 1.6 with the larger gates leaves code 15 at ss 400 22.5 % above the target (R34); L 10 left ff 400 at 147 mV free-running} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R2I W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {load, the same squares as R1} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 0 0 0 {name=M1I L=0.45 W=72 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l13 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l14 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {input pair, lvt W 72 L 0.45 (4 fingers, 32.4 um2, 13.5x the first cut's 2.4): sigma of the pairs 0.5 deg between I and Q (R26, R33); W/L 160 keeps Vgs low for the tail's headroom; mixes the 2f tail current down to f} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M2I L=0.45 W=72 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l17 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {input pair, equal to M1} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M3I L=0.45 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l20 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 300 0 1 {name=l21 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 220 330 0 0 {name=l22 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 220 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {cross-coupled pair, lvt W 48 L 0.45 (21.6 um2, 14x the first cut's 1.5): regenerative at balance so the ring starts, then limits the amplitude; the input pair overrides it, no code latches} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 300 0 0 {name=M4I L=0.45 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l24 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 540 300 0 1 {name=l25 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 580 330 0 0 {name=l26 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {cross-coupled pair, equal to M3} 500 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MCI L=1 W=12 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l28 sig_type=std_logic lab=tci}
C {devices/lab_pin.sym} 900 300 0 1 {name=l29 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 940 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {cross-coupled tail: 9 units, 135 uA DC, not trimmed: 12 units (180 uA) carry V1 but no injection, so m fell to 0.10; 8 units (with L 9 loads) left ff 400 at 105 mV free-running} 860 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 300 0 0 {name=MNAI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l32 sig_type=std_logic lab=vai}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l33 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {injection buffer, first inverter on vreg, lvt NMOS W 2 L 0.15: the ring sees only this small gate, about 20 fF (R35); standard-Vt devices (Vtn + Vtp about vreg at ff -40 C) left a dead band that the ring's 409 ps edges fell into, and ff 400 locked at one code} 1220 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 300 0 0 {name=MPAI L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l36 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l37 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l38 sig_type=std_logic lab=vai}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l39 sig_type=std_logic lab=vreg}
T {first inverter's lvt PMOS W 6 L 0.35 (the kit's least lvt PMOS length), 3x the NMOS for equal edges; input injp} 1580 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MNBI L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l40 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l41 sig_type=std_logic lab=vai}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l43 sig_type=std_logic lab=vss}
T {second inverter, NMOS W 8 (4x the first): drives CC in series with the unit gates (about 0.2 pF); one W 4 inverter on a 14 um CC lost most of the swing} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPBI L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l44 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 180 600 0 1 {name=l45 sig_type=std_logic lab=vai}
C {devices/lab_pin.sym} 220 630 0 0 {name=l46 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 220 600 0 0 {name=l47 sig_type=std_logic lab=vreg}
T {second inverter's lvt PMOS W 24 L 0.35, 3x its NMOS} 140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=CCI W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 0 {name=l48 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 560 630 0 0 {name=l49 sig_type=std_logic lab=vgi}
T {injection MIM 7 um (about 0.1 pF) against about 1.55 pF of unit gates (23 units): 5.5 um kept the least tail current at 21 % of DC at ss 400 (R32) but left ss 320 locked only 9.4 % above; 7 um takes the lock rows, the least current falls to 12.1 % at ss 400} 500 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 600 0 0 {name=RBI W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 920 630 0 0 {name=l51 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 900 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {gate bias from the diode, 21 kOhm: with the gate load a few-MHz high-pass, far below 2f} 860 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MBI L=1 W=12 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l53 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l54 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {input-pair tail base: 6 units (90 uA): codes 0-15 carry 90-315 uA, a span of about 2.7-3.1x in frequency} 1220 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=MU0I L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l57 sig_type=std_logic lab=x0i}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {trim bit 0: 1 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 1580 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MS0I L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l61 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l62 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l63 sig_type=std_logic lab=x0i}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {switch of bit 0, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MU1I L=1 W=12 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l65 sig_type=std_logic lab=x1i}
C {devices/lab_pin.sym} 180 900 0 1 {name=l66 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 220 930 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {trim bit 1: 2 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MS1I L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 0 {name=l69 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 540 900 0 1 {name=l70 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 580 930 0 0 {name=l71 sig_type=std_logic lab=x1i}
C {devices/lab_pin.sym} 580 900 0 0 {name=l72 sig_type=std_logic lab=vss}
T {switch of bit 1, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 500 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 900 0 0 {name=MU2I L=1 W=12 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 870 0 0 {name=l73 sig_type=std_logic lab=x2i}
C {devices/lab_pin.sym} 900 900 0 1 {name=l74 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 940 930 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {trim bit 2: 4 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 860 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MS2I L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l77 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l78 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l79 sig_type=std_logic lab=x2i}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {switch of bit 2, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 1220 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 900 0 0 {name=MU3I L=1 W=12 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 870 0 0 {name=l81 sig_type=std_logic lab=x3i}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l82 sig_type=std_logic lab=vgi}
C {devices/lab_pin.sym} 1660 930 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {trim bit 3: 8 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 1580 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MS3I L=0.15 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l85 sig_type=std_logic lab=tii}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l86 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 sig_type=std_logic lab=x3i}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {switch of bit 3, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1200 0 0 {name=R1Q W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 1170 0 0 {name=l97 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1640 1230 0 0 {name=l98 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l99 sig_type=std_logic lab=vss}
T {load W 2.85 L 10.5, 1.34 kOhm at tt (29.9 um2, R23 asks 20): 2.15 kOhm / 1.6 with the larger gates leaves code 15 at ss 400 22.5 % above the target (R34); L 10 left ff 400 at 147 mV free-running} 1580 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R2Q W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l100 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l101 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l102 sig_type=std_logic lab=vss}
T {load, the same squares as R1} 1940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=M1Q L=0.45 W=72 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l103 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l104 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l105 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l106 sig_type=std_logic lab=vss}
T {input pair, lvt W 72 L 0.45 (4 fingers, 32.4 um2, 13.5x the first cut's 2.4): sigma of the pairs 0.5 deg between I and Q (R26, R33); W/L 160 keeps Vgs low for the tail's headroom; mixes the 2f tail current down to f} 140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1500 0 0 {name=M2Q L=0.45 W=72 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1470 0 0 {name=l107 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l108 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 580 1530 0 0 {name=l109 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l110 sig_type=std_logic lab=vss}
T {input pair, equal to M1} 500 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1500 0 0 {name=M3Q L=0.45 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1470 0 0 {name=l111 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l112 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 940 1530 0 0 {name=l113 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l114 sig_type=std_logic lab=vss}
T {cross-coupled pair, lvt W 48 L 0.45 (21.6 um2, 14x the first cut's 1.5): regenerative at balance so the ring starts, then limits the amplitude; the input pair overrides it, no code latches} 860 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1500 0 0 {name=M4Q L=0.45 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l115 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1260 1500 0 1 {name=l116 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l117 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l118 sig_type=std_logic lab=vss}
T {cross-coupled pair, equal to M3} 1220 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1500 0 0 {name=MCQ L=1 W=12 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1470 0 0 {name=l119 sig_type=std_logic lab=tcq}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l120 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1660 1530 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l122 sig_type=std_logic lab=vss}
T {cross-coupled tail: 9 units, 135 uA DC, not trimmed: 12 units (180 uA) carry V1 but no injection, so m fell to 0.10; 8 units (with L 9 loads) left ff 400 at 105 mV free-running} 1580 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=MNAQ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l123 sig_type=std_logic lab=vaq}
C {devices/lab_pin.sym} 1980 1500 0 1 {name=l124 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l126 sig_type=std_logic lab=vss}
T {injection buffer, first inverter on vreg, lvt NMOS W 2 L 0.15: the ring sees only this small gate, about 20 fF (R35); standard-Vt devices (Vtn + Vtp about vreg at ff -40 C) left a dead band that the ring's 409 ps edges fell into, and ff 400 locked at one code} 1940 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MPAQ L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l127 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 180 1800 0 1 {name=l128 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l129 sig_type=std_logic lab=vaq}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l130 sig_type=std_logic lab=vreg}
T {first inverter's lvt PMOS W 6 L 0.35 (the kit's least lvt PMOS length), 3x the NMOS for equal edges; input injn} 140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1800 0 0 {name=MNBQ L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1770 0 0 {name=l131 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l132 sig_type=std_logic lab=vaq}
C {devices/lab_pin.sym} 580 1830 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {second inverter, NMOS W 8 (4x the first): drives CC in series with the unit gates (about 0.2 pF); one W 4 inverter on a 14 um CC lost most of the swing} 500 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1800 0 0 {name=MPBQ L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1770 0 0 {name=l135 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l136 sig_type=std_logic lab=vaq}
C {devices/lab_pin.sym} 940 1830 0 0 {name=l137 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l138 sig_type=std_logic lab=vreg}
T {second inverter's lvt PMOS W 24 L 0.35, 3x its NMOS} 860 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1800 0 0 {name=CCQ W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l139 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l140 sig_type=std_logic lab=vgq}
T {injection MIM 7 um (about 0.1 pF) against about 1.55 pF of unit gates (23 units): 5.5 um kept the least tail current at 21 % of DC at ss 400 (R32) but left ss 320 locked only 9.4 % above; 7 um takes the lock rows, the least current falls to 12.1 % at ss 400} 1220 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1800 0 0 {name=RBQ W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 1770 0 0 {name=l141 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1640 1830 0 0 {name=l142 sig_type=std_logic lab=vgq}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l143 sig_type=std_logic lab=vss}
T {gate bias from the diode, 21 kOhm: with the gate load a few-MHz high-pass, far below 2f} 1580 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MBQ L=1 W=12 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l144 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l145 sig_type=std_logic lab=vgq}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l147 sig_type=std_logic lab=vss}
T {input-pair tail base: 6 units (90 uA): codes 0-15 carry 90-315 uA, a span of about 2.7-3.1x in frequency} 1940 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MU0Q L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l148 sig_type=std_logic lab=x0q}
C {devices/lab_pin.sym} 180 2100 0 1 {name=l149 sig_type=std_logic lab=vgq}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l151 sig_type=std_logic lab=vss}
T {trim bit 0: 1 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 140 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2100 0 0 {name=MS0Q L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2070 0 0 {name=l152 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l153 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 580 2130 0 0 {name=l154 sig_type=std_logic lab=x0q}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l155 sig_type=std_logic lab=vss}
T {switch of bit 0, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 500 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2100 0 0 {name=MU1Q L=1 W=12 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2070 0 0 {name=l156 sig_type=std_logic lab=x1q}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l157 sig_type=std_logic lab=vgq}
C {devices/lab_pin.sym} 940 2130 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l159 sig_type=std_logic lab=vss}
T {trim bit 1: 2 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 860 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2100 0 0 {name=MS1Q L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=l160 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 1260 2100 0 1 {name=l161 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1300 2130 0 0 {name=l162 sig_type=std_logic lab=x1q}
C {devices/lab_pin.sym} 1300 2100 0 0 {name=l163 sig_type=std_logic lab=vss}
T {switch of bit 1, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 1220 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2100 0 0 {name=MU2Q L=1 W=12 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2070 0 0 {name=l164 sig_type=std_logic lab=x2q}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l165 sig_type=std_logic lab=vgq}
C {devices/lab_pin.sym} 1660 2130 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=l167 sig_type=std_logic lab=vss}
T {trim bit 2: 4 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 1580 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MS2Q L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l168 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 1980 2100 0 1 {name=l169 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l170 sig_type=std_logic lab=x2q}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l171 sig_type=std_logic lab=vss}
T {switch of bit 2, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 1940 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=MU3Q L=1 W=12 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l172 sig_type=std_logic lab=x3q}
C {devices/lab_pin.sym} 180 2400 0 1 {name=l173 sig_type=std_logic lab=vgq}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l175 sig_type=std_logic lab=vss}
T {trim bit 3: 8 unit(s) on the same AC-coupled gate, so each carries DC and injection alike (m the same at every code)} 140 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2400 0 0 {name=MS3Q L=0.15 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2370 0 0 {name=l176 sig_type=std_logic lab=tiq}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l177 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 580 2430 0 0 {name=l178 sig_type=std_logic lab=x3q}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l179 sig_type=std_logic lab=vss}
T {switch of bit 3, gate at vdd logic; W 3 um a unit, so each unit drops the same few mV} 500 2450 0 0 0.15 0.15 {}
