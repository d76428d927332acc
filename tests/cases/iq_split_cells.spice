* Two small leaves under the iq split's names, for its known answer on ngspice
.subckt ilfd a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM2 b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=1 m=1
XR1 a vss vss sky130_fd_pr__res_high_po W=0.35 L=5 mult=1 m=1
.ends
.subckt cml2cmos a vss
XM1 a a vss vss sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
