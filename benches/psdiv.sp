* Foyl psdiv bench: ratio 8 + S from iclk and from tap, first fb edge after rst, iclk load, power

* The sky130_fd_sc_hd__clkdlybuf4s25_1 that drives each of rst_div, sel_tap, s0 and s1 from the
* logic (its port buffer in the flow's netlist of CI run Q, 73a695f): four inverters, the middle two
* at L = 0.25 um, PMOS hvt; n copies in parallel drive n divider inputs, each as its own cell would
.subckt logicbuf a x vdd vss n=1
XN1 x1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XP1 x1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.82 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.82 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XN4 x x3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XP4 x x3 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
.ends logicbuf

* What fb drives in the part, beside its 100 um route (netlist/foyl_analog.spice Cw_fb, 21 fF, of
* which 1 fF stood for the pfd's gate, here as devices):
* - the pfd's fb input (xschem/pfd.sch): its inverter XMNfbi/XMPfbi whole, into fbb and its 3 fF;
*   the flip-flops' and the miss slave's fb gates (XMNmda, XMNxda, XMNxma 0.84 um, XMNkg 0.42 um,
*   XMPmda, XMPxda, XMPxma 1.68 um, XMPtg 0.84 um) with source and drain on a rail: their gate
*   capacitance, without their drains' Miller part;
* - the logic's fb input, the sky130_fd_sc_hd__clkbuf_16 at the root of fb's clock tree (flow's
*   netlist of CI run Q): its input inverter (4 x 0.42 / 4 x 1.0 um hvt) and the 16-finger stage it
*   drives
.subckt fbload fb vdd vss
Cw fb vss 20f
XNfbi fbb fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XPfbi fbb fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cfbb fbb vss 3f
XNg1 vss fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XNg2 vss fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XPg1 vdd fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XPg2 vss fb vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XNcb1 cb fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XPcb1 cb fb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XNcb2 cbo cb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=16 m=16
XPcb2 cbo cb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=16 m=16
.ends fbload

* What the I obuf's in takes from iclk in the part (xschem/obuf.sch): its two flip-flops' clock
* inverters (XMNfa1c1, XMNfa2c1: 0.42 / 0.84 um), the dead detector's first delay inverter (XMNdl1a,
* L = 0.5 um) and the in halves of the pulse NAND (XMNpgaa) and of the switch NAND (XMNgaa), 0.84 um,
* their other inputs high; each output on 3 fF of its wire and fan-out
.subckt obufin in vdd vss n=1
XNc ckb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={2*n} m={2*n}
XPc ckb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={2*n} m={2*n}
XNd dl1 in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XPd dl1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={n} m={n}
XNga ga in gax vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={2*n} m={2*n}
XNgb gax vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={2*n} m={2*n}
XPga ga in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={2*n} m={2*n}
Cckb ckb vss {6e-15*n}
Cdl1 dl1 vss {3e-15*n}
Cga ga vss {6e-15*n}
.ends obufin

* iclk 400 MHz; tap 350 MHz, so a mux that takes the wrong clock shows in the ratio. The ideal
* edges (50 ps) stand ahead of the drivers; six dividers share each clock, so each driver is six
* copies in parallel into six dividers' loads, and every divider sees the edge of its own driver
.param tin=2.5n ttap={1/350e6}
Vdd vdd 0 {vdd}
* X2 alone on its own supply: the power figure is one divider at S = 2 on iclk
Vdp vdp 0 {vdd}
Vic icx 0 pulse(0 {vdd} 10n 50p 50p {tin/2-50p} {tin})
* the I converter's last two inverters on vdd (xschem/cml2cmos.sch XMPIa/XMNIa 3 / 2.5 um,
* XMPO/XMNO 4 / 2 um)
XNic1 icm icx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XPic1 icm icx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XNic2 iclk icm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XPic2 iclk icm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
* iclk's 100 um route each (Cw_iclk, 22 fF, less the 2 fF it gave psdiv's and the obuf's gates) and
* the I obuf's in; the charge into X0's iclk through Vqi is its input's
Cwic iclk 0 120f
Xoi iclk vdd 0 obufin n=6
Vqi iclk iclk0 0
Vtp tpx 0 pulse(0 {vdd} 10.3n 50p 50p {ttap/2-50p} {ttap})
* the tap's last two inverters on vdd (xschem/tap.sch XMNo1/XMPo1 0.42 / 0.84 um, XMNo2/XMPo2
* 1.0 / 2.0 um)
XNtp1 tpm tpx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XPtp1 tpm tpx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XNtp2 tap tpm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XPtp2 tap tpm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
* tap_o's 100 um route each (Cw_tap, 21 fF, less its 1 fF for a gate) and the logic's clkbuf_16
* input on tap_o (its input inverter and the stage it drives)
Cwtp tap 0 120f
XNtb1 tbm tap 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=24 m=24
XPtb1 tbm tap vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=24 m=24
XNtb2 tbo tbm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=96 m=96
XPtb2 tbo tbm vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=96 m=96
* rst falls at the dividers at 10.26-10.36 ns (ff to ss, 0.9 V; the logic's buffer after the ideal
* fall at 10.1 ns), 0.17-0.24 ns after iclk rises there, while iclk is high (the release the
* prescaler must not count); the first rising iclk edge after it is near 12.6 ns
Vrs rsx 0 pwl(0 {vdd} 10.05n {vdd} 10.15n 0)
Xbr rsx rst vdd 0 logicbuf n=6
Vhi hix 0 {vdd}
Vlo lox 0 0
Xbh hix hi vdd 0 logicbuf n=7
Xbl lox lo vdd 0 logicbuf n=11

