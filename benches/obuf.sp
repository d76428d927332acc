* Foyl obuf bench: bypass entered and left at pseudo-random phases, PLL clock running and stopped
* Two buffers, each driving its strobe route. ref: 40 MHz, 200 ps edges; the PLL clock: 400 MHz, 60 ps edges.
* XP: PLL clock running. byp rises at 153.359 ns, falls at 321.186, rises at 469.094, falls at 606.377; en falls
*     at 732.386 ns. XD: the PLL clock stops high at 211.237 ns; byp rises at 341.237 ns and falls at 560 ns.
*     The random parts are Python's random.seed(1); uniform(0, 25) ns, six draws, added to 150, 300, 450, 600,
*     720 and 200/330 ns.
* Figures:
*   obuf_min_pulse_pct: the least high or low time at XP's and XD's outputs, 100 to 800 ns, as % of 2.5 ns
*   obuf_switched_dead: 1 when XD's output carries ref (5 or more rising edges in 400..550 ns) after its PLL
*                       clock died, and is held low (below 10 % of vdd) from 620 ns after byp returned to it
*   obuf_en_low: 1 when XP's output stays below 10 % of vdd from 760 to 800 ns (en = 0)
*   duty_far_pct: duty at XP's far end, 400 MHz, 50 % in, 60 to 85 ns; obuf_power_mw: XP's supply, 50 to 140 ns,
*   400 MHz, route included; obuf_delay_ps: in to the far end, 50 % to 50 %, rising
.include $ROOT/benches/strobe_route.spice

Vdp vdp 0 {vdd}
Vdd vdd 0 {vdd}
Vpl pll 0 pulse(0 {vdd} 0.7n 60p 60p 1.19n 2.5n)
Vrf ref 0 pulse(0 {vdd} 3n 200p 200p 12.3n 25n)
Bdd plld 0 V = time < 211.237n ? v(pll) : {vdd}
Vbp bypp 0 pwl(0 0 153.359n 0 153.459n {vdd} 321.186n {vdd} 321.286n 0 469.094n 0 469.194n {vdd} 606.377n {vdd} 606.477n 0)
Vep enp 0 pwl(0 {vdd} 732.386n {vdd} 732.486n 0)
Vbd bypd 0 pwl(0 0 341.237n 0 341.337n {vdd} 560n {vdd} 560.1n 0)
Ven end 0 {vdd}

XP pll ref bypp enp outp vdp 0 obuf
XD plld ref bypd end outd vdd 0 obuf
XRP outp farp 0 strobe_route
XRD outd fard 0 strobe_route

.tran 10p 800n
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
* least pulse at XP's and XD's outputs after 100 ns: crossings found by vector (one flag a step), then
* the loop interpolates only at the flagged steps, so it stays within seconds
let vv = v(outp) - th
let fl = (vv[0,n-2] * vv[1,n-1] lt 0) * (tt[1,n-1] gt 100n)
let i = 0
let tprev = -1
while i lt m1
  if fl[i] gt 0
    let tc = tt[i] + (tt[i+1]-tt[i])*vv[i]/(vv[i]-vv[i+1])
    if tprev gt 0
      if tc - tprev lt mp
        let mp = tc - tprev
      end
    end
    let tprev = tc
  end
  let i = i + 1
end
let vv = v(outd) - th
let fl = (vv[0,n-2] * vv[1,n-1] lt 0) * (tt[1,n-1] gt 100n)
let i = 0
let tprev = -1
while i lt m1
  if fl[i] gt 0
    let tc = tt[i] + (tt[i+1]-tt[i])*vv[i]/(vv[i]-vv[i+1])
    if tprev gt 0
      if tc - tprev lt mp
        let mp = tc - tprev
      end
    end
    let tprev = tc
  end
  let i = i + 1
end
let minpct = mp/2.5n*100
* dead-clock switch (each measured value is preset to a failing one: a failed meas keeps it)
let e1 = 1
let r1 = 0
let f1 = 0
let r2 = 1e-6
let ri = 1
meas tran e1 when v(outd)=th rise=5 td=400n
meas tran xlo max v(outd) from=620n to=800n
let sw = (e1 lt 550n) * (xlo lt 0.1*vs)
meas tran ylo max v(outp) from=760n to=800n
let enl = ylo lt 0.1*vs
* duty and delay at the far end, power
meas tran r1 when v(farp)=th rise=1 td=60n
meas tran f1 when v(farp)=th fall=1 td=$&r1
meas tran r2 when v(farp)=th rise=11 td=60n
let duty = (f1-r1)/((r2-r1)/10)*100
meas tran ri when v(pll)=th rise=1 td=59n
let dly = (r1-ri)*1e12
meas tran ip avg i(vdp) from=50n to=140n
let pw = -ip*vs*1e3
echo "obuf_min_pulse_pct = $&minpct"
echo "obuf_switched_dead = $&sw"
echo "obuf_en_low = $&enl"
echo "duty_far_pct = $&duty"
echo "obuf_delay_ps = $&dly"
echo "obuf_power_mw = $&pw"
.endc
.end
