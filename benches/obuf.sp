* Foyl obuf bench: the glitch-free two-source switch and the route driver
.include $ROOT/benches/strobe_route.spice

* The sky130_fd_sc_hd__clkdlybuf4s25_1 that drives byp and en_o from the logic (its port buffer in
* the flow's netlist of CI run Q, 73a695f): four inverters, the middle two at L = 0.25 um, PMOS hvt
.subckt logicbuf a x vdd vss
XN1 x1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XP1 x1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.82 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.82 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XN4 x x3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XP4 x x3 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends logicbuf

* The PLL clock as the I converter gives it: its last two inverters on vdd (xschem/cml2cmos.sch
* XMPIa/XMNIa 3 / 2.5 um, XMPO/XMNO 4 / 2 um), into iclk's 100 um route (netlist/foyl_analog.spice
* Cw_iclk, 22 fF, less the 2 fF it gave the gates) and psdiv's iclk input (xschem/psdiv.sch: the mux
* NAND XMNmia/XMPmia 0.84 / 0.84 um, its other input selb high, on cki's 2 fF); the obuf is the
* node's other load
.subckt convout a y vdd vss
XN1 ym a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XP1 ym a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XN2 y ym vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XP2 y ym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cw y vss 20f
XNm1 cki y mx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XNm2 mx vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XPm1 cki y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ccki cki vss 2f
.ends convout

* XP: the PLL clock (400 MHz, 60 ps edges ahead of its converter stage) runs throughout; XD: it stops
* high at 211.237 ns. ref: 40 MHz, 200 ps edges ahead of its inverters. Switch times (ahead of the
* logic's buffers, 0.22 ns at tt) are 150, 300, 450, 600, 720 ns (XP) and 200/330 ns (XD) plus Python's
* random.seed(1); uniform(0, 25) ns, six draws: pseudo-random phases against both clocks.
Vdp vdp 0 {vdd}
Vdd vdd 0 {vdd}
Vpl pll 0 pulse(0 {vdd} 0.7n 60p 60p 1.19n 2.5n)
Vrf refx 0 pulse(0 {vdd} 3n 200p 200p 12.3n 25n)
Bdd plld 0 V = time < 211.237n ? v(pll) : {vdd}
Vbp bypx 0 pwl(0 0 153.359n 0 153.459n {vdd} 321.186n {vdd} 321.286n 0 469.094n 0 469.194n {vdd} 606.377n {vdd} 606.477n 0)
Vep enx 0 pwl(0 {vdd} 732.386n {vdd} 732.486n 0)
Vbd bypdx 0 pwl(0 0 341.237n 0 341.337n {vdd} 560n {vdd} 560.1n 0)
Ven endx 0 {vdd}
XCP pll inp vdd 0 convout
XCD plld ind vdd 0 convout
* ref from the pad's receiver, a kit inverter pair on vdd: 0.42 / 0.84 um, then 2 / 4 um, sized for
* about 200 ps edges on the node (240 / 154 ps rising / falling, 10-90 %, at tt); the 200 um route
* from the pad (Cw_ref, 42 fF, less its 2 fF for gates) and the pfd's ref input (xschem/pfd.sch:
* XMNrf1/XMPrf1 whole into rf1's 3 fF; XMNmua, XMNxua 0.84 um and XMPmua, XMPxua 1.68 um with
* source and drain on a rail: their gate capacitance); both obufs take ref, as in the part
XNrf1 refm refx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XPrf1 refm refx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XNrf2 ref refm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XPrf2 ref refm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cwrf ref 0 40f
XNpr rf1 ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XPpr rf1 ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Crf1 rf1 0 3f
XNpg 0 ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XPpg vdd ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
* byp and en from the logic, each through its own port buffer
XBP bypx bypp vdd 0 logicbuf
XEP enx enp vdd 0 logicbuf
XBD bypdx bypd vdd 0 logicbuf
XED endx end vdd 0 logicbuf

XP inp ref bypp enp outp vdp 0 obuf
XD ind ref bypd end outd vdd 0 obuf
XRP outp farp 0 strobe_route
XRD outd fard 0 strobe_route

.tran 20p 800n              $ 125 steps a PLL cycle (kit notes: 50 a cycle for frequency)
.options method=trap
.control
set num_threads=1
run
* vdd from the supply node: {vdd} is not read inside .control under signoff
let vsup = v(vdd)
let vs = vsup[0]
let th = vs/2
let tt = time
let n = length(tt)
let m1 = n - 1
let mp = 1
* least pulse at both outputs after 100 ns, as % of the 2.5 ns PLL period: benches/obuf_pulse.py
* (the bench's post script) reads the two outputs from this file
set wr_singlescale
set wr_vecnames
wrdata obuf_out.dat v(outp) v(outd)
* obuf_switched_dead: XD's output carries ref (5 rising edges by 550 ns) after its PLL clock died, and is
* held low (under 10 % of vdd) from 620 ns, after byp returned to the dead clock. Each measured value
* is preset to a failing one: a failed meas keeps it.
let e1 = 1
let r1 = 0
let f1 = 0
let r2 = 1e-6
let ri = 1
meas tran e1 when v(outd)=th rise=5 td=400n
meas tran xlo max v(outd) from=620n to=800n
let sw = (e1 lt 550n) * (xlo lt 0.1*vs)
meas tran ylo max v(outp) from=760n to=800n
* obuf_en_low: XP held low (under 10 % of vdd) from 760 ns, with en = 0 from 732 ns
let enl = ylo lt 0.1*vs
* duty at XP's far end over ten 400 MHz cycles from 60 ns, delay from XP's in (after its converter
* stage) to the far end (rising, 50 % to 50 %), and XP's supply power from 50 to 140 ns with its route
meas tran r1 when v(farp)=th rise=1 td=60n
meas tran f1 when v(farp)=th fall=1 td=$&r1
meas tran r2 when v(farp)=th rise=11 td=60n
let duty = (f1-r1)/((r2-r1)/10)*100
meas tran ri when v(inp)=th rise=1 td=59n
let dly = (r1-ri)*1e12
meas tran ip avg i(vdp) from=50n to=140n
let pw = -ip*vs*1e3
echo "obuf_switched_dead = $&sw"
echo "obuf_en_low = $&enl"
echo "duty_far_pct = $&duty"
echo "obuf_delay_ps = $&dly"
echo "obuf_power_mw = $&pw"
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
