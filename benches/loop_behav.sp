* Foyl behavioural loop: every leaf as its behavioural view, wired by the hand-written top

.include ../behav/bias.spice
.include ../behav/pfd.spice
.include ../behav/cp.spice
.include ../behav/lpf.spice
.include ../behav/reg.spice
.include ../behav/ring.spice
.include ../behav/tap.spice
.include ../behav/ilfd.spice
.include ../behav/cml2cmos.spice
.include ../behav/psdiv.spice
.include ../behav/obuf.spice
.include ../netlist/foyl_analog.spice

* ---- conditions ----
.param rate=400          $ MHz: 320, 360 or 400 (ngspice -D rate=... overrides it)
.param vdd=1.8           $ supply (1.71 ss, 1.8 tt, 1.89 ff)
.param fref=40e6
.param cpi=3             $ pump current code i1 i0: 1.5 x 20 uA
.param tstop=3u          $ run length; lock is judged on its last 10 reference cycles

* ---- codes, by the sequencer's rules, computed from the views' own parameters ----
* S for the rate: I = (8 + S) x 40 MHz
.param sw={floor(rate*1e6/fref + 0.5) - 8}
.param s0b={sw - 2*floor(sw/2)} s1b={floor(sw/2)}
* band: the ring's band whose frequency at vmid (vreg = 1.0 V) is nearest 2 x rate
.param ftgt={2*rate*1e6}
.param d0={abs(ring_f0-ftgt)} d1={abs(ring_f1-ftgt)} d2={abs(ring_f2-ftgt)} d3={abs(ring_f3-ftgt)}
.param d4={abs(ring_f4-ftgt)} d5={abs(ring_f5-ftgt)} d6={abs(ring_f6-ftgt)} d7={abs(ring_f7-ftgt)}
.param k01={d1 < d0 ? 1 : 0} m01={min(d0,d1)} k23={d3 < d2 ? 3 : 2} m23={min(d2,d3)}
.param k45={d5 < d4 ? 5 : 4} m45={min(d4,d5)} k67={d7 < d6 ? 7 : 6} m67={min(d6,d7)}
.param k03={m23 < m01 ? k23 : k01} m03={min(m01,m23)} k47={m67 < m45 ? k67 : k45} m47={min(m45,m67)}
.param band={m47 < m03 ? k47 : k03}
.param fband={band == 0 ? ring_f0 : band == 1 ? ring_f1 : band == 2 ? ring_f2 : band == 3 ? ring_f3
+            : band == 4 ? ring_f4 : band == 5 ? ring_f5 : band == 6 ? ring_f6 : ring_f7}
.param b0b={band - 2*floor(band/2)} b1b={floor(band/2) - 2*floor(band/4)} b2b={floor(band/4)}
* trim: the divider's code whose free-running frequency is nearest the rate where the ring
* makes exactly 2 x rate (the centre of the matching codes, R1), kept within 0..15
.param vlock={1 + (ftgt/fband - 1)/ring_kv}
.param tcode={max(0, min(15, floor(ln(rate*1e6/(ilfd_fmin*(1 + ilfd_kv*(vlock - 1))))/ln(ilfd_step) + 0.5)))}
.param t0b={tcode - 2*floor(tcode/2)} t1b={floor(tcode/2) - 2*floor(tcode/4)}
.param t2b={floor(tcode/4) - 2*floor(tcode/8)} t3b={floor(tcode/8)}
.param i0b={cpi - 2*floor(cpi/2)} i1b={floor(cpi/2)}

* ---- sources ----
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 0 50p 50p {0.5/fref - 50p} {1/fref})   $ ideal 40 MHz, edges at k/fref + 25 ps
Vpd pd 0 0
Ven en_cp 0 {vdd}
Vpre preset 0 PWL(0 {vdd} 50n {vdd} 50.1n 0)   $ vctrl held at vmid for the first 50 ns
Vi0 i0 0 {vdd*i0b}
Vi1 i1 0 {vdd*i1b}
Vb0 b0 0 {vdd*b0b}
Vb1 b1 0 {vdd*b1b}
Vb2 b2 0 {vdd*b2b}
Vt0 t0 0 {vdd*t0b}
Vt1 t1 0 {vdd*t1b}
Vt2 t2 0 {vdd*t2b}
Vt3 t3 0 {vdd*t3b}
Vsel sel_tap 0 0
Vs0 s0 0 {vdd*s0b}
Vs1 s1 0 {vdd*s1b}
Vrst rst_div 0 0
Vbyp byp 0 0
Veno en_o 0 {vdd}

Xtop ref pd en_cp preset i0 i1 b0 b1 b2 t0 t1 t2 t3 sel_tap s0 s1 rst_div
+ byp en_o clk_i clk_q fb late miss q0 q1 tap_o vctrl vreg vdd 0 foyl_analog

* ---- strobe routes at clk_i and clk_q (far ends clk_if, clk_qf) ----
* the SoC's route: ten RC sections, 100 Ohm and 250 fF, 100 fF of receivers at the far end
.include strobe_route.spice
Xri clk_i clk_if 0 strobe_route
Xrq clk_q clk_qf 0 strobe_route

