* Foyl bench drivers and loads: the stages that drive a block's inputs and load its outputs in the part
* Kit devices with the junction areas the kit's symbols give at nf = 1 (ad = as = 0.29 W,
* pd = ps = 2 (W + 0.29)).

* inv: an svt inverter, L = 0.15
.subckt inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* refdrv: ref from the pad through the clock tree, 200 um of route to the detector and both
* buffers (42 fF, netlist/foyl_analog.spice); the pair 0.6/1.2 into 1.8/3.6, fbdrv's 1.43 times
* as wide (a clock-tree buffer's strength): its route is twice fb's but the detector's ref pin has
* 6.3 um of gate against fb's 10.1; at 1.43, found by trial (docs/failures.md, pfd, cp, lpf item
* 16), ref and fb arrive together at every corner (rising edges within 3.2 ps, falling within
* 5.7 ps at tt, ss and ff; the pfd bench prints in_skew_*_ps). Svt PMOS on both, as psdiv's: a
* clock-tree cell's hvt PMOS would track psdiv's svt differently over corners
.subckt refdrv a y vdd vss
X1 a n vdd vss inv wn=0.6 wp=1.2
X2 n y vdd vss inv wn=1.8 wp=3.6
Cw y vss 42f
.ends

* fbdrv: fb from psdiv's output pair (0.42/0.84 into 1.26/2.52, xschem/psdiv.sch), 100 um of
* route (21 fF)
.subckt fbdrv a y vdd vss
X1 a n vdd vss inv wn=0.42 wp=0.84
X2 n y vdd vss inv wn=1.26 wp=2.52
Cw y vss 21f
.ends

* invh: the logic's output, a sky130_fd_sc_hd__inv_1's devices (0.65 N, 1.0 hvt P), the weakest
* stage the flow leaves on an output (enables, codes, pd); its route is the deck's
.subckt invh a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88
+ ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58
+ ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ffd: the logic's synchroniser input on late and miss: a sky130_fd_sc_hd__dfrtp_1's D devices
* (0.42 N, 0.42 hvt P) and 100 um of route (20 fF)
.subckt ffd d vdd vss
XMN x d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42 nrd=0.690 nrs=0.690 sa=0 sb=0 sd=0 mult=1 m=1
XMP x d vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42 nrd=0.690 nrs=0.690 sa=0 sb=0 sd=0 mult=1 m=1
Cw d vss 20f
.ends

* cpsw: the pump's inputs where a deck holds no pump: its four steering switches (xschem/cp.sch,
* 4/0.15 PMOS on up and upb, 2/0.15 NMOS on dn and dnb), channels at the rail their current
* source sits near, and 20 um of route each (5 fF)
.subckt cpsw up upb dn dnb vdd vss
XMPud vdd up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMPup vdd upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMNdn vss dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNdd vss dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Cu up vss 5f
Cub upb vss 5f
Cd dn vss 5f
Cdb dnb vss 5f
.ends

* biasld: what the bias's other outputs feed in the part (netlist/foyl_analog.spice): the
* regulator's 2/1 diode on ib_reg, the divider's 8/1 on ib_ilfd, the two converters' 4/1 on
* ib_conv, with their routes; and 50 um (10 fF) on ib_cp and on vmid
.subckt biasld ib_cp vmid ib_reg ib_ilfd ib_conv vss
XMBrg ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMDil ib_ilfd ib_ilfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58
+ ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMDci ib_conv ib_conv vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58
+ ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMDcq ib_conv ib_conv vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58
+ ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Cw_ibcp ib_cp vss 10f
Cw_vmid vmid vss 10f
Cw_ibrg ib_reg vss 10f
Cw_ibil ib_ilfd vss 10f
Cw_ibcv ib_conv vss 20f
.ends

* vcld: vctrl's other reader, the regulator's input device (lvt 4/1), channel at vss (its whole
* gate capacitance, a little more than the saturated device's), and 50 um of route (10 fF)
.subckt vcld vctrl vss
XM2 vss vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Cw vctrl vss 10f
.ends

* ibias: the divider copy's 10 uA from the real bias (its ib_ilfd, pd low), as the divider takes it
* in the part; the bias's other outputs into the diodes of the blocks that take them (the pump's
* and the regulator's 2/1, the converters' two 4/1), with their routes
.subckt ibias ib vdd vss
Xbias vss vmid ib_cp ib_reg ib ib_conv vdd vss bias
XDcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDrg ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDcv ib_conv ib_conv vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=2 m=2
Cw_vmid vmid vss 10f
Cw_ib ib vss 10f
.ends

.subckt ilfd_out injp injn xip xin xqp xqn ip in qp qn vreg vdd vss ib
* the divider's output stages as xschem/ilfd.sch draws them, less the cross-coupled pairs: each
* stage's injection inverters (its load on op / on), MIM and tail (the bias unit, the trim's code-8
* unit on), the input pair and the res_high_po loads, so the tap sees the divider's output resistance
* and its 2f tail ripple; the pairs' gates xip .. xqn from the bench's ideal sines
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNAI vai injp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPAI vai injp vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNBI vbi vai vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPBI vbi vai vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCCI vbi vgi sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XRBI vgi ib vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XMBI tii vgi vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMU3I x3i vgi vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMS3I tii vdd x3i vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1I in xin tii vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2I ip xip tii vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1I ip vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
XR2I in vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
XMNAQ vaq injn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPAQ vaq injn vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNBQ vbq vaq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPBQ vbq vaq vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCCQ vbq vgq sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XRBQ vgq ib vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XMBQ tiq vgq vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMU3Q x3q vgq vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMS3Q tiq vdd x3q vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1Q qn xqn tiq vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2Q qp xqp tiq vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=72 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1Q qp vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
XR2Q qn vreg vss sky130_fd_pr__res_high_po W=2.85 L=10.5 mult=1 m=1
.ends
.subckt mux_in tap vdd vss
* psdiv's mux input on the tap's out, as xschem/psdiv.sch draws it: the NAND of tap and sel_tap (sel_tap
* high, as in the band search) into the output NAND's gates (its iclk side high)
XMNmta ckt tap mt_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNmtb mt_x vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmta ckt tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmtb ckt vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNmoa ck0 ckt mo_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNmob mo_x vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmoa ck0 ckt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPmob ck0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
