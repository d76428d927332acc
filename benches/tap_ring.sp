* Foyl tap_ring bench: the tap's divide-by-two on the transistor ring, bands 0 and 7 at vreg = 0.8, 1.0, 1.2 V
* The tap bench's ring-driven points, in a deck of their own so that they run beside its quadrant
* cases (benches/tap.sp); the same circuit, step and window as when they were one deck.
.include $ROOT/benches/drivers.spice
Vx vdx 0 {vdd}
* vdd read in .control (the tap bench's vd2)
Vd2 vd2 0 {vdd}
* tap_ratio: the tap's `in` is driven by the transistor ring (cell ring, on an ideal vreg source, 12 fF of
* route on op and on, as netlist/foyl_analog.spice), its real op (0..vreg, near-sinusoidal, a little
* overshoot), because that is all the tap ever sees: at vreg = 0.8, 1.0 and 1.2 V (the control window's
* ends and vmid) in band 0 (slowest) and band 7 (fastest), six points, so band search and the window's
* ends are covered. op and on carry the same whole load as the quadrant cases' drivers: the tap, the
* divider's injection inverters (a copy of its output stages, ilfd_out, its pairs' gates held at one
* level) and the route; out carries psdiv's mux input beside its route. The divider's own stages do
* not run here, so its outputs' kick on the tail is absent. The ring is kicked on its inner nodes p1 and n1, so op starts from
* its own mid level and the tap's AC-coupled input starts settled. Each point: op's rising edges counted
* between out's first and last rising edge after 15 ns, over out's periods there (exactly 2 for a true
* divide-by-two, whatever the ring's drift as it starts); a point with fewer than 4 op or 3 out edges
* scores 0. tap_ratio is the worst point (farthest from 2). The ring's own frequency is printed per
* point (tap_fin_mhz_<k>). The tap's samplers sit on the copy's outputs, a pair at one level (ip = in_, qp = qn).
Vrr0 vrr0 0 0.8
XR0 vrr0 0 0 0 rop0 ron0 0 ring
Cop0 rop0 0 12f
Con0 ron0 0 12f
Vrp0 rip0 0 0.5
XO0 rop0 ron0 rip0 rip0 rip0 rip0 ri0 rj0 rq0 rr0 vrr0 vdx 0 rb0 ilfd_out
XIb0 rb0 vdx 0 ibias
XT0 rop0 ri0 rj0 rq0 rr0 0 vrr0 vdx 0 rout0 r00 r10 tap
Cro0 rout0 0 21f
XMR0 rout0 vdx 0 mux_in
Vrr1 vrr1 0 0.8
XR1 vrr1 vdx vdx vdx rop1 ron1 0 ring
Cop1 rop1 0 12f
Con1 ron1 0 12f
Vrp1 rip1 0 0.5
XO1 rop1 ron1 rip1 rip1 rip1 rip1 ri1 rj1 rq1 rr1 vrr1 vdx 0 rb1 ilfd_out
XIb1 rb1 vdx 0 ibias
XT1 rop1 ri1 rj1 rq1 rr1 0 vrr1 vdx 0 rout1 r01 r11 tap
Cro1 rout1 0 21f
XMR1 rout1 vdx 0 mux_in
Vrr2 vrr2 0 1.0
XR2 vrr2 0 0 0 rop2 ron2 0 ring
Cop2 rop2 0 12f
Con2 ron2 0 12f
Vrp2 rip2 0 0.7
XO2 rop2 ron2 rip2 rip2 rip2 rip2 ri2 rj2 rq2 rr2 vrr2 vdx 0 rb2 ilfd_out
XIb2 rb2 vdx 0 ibias
XT2 rop2 ri2 rj2 rq2 rr2 0 vrr2 vdx 0 rout2 r02 r12 tap
Cro2 rout2 0 21f
XMR2 rout2 vdx 0 mux_in
Vrr3 vrr3 0 1.0
XR3 vrr3 vdx vdx vdx rop3 ron3 0 ring
Cop3 rop3 0 12f
Con3 ron3 0 12f
Vrp3 rip3 0 0.7
XO3 rop3 ron3 rip3 rip3 rip3 rip3 ri3 rj3 rq3 rr3 vrr3 vdx 0 rb3 ilfd_out
XIb3 rb3 vdx 0 ibias
XT3 rop3 ri3 rj3 rq3 rr3 0 vrr3 vdx 0 rout3 r03 r13 tap
Cro3 rout3 0 21f
XMR3 rout3 vdx 0 mux_in
Vrr4 vrr4 0 1.2
XR4 vrr4 0 0 0 rop4 ron4 0 ring
Cop4 rop4 0 12f
Con4 ron4 0 12f
Vrp4 rip4 0 0.9
XO4 rop4 ron4 rip4 rip4 rip4 rip4 ri4 rj4 rq4 rr4 vrr4 vdx 0 rb4 ilfd_out
XIb4 rb4 vdx 0 ibias
XT4 rop4 ri4 rj4 rq4 rr4 0 vrr4 vdx 0 rout4 r04 r14 tap
Cro4 rout4 0 21f
XMR4 rout4 vdx 0 mux_in
Vrr5 vrr5 0 1.2
XR5 vrr5 vdx vdx vdx rop5 ron5 0 ring
Cop5 rop5 0 12f
Con5 ron5 0 12f
Vrp5 rip5 0 0.9
XO5 rop5 ron5 rip5 rip5 rip5 rip5 ri5 rj5 rq5 rr5 vrr5 vdx 0 rb5 ilfd_out
XIb5 rb5 vdx 0 ibias
XT5 rop5 ri5 rj5 rq5 rr5 0 vrr5 vdx 0 rout5 r05 r15 tap
Cro5 rout5 0 21f
XMR5 rout5 vdx 0 mux_in

.ic v(xr0.p1)=0 v(xr0.n1)=0.8 v(xr1.p1)=0 v(xr1.n1)=0.8 v(xr2.p1)=0 v(xr2.n1)=1.0
+ v(xr3.p1)=0 v(xr3.n1)=1.0 v(xr4.p1)=0 v(xr4.n1)=1.2 v(xr5.p1)=0 v(xr5.n1)=1.2

* at most 9.5 ps a step: 50 a cycle of the fastest point, band 7 at 1.2 V (2099 MHz at ff; the
* 10 ps of the print step alone was 47.6 there). 100 ns, each point's edges counted after 15 ns.
.tran 10p 100n 0 9.5p
.options method=trap
* Figures:
*   tap_ratio: the worst of the six ring-driven points (2 expected); tap_ratio_<k> and tap_fin_mhz_<k> per point
*   (k = 0..5: 0.8 V b0, 0.8 V b7, 1.0 V b0, 1.0 V b7, 1.2 V b0, 1.2 V b7)
.control
set num_threads=1
run
* vdd from the supply node: {vdd} is not read inside .control under signoff
let vsup = v(vd2)
let vs = vsup[0]
let th = vs/2
let n = length(time)
* ring-driven points: mean period of out over that of op, rising edges after 15 ns, counted on the vectors
let tz = time[1,n-1] gt 15n
let rw = 2
let ew = -1
foreach k 0 1 2 3 4 5
  let vrk = v(vrr$k)
  let y = v(rout$k) gt th
  let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
  let no = mean(e)*length(e)
  let te = time[1,n-1] * e
  let tao = vecmax(te)
  let tbo = vecmin(te + 1*(te eq 0))
  let y = v(rop$k) gt vrk[0]/2
  let e = (y[1,n-1] - y[0,n-2] gt 0) * tz
  let ni = mean(e)*length(e)
  let te = time[1,n-1] * e
  let pin = (vecmax(te) - vecmin(te + 1*(te eq 0)))/(ni - 1 + 1e-12)
  let e = e * (time[1,n-1] ge tbo) * (time[1,n-1] lt tao)
  let nw = mean(e)*length(e)
  let r = 0
  let fin = 0
  if ni gt 3.5
    let fin = 1e-6/pin
    if no gt 2.5
      let r = nw/(no - 1)
    end
  end
  echo "tap_ratio_$k = $&r"
  echo "tap_fin_mhz_$k = $&fin"
  if abs(r - 2) gt ew
    let ew = abs(r - 2)
    let rw = r
  end
end
let ratio = rw
echo "tap_ratio = $&ratio"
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
