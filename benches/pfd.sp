* Foyl pfd bench: reset pulse, late (R9), miss (R8), vctrl after a lost reference (R8, R21),
* one set a reference edge and the sign of the net pulse

Vdd vdd 0 {vdd}
Vss vss 0 0
Vh  half 0 {vdd/2}

* The drivers and loads of the part (inv, invh, ffd, cpsw, biasld, vcld, refdrv, fbdrv)
.include $ROOT/benches/drivers.spice

* The ideal edges, ahead of the drivers. en rises at 5 ns (its driver's input falls): every
* flip-flop starts from its reset.
Venb enb 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
* A: ref and fb together -> reset pulse; B: fb 50 ps late and 50 ps early -> no late
Vr   rs 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n)
Vf0  fs0 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n)
Vf1  fs1 0 PULSE(0 {vdd} 25.05n 50p 50p 12.45n 25n)
Vf2  fs2 0 PULSE(0 {vdd} 24.95n 50p 50p 12.45n 25n)
* C: fb 1.5 ns early and 1.5 ns late -> late
Vf3  fs3 0 PULSE(0 {vdd} 23.5n 50p 50p 12.45n 25n)
Vf4  fs4 0 PULSE(0 {vdd} 26.5n 50p 50p 12.45n 25n)
* D: ref, fb, fb, ref: fb alternately 10 ps after and 10 ps before ref -> no miss
Vf5  fs5 0 PWL(0 0 25.010n 0 25.060n {vdd} 37.510n {vdd} 37.560n 0 49.990n 0 50.040n {vdd}
+ 62.490n {vdd} 62.540n 0 75.010n 0 75.060n {vdd} 87.510n {vdd} 87.560n 0 99.990n 0
+ 100.040n {vdd} 112.490n {vdd} 112.540n 0 125.010n 0 125.060n {vdd} 137.510n {vdd} 137.560n 0
+ 149.990n 0 150.040n {vdd} 162.490n {vdd} 162.540n 0 175.010n 0 175.060n {vdd} 187.510n {vdd}
+ 187.560n 0 199.990n 0 200.040n {vdd} 212.490n {vdd} 212.540n 0)
* F: the sign of up - dn: fb with ref at 25 ns, then 200 and 100 ps early and 100 and 200 ps late
* at the edges of 50, 75, 100 and 125 ns, with ref again at 150 ns (each edge's pulses end well
* inside its cycle, so the cycles are independent)
Vf8  fs8 0 PWL(0 0 25n 0 25.05n {vdd} 37.5n {vdd} 37.55n 0 49.8n 0 49.85n {vdd} 62.3n {vdd}
+ 62.35n 0 74.9n 0 74.95n {vdd} 87.4n {vdd} 87.45n 0 100.1n 0 100.15n {vdd} 112.6n {vdd} 112.65n 0
+ 125.2n 0 125.25n {vdd} 137.7n {vdd} 137.75n 0 150n 0 150.05n {vdd} 162.5n {vdd} 162.55n 0)
* E: locked loop piece (pfd, cp at 20 uA, lpf at 1.0 V); the last ref edge is at 75 ns
Vr6  rs6 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n 3)
Vf6  fs6 0 PULSE(0 {vdd} 25n 50p 50p 12.45n 25n)

* Each detector has its own ref, fb and en drivers and routes, as the one in the part: ref
* 200 um from the pad (42 fF), fb 100 um from psdiv (21 fF), en 100 um from the logic (20 fF).
.subckt drive rs fs enb ref fb en vdd vss
Xr rs ref vdd vss refdrv
Xf fs fb vdd vss fbdrv
Xen enb en vdd vss invh
Cw_en en vss 20f
.ends

XDa  rs  fs0 enb ra  fb0 en0 vdd vss drive
XDb1 rs  fs1 enb rb1 fb1 en1 vdd vss drive
XDb2 rs  fs2 enb rb2 fb2 en2 vdd vss drive
XDc3 rs  fs3 enb rc3 fb3 en3 vdd vss drive
XDc4 rs  fs4 enb rc4 fb4 en4 vdd vss drive
XDd5 rs  fs5 enb rd5 fb5 en5 vdd vss drive
XDe6 rs6 fs6 enb re6 fb6 en6 vdd vss drive
XDe7 rs6 fs6 enb re7 fb7 en7 vdd vss drive
XDf8 rs  fs8 enb rf8 fb8 en8 vdd vss drive

