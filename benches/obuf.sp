* Foyl obuf bench: the glitch-free two-source switch and the route driver
.include $ROOT/benches/strobe_route.spice

* XP: the PLL clock (400 MHz, 60 ps edges) runs throughout; XD: it stops high at 211.237 ns.
* ref: 40 MHz, 200 ps edges. Switch times are 150, 300, 450, 600, 720 ns (XP) and 200/330 ns (XD)
* plus Python's random.seed(1); uniform(0, 25) ns, six draws: pseudo-random phases against both clocks.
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
* duty at XP's far end over ten 400 MHz cycles from 60 ns, delay from in to the far end (rising,
* 50 % to 50 %), and XP's supply power from 50 to 140 ns with its route
meas tran r1 when v(farp)=th rise=1 td=60n
meas tran f1 when v(farp)=th fall=1 td=$&r1
meas tran r2 when v(farp)=th rise=11 td=60n
let duty = (f1-r1)/((r2-r1)/10)*100
meas tran ri when v(pll)=th rise=1 td=59n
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
