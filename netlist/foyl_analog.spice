* Foyl analog top: the leaf blocks wired as the architecture's loop (hand-written)
.subckt foyl_analog ref pd en_cp preset i0 i1 b0 b1 b2 t0 t1 t2 t3 sel_tap s0 s1 rst_div
+ byp en_o clk_i clk_q fb late miss q0 q1 tap_o vctrl vreg vdd vss

* bias: beta multiplier; ib_conv carries 20 uA shared by the two converters (10 uA each)
Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias
* detector and pump; the detector is enabled with the pump
Xpfd ref fb en_cp up upb dn dnb late miss vdd vss pfd
Xcp up upb dn dnb en_cp preset vmid ib_cp i0 i1 vctrl vdd vss cp
Xlpf vctrl vss lpf
* regulator: vreg follows vctrl and supplies the ring, the divider and the tap's divide-by-two
Xreg vctrl vreg pd ib_reg vdd vss reg
Xring vreg b0 b1 b2 op on vss ring
* the ring's complementary outputs drive the divider's tails
Xilfd op on t0 t1 t2 t3 ib_ilfd ip in qp qn vreg vss ilfd
Xtap op ip in qp qn pd vreg vdd vss tap_o q0 q1 tap
* converters: I feeds psdiv and the I buffer, Q carries a dummy equal to psdiv's load on I
Xci ip in iclk ib_conv pd vdd vss cml2cmos
Xcq qp qn qclk ib_conv pd vdd vss cml2cmos
Cqdum qclk vss 2.3f  $ equal to psdiv's iclk input, 2.24-2.29 fF (psdiv bench, iclk_cap_ff, on its driver since R43)
Xps iclk tap_o sel_tap s0 s1 rst_div fb vdd vss psdiv
Xoi iclk ref byp en_o clk_i vdd vss obuf
Xoq qclk ref byp en_o clk_q vdd vss obuf

* Wire loads between blocks: 0.2 fF/um of planned route plus 1 fF per gate input on the net.
* Planned routes come from the first floorplan: the loop blocks (pfd, cp, lpf, reg) in one column
* beside the ring, ilfd and tap abutting the ring, the converters and psdiv beside the ilfd, the
* two obufs at the PHY edge.
Cw_ref   ref   vss 42f   $ 200 um from the pad ring to pfd and both obufs, 2 gates
Cw_fb    fb    vss 21f   $ 100 um psdiv to pfd, 1 gate
Cw_up    up    vss 5f    $ 20 um pfd to cp, 1 gate
Cw_upb   upb   vss 5f
Cw_dn    dn    vss 5f
Cw_dnb   dnb   vss 5f
Cw_vmid  vmid  vss 10f   $ 50 um bias to cp
Cw_ibcp  ib_cp vss 10f   $ 50 um
Cw_ibrg  ib_reg vss 10f  $ 50 um
Cw_ibil  ib_ilfd vss 10f $ 50 um
Cw_ibcv  ib_conv vss 20f $ 100 um to both converters
Cw_vctl  vctrl vss 10f   $ 50 um cp and lpf to reg
Cw_op    op    vss 12f   $ 40 um ring to ilfd and tap, 4 gates
Cw_on    on    vss 12f   $ 40 um ring to ilfd and the ring's tap dummy, 4 gates
Cw_ip    ip    vss 8f    $ 30 um ilfd to converter and tap, 2 gates
Cw_in    in    vss 8f
Cw_qp    qp    vss 8f
Cw_qn    qn    vss 8f
Cw_iclk  iclk  vss 22f   $ 100 um converter to psdiv and I obuf, 2 gates
Cw_qclk  qclk  vss 22f   $ 100 um converter to Q obuf (and the dummy), 2 gates
Cw_tap   tap_o vss 21f   $ 100 um tap to psdiv and the logic, 1 gate
.ends foyl_analog
