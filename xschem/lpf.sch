v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -80 -600 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -80 -570 0 0 {name=p2 lab=vss}
T {lpf: R in series with C1, C2 from vctrl to ground (second-order)} 200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1 L=23.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 200 30 2 0 {name=l2 lab=nz}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {8.0 kOhm at tt: zero at 0.44 MHz with C1; W=1 for matching and noise} 140 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l4 lab=nz}
C {devices/lab_pin.sym} 460 30 2 0 {name=l5 lab=vss}
T {45 pF: 25 x 1.8 pF} 400 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 720 30 2 0 {name=l7 lab=vss}
T {0.59 pF at tt: with the 0.1 pF of pump, regulator and wire on vctrl, the pole with R1 stays above 20 MHz at ss (R17)} 660 45 0 0 0.18 0.18 {}