Xa  ra  fb0 en0 up0 upb0 dn0 dnb0 late0 miss0 vdd vss pfd
Xb1 rb1 fb1 en1 up1 upb1 dn1 dnb1 late1 miss1 vdd vss pfd
Xb2 rb2 fb2 en2 up2 upb2 dn2 dnb2 late2 miss2 vdd vss pfd
Xc3 rc3 fb3 en3 up3 upb3 dn3 dnb3 late3 miss3 vdd vss pfd
Xc4 rc4 fb4 en4 up4 upb4 dn4 dnb4 late4 miss4 vdd vss pfd
Xd5 rd5 fb5 en5 up5 upb5 dn5 dnb5 late5 miss5 vdd vss pfd
Xe6 re6 fb6 en6 up6 upb6 dn6 dnb6 late6 miss6 vdd vss pfd
Xe7 re7 fb7 en7 up7 upb7 dn7 dnb7 late7 miss7 vdd vss pfd
Xf8 rf8 fb8 en8 up8 upb8 dn8 dnb8 late8 miss8 vdd vss pfd
* A to D and F hold no pump: its switches load up, upb, dn and dnb
XSa  up0 upb0 dn0 dnb0 vdd vss cpsw
XSb1 up1 upb1 dn1 dnb1 vdd vss cpsw
XSb2 up2 upb2 dn2 dnb2 vdd vss cpsw
XSc3 up3 upb3 dn3 dnb3 vdd vss cpsw
XSc4 up4 upb4 dn4 dnb4 vdd vss cpsw
XSd5 up5 upb5 dn5 dnb5 vdd vss cpsw
XSf8 up8 upb8 dn8 dnb8 vdd vss cpsw
XLa  late0 vdd vss ffd
XMa  miss0 vdd vss ffd
XLb1 late1 vdd vss ffd
XMb1 miss1 vdd vss ffd
XLb2 late2 vdd vss ffd
XMb2 miss2 vdd vss ffd
XLc3 late3 vdd vss ffd
XMc3 miss3 vdd vss ffd
XLc4 late4 vdd vss ffd
XMc4 miss4 vdd vss ffd
XLd5 late5 vdd vss ffd
XMd5 miss5 vdd vss ffd
XLe6 late6 vdd vss ffd
XMe6 miss6 vdd vss ffd
XLe7 late7 vdd vss ffd
XMe7 miss7 vdd vss ffd
XLf8 late8 vdd vss ffd
XMf8 miss8 vdd vss ffd

* E holds the pump at code 01 (20 uA) on its own bias, as in the part; the same at the largest
* code, 11 = 30 uA (R8), on a second bias. The logic holds pd, preset and the code through its
* output cells (pd = preset = 0). The bias starts in the transient's operating point (its
* start-up leg holds st high until the core conducts), so the run needs no start-up time.
Xpd1 vdd pd6 vdd vss invh
Xpd2 vdd pd7 vdd vss invh
Xbias6 pd6 vmid6 ib6 ibr6 ibi6 ibc6 vdd vss bias
Xbias7 pd7 vmid7 ib7 ibr7 ibi7 ibc7 vdd vss bias
XB6 ib6 vmid6 ibr6 ibi6 ibc6 vss biasld
XB7 ib7 vmid7 ibr7 ibi7 ibc7 vss biasld
Xpr6 vdd pr6 vdd vss invh
Xc06 vss c06 vdd vss invh
Xc16 vdd c16 vdd vss invh
Xpr7 vdd pr7 vdd vss invh
Xc07 vss c07 vdd vss invh
Xc17 vss c17 vdd vss invh
Cw_pr6 pr6 vss 20f
Cw_c06 c06 vss 20f
Cw_c16 c16 vss 20f
Cw_pr7 pr7 vss 20f
Cw_c07 c07 vss 20f
Cw_c17 c17 vss 20f
Xcp up6 upb6 dn6 dnb6 en6 pr6 vmid6 ib6 c06 c16 vctrl vdd vss cp
Xlpf vctrl vss lpf
Xcp7 up7 upb7 dn7 dnb7 en7 pr7 vmid7 ib7 c07 c17 vctrl7 vdd vss cp
Xlpf7 vctrl7 vss lpf
* the pumps' inputs' routes: 20 um pfd to cp
Cu up6 vss 5f
Cub upb6 vss 5f
Cd dn6 vss 5f
Cdb dnb6 vss 5f
Cu7 up7 vss 5f
Cub7 upb7 vss 5f
Cd7 dn7 vss 5f
Cdb7 dnb7 vss 5f
XV6 vctrl vss vcld
XV7 vctrl7 vss vcld
.ic v(vctrl)=1.0 v(xlpf.nz)=1.0 v(vctrl7)=1.0 v(xlpf7.nz)=1.0