* ---- the deck's parameters, readable in .control as @vp_name[dc] ----
Vp_rate p_rate 0 {rate}
Vp_band p_band 0 {band}
Vp_trim p_trim 0 {tcode}
Vp_s p_s 0 {sw}
Vp_cpi p_cpi 0 {cpi}
Vp_vdd p_vdd 0 {vdd}
Vp_tstop p_tstop 0 {tstop}
Vp_vlock p_vlock 0 {vlock}

* ---- phase error integrator: v(perr) = net up time in ns ----
Cpe perr 0 1n
Rpe perr 0 1e15
Bpe 0 perr I = {(v(xtop.up) - v(xtop.dn))/vdd}

.options method=trap xtrtol=7   $ XSPICE would otherwise force trtol = 1
.control
set num_threads=1
* -D rate=..., -D vdd=..., -D tstop=... on the command line replace the .params above
if $?rate
  alterparam rate=$rate
end
if $?vdd
  alterparam vdd=$vdd
end
if $?tstop
  alterparam tstop=$tstop
end
reset
let tend = @vp_tstop[dc]
tran 50p $&tend 0 50p
* parameters read after the run, into the transient's plot (vsup: "vdd" is a node there)
let tend = @vp_tstop[dc]
let rate = @vp_rate[dc]
let band = @vp_band[dc]
let tcode = @vp_trim[dc]
let sw = @vp_s[dc]
let cpi = @vp_cpi[dc]
let vsup = @vp_vdd[dc]
let vh = vsup/2
let vlock = @vp_vlock[dc]
let failed = 0
* ---- per-cycle phase error (up width - dn width, ps), window -5 ns .. +20 ns around each
* ---- ref edge, from the integrator; lock time = the cycle after the last one over 50 ps
let tper = 25e-9
let ncyc = floor(tend/tper) - 1
let k = 1
let lastbad = 0
let emax10 = 0
while k < ncyc
  let ta = k*tper + 25e-12 - 5e-9
  let tb = k*tper + 25e-12 + 20e-9
  let pa = -1e9
  let pb = -1e9
  meas tran pa find v(perr) at=$&ta
  meas tran pb find v(perr) at=$&tb
  if pa < -1e8
    let failed = 1
  end
  if pb < -1e8
    let failed = 1
  end
  let e = (pb - pa)*1e3
  if abs(e) > 50
    let lastbad = k
  end
  if k > ncyc - 11
    if abs(e) > emax10
      let emax10 = abs(e)
    end
  end
  let k = k + 1
end
let locked = 1
if lastbad > ncyc - 11
  let locked = 0
end
let lock_us = (lastbad + 1)*tper*1e6
* ---- I clock frequency at the far end over the last 250 ns
let nq = 10*(rate/40)
let twin = tend - 260e-9
let nr = nq + 1
let ti0 = -1
let tin = -1
meas tran ti0 when v(clk_if)=$&vh rise=1 td=$&twin
meas tran tin when v(clk_if)=$&vh rise=$&nr td=$&twin
if ti0 < 0
  let failed = 1
end
if tin < 0
  let failed = 1
end
let f_i_mhz = nq/(tin - ti0)/1e6
if abs(f_i_mhz - rate) > 0.001*rate
  let locked = 0
end
* ---- quadrature at the far ends: Q's first rising edge after each of 10 I rising edges
let qsum = 0
let j = 1
while j <= 10
  let tij = -1
  let tqj = -1
  meas tran tij when v(clk_if)=$&vh rise=$&j td=$&twin
  meas tran tqj when v(clk_qf)=$&vh rise=1 td=$&tij
  if tij < 0
    let failed = 1
  end
  if tqj < 0
    let failed = 1
  end
  let qsum = qsum + ((tqj - tij)*f_i_mhz*1e6*360 - 90)
  let j = j + 1
end
let quad_err_deg = qsum/10
* ---- duty of I at the far end, power over the last 0.5 us, vctrl at the end
let tf0 = -1
meas tran tf0 when v(clk_if)=$&vh fall=1 td=$&ti0
if tf0 < 0
  let failed = 1
end
let duty_i_pct = (tf0 - ti0)*f_i_mhz*1e6*100
let tp = tend - 0.5e-6
meas tran ivdd avg i(vdd) from=$&tp to=$&tend
let power_mw = -ivdd*vsup*1e3
meas tran vc find v(vctrl) at=$&tend
* a check that could not run fails: no lock is claimed
if failed > 0
  let locked = 0
  echo "error: a measurement failed"
end
echo "rate = $&rate  band = $&band  trim = $&tcode  S = $&sw  cp_i = $&cpi  vreg_lock_est = $&vlock"
echo "locked = $&locked"
echo "f_i_mhz = $&f_i_mhz"
echo "quad_err_deg = $&quad_err_deg"
echo "duty_i_pct = $&duty_i_pct"
echo "lock_us = $&lock_us"
echo "phase_err_last10_ps = $&emax10"
echo "vctrl_v = $&vc"
echo "power_mw = $&power_mw"
rusage time
if failed > 0
  quit 1
end
.endc
.end