* S = 2*s1 + s0; sel_tap = 0 takes iclk
* six dividers in one run
X0 iclk0 tap lo lo lo rst fb0 vdd 0 psdiv
X1 iclk tap lo hi lo rst fb1 vdd 0 psdiv
X2 iclk tap lo lo hi rst fb2 vdp 0 psdiv
X3 iclk tap hi lo lo rst fb3 vdd 0 psdiv
X4 iclk tap hi hi lo rst fb4 vdd 0 psdiv
X5 iclk tap hi lo hi rst fb5 vdd 0 psdiv
* each fb carries its route and the pfd's and the logic's inputs
XL0 fb0 vdd 0 fbload
XL1 fb1 vdd 0 fbload
XL2 fb2 vdd 0 fbload
XL3 fb3 vdd 0 fbload
XL4 fb4 vdd 0 fbload
XL5 fb5 vdd 0 fbload

.tran 10p 80n              $ the 3rd fb edge of S = 2 on tap comes at 76.8-77.3 ns (ff to ss)
.options method=trap
.control
set num_threads=1
run
* the supply from its node: {vdd} is not a vector inside .control
meas tran vsup avg v(vdd) from=1n to=9n
let th = vsup/2
* ratio: fb period over the selected clock period, from the 2nd to the 3rd fb edge (8 + S): the
* divider is periodic from its 2nd edge, so one period reads as two did
meas tran a0 when v(fb0)=th rise=2
meas tran b0 when v(fb0)=th rise=3
meas tran a1 when v(fb1)=th rise=2
meas tran b1 when v(fb1)=th rise=3
meas tran a2 when v(fb2)=th rise=2
meas tran b2 when v(fb2)=th rise=3
meas tran a3 when v(fb3)=th rise=2
meas tran b3 when v(fb3)=th rise=3
meas tran a4 when v(fb4)=th rise=2
meas tran b4 when v(fb4)=th rise=3
meas tran a5 when v(fb5)=th rise=2
meas tran b5 when v(fb5)=th rise=3
* first fb edge against the 2nd iclk edge, the first after rst falls
meas tran tfb1 when v(fb0)=th rise=1
meas tran ic1 when v(iclk)=th rise=2
* iclk load: charge drawn into X0's iclk (through Vqi) on one rising edge over the supply
meas tran qin integ i(vqi) from=12.45n to=13.0n
* X2's supply over one of its fb periods (10 iclk cycles, 25 ns), in its steady state
meas tran ip2 avg i(vdp) from=50n to=75n
let tin = 2.5e-9
let ttap = 1/350e6
let r0 = (b0-a0)/tin
let r1 = (b1-a1)/tin
let r2 = (b2-a2)/tin
let r3 = (b3-a3)/ttap
let r4 = (b4-a4)/ttap
let r5 = (b5-a5)/ttap
* first_fb_cycles: iclk rising edges after rst falls up to the one that makes fb's first edge (3);
* fb_delay_ns: that edge to fb's edge
let nfirst = floor((tfb1-ic1)/tin) + 1
let dfb = (tfb1 - (ic1 + (nfirst-1)*tin))*1e9
let cin = abs(qin)/vsup*1e15
let pw = -ip2*vsup*1e3
echo "ratio_s0 = $&r0"
echo "ratio_s1 = $&r1"
echo "ratio_s2 = $&r2"
echo "ratio_tap_s0 = $&r3"
echo "ratio_tap_s1 = $&r4"
echo "ratio_tap_s2 = $&r5"
echo "first_fb_cycles = $&nfirst"
echo "fb_delay_ns = $&dfb"
echo "iclk_cap_ff = $&cin"
echo "psdiv_power_mw = $&pw"
* the run's own CPU accounting, read by benches/core_minutes.py: ngspice's user + system time
* from /proc/<its pid>/stat into cpu_seconds.txt in the run folder (rusage's analysis time is
* wall time in this OpenMP build); noglob keeps awk's braces, and awk writes the file, since
* ngspice takes a '>' on its command line for its own output
rusage time
set noglob
shell awk -v hz=`getconf CLK_TCK` -v f=/proc/$$/stat -v c=ngspice -v w=cpu_seconds -v o=cpu_seconds.txt "BEGIN { getline s < f; n = split(s, a); if (n < 17 || index(a[2], c) != 2) exit 1; print w, (a[14] + a[15]) / hz > o }"
unset noglob
.endc
.end