.options method=trap
.control
set num_threads=1
save half ra fb0 up0 dn0 up4 dn3 late1 late2 late3 late4 miss5 miss6 vctrl vctrl7
+ up8 dn8 xa.qu xa.qd xb1.qu xb1.qd xb2.qu xb2.qd xc3.qu xc3.qd xc4.qu xc4.qd xf8.qu xf8.qd
* 25 ps at most a step (1000 a reference cycle; the edges take the truncation error's own
* steps): half the CPU of the 10 ps cap, the pulse widths within 1.1 %, the lost-ref steps
* within 1.2 % (5 uV) of its figures at tt, ss and ff (docs/design/cost.md)
tran 10p 175n 0 25p
let h = v(half)[0]
* the drivers' skew at the detector's pins: fb0 against ref, rising and falling edges (case A)
meas tran tr0 when v(ra)=$&h rise=2
meas tran tf0 when v(fb0)=$&h rise=2
meas tran tr1 when v(ra)=$&h fall=2
meas tran tf1 when v(fb0)=$&h fall=2
let in_skew_rise_ps = 1e12 * (tf0 - tr0)
let in_skew_fall_ps = 1e12 * (tf1 - tr1)
* A: reset pulse = width of up (and dn) with ref and fb together, second cycle on
meas tran wu trig v(up0) val=$&h td=45n rise=1 targ v(up0) val=$&h td=45n fall=1
meas tran wd trig v(dn0) val=$&h td=45n rise=1 targ v(dn0) val=$&h td=45n fall=1
let pfd_reset_ps = 1e12 * wu
if wd lt wu
  let pfd_reset_ps = 1e12 * wd
end
* B: late stays low with 50 ps error either way (from the second cycle on)
meas tran l1 max v(late1) from=40n to=175n
meas tran l2 max v(late2) from=40n to=175n
let late_in_lock = (l1 gt h) or (l2 gt h)
* C: late rises with fb 1.5 ns early and 1.5 ns late
meas tran l3 max v(late3) from=40n to=175n
meas tran l4 max v(late4) from=40n to=175n
let late_fb_early = l3 gt h
let late_fb_late = l4 gt h
* the longest pulse the pump sees: dn with fb 1.5 ns early, up with fb 1.5 ns late, both cut
* at the late line (R21); the model's detector saturates here
meas tran wdl trig v(dn3) val=$&h td=45n rise=1 targ v(dn3) val=$&h td=45n fall=1
meas tran wul trig v(up4) val=$&h td=45n rise=1 targ v(up4) val=$&h td=45n fall=1
let pfd_pulse_max_ps = 1e12 * wdl
if wul gt wdl
  let pfd_pulse_max_ps = 1e12 * wul
end
* D: miss never fires in the ref, fb, fb, ref order
meas tran m5 max v(miss5) from=20n to=175n
let miss_in_lock = m5 gt h
* E: ref stops after 75 ns; miss fires; vctrl step from just before the next missing edge
* to the end (pump off by then), and the peak excursion on the way (R21: the proportional kick
* Icp R while dn runs, which the ring sees through the regulator)
meas tran m6 max v(miss6) from=105n to=175n
let miss_on_lost_ref = m6 gt h
meas tran v0 find v(vctrl) at=99n
meas tran v1 find v(vctrl) at=174n
let lost_ref_step_mv = 1e3 * abs(v1 - v0)
meas tran vhi max v(vctrl) from=99n to=175n
meas tran vlo min v(vctrl) from=99n to=175n
meas tran v70 find v(vctrl7) at=99n
meas tran v71 find v(vctrl7) at=174n
meas tran vhi7 max v(vctrl7) from=99n to=175n
meas tran vlo7 min v(vctrl7) from=99n to=175n
let lost_ref_step_c3_mv = 1e3 * abs(v71 - v70)
* the peak: the largest excursion from the pre-loss value at either code, either way
let lost_ref_peak_mv = 1e3 * abs(vhi - v0)
if abs(vlo - v0) gt abs(vhi - v0)
  let lost_ref_peak_mv = 1e3 * abs(vlo - v0)
end
if 1e3 * abs(vhi7 - v70) gt lost_ref_peak_mv
  let lost_ref_peak_mv = 1e3 * abs(vhi7 - v70)
end
if 1e3 * abs(vlo7 - v70) gt lost_ref_peak_mv
  let lost_ref_peak_mv = 1e3 * abs(vlo7 - v70)
end
* A, B, C and F: each flip-flop sets once at each of the reference edges at 50 to 150 ns (ref
* and, 1.5 ns either side at most, fb): rising crossings of qu and qd counted in a window from
* 5 ns before each edge to 20 ns after it; the fewest and the most at any edge of any case
let pfd_sets_min = 99
let pfd_sets_max = 0
let nt = length(time)
let tt = time[1,nt-1]
foreach q xa.qu xa.qd xb1.qu xb1.qd xb2.qu xb2.qd xc3.qu xc3.qd xc4.qu xc4.qd xf8.qu xf8.qd
  let qh = v($q) gt h
  let qr = (qh[1,nt-1] - qh[0,nt-2]) gt 0.5
  let k = 0
  while k lt 5
    let t0 = 45n + k * 25n
    let w = qr * (tt gt t0) * (tt le t0 + 25n)
    let sets = floor(mean(w) * length(w) + 0.5)
    if sets lt pfd_sets_min
      let pfd_sets_min = sets
    end
    if sets gt pfd_sets_max
      let pfd_sets_max = sets
    end
    let k = k + 1
  end
end
* F: net up - dn at each offset's edge (ps), in that edge's window; its sign follows fb - ref
meas tran nua integ v(up8) from=45n to=70n
meas tran nda integ v(dn8) from=45n to=70n
meas tran nub integ v(up8) from=70n to=95n
meas tran ndb integ v(dn8) from=70n to=95n
meas tran nuc integ v(up8) from=95n to=120n
meas tran ndc integ v(dn8) from=95n to=120n
meas tran nud integ v(up8) from=120n to=145n
meas tran ndd integ v(dn8) from=120n to=145n
let pfd_net_m200_ps = 1e12 * (nua - nda) / (2 * h)
let pfd_net_m100_ps = 1e12 * (nub - ndb) / (2 * h)
let pfd_net_p100_ps = 1e12 * (nuc - ndc) / (2 * h)
let pfd_net_p200_ps = 1e12 * (nud - ndd) / (2 * h)
let pfd_sign_fb_early = (pfd_net_m200_ps lt 0) * (pfd_net_m100_ps lt 0)
let pfd_sign_fb_late = (pfd_net_p100_ps gt 0) * (pfd_net_p200_ps gt 0)
print pfd_sets_min pfd_sets_max pfd_sign_fb_early pfd_sign_fb_late pfd_net_m200_ps pfd_net_m100_ps pfd_net_p100_ps pfd_net_p200_ps
print pfd_reset_ps late_fb_early late_fb_late late_in_lock miss_in_lock miss_on_lost_ref lost_ref_step_mv lost_ref_step_c3_mv lost_ref_peak_mv pfd_pulse_max_ps in_skew_rise_ps in_skew_fall_ps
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
