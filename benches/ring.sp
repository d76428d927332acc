* Foyl ring bench: every band at vctrl = 0.8 and 1.2 V, through the regulator, with the ring's real loads

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vctl vctrl 0 1.0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
* divider trim code 8: t3 = 1, others 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss bias
Xreg vctrl vreg pd ib_reg vdd vss reg
* ring current is sensed by Vsr between vreg and the ring's supply pin
Vsr vreg vreg_r 0
Xring vreg_r b0 b1 b2 op on vss ring
Xilfd op on t0 t1 t2 t3 ib_ilfd ip in qp qn vreg vss ilfd
* tap: clock input on op, samplers on ip against in and qp against qn
Xtap op ip in qp qn pd vreg vdd vss tap_o q0 q1 tap
Cw_tap tap_o vss 21f
Xci ip in iclk ib_conv pd vdd vss cml2cmos
Xcq qp qn qclk ib_conv pd vdd vss cml2cmos
* the Q converter's dummy for psdiv's load, and psdiv's and the I obuf's gates on iclk
Cqdum qclk vss 3f
Cpsd iclk vss 3f
* ib_cp is sunk by a diode as the pump would
XDcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads as in foyl_analog.spice
Cw_vmid  vmid  vss 10f
Cw_ibcp  ib_cp vss 10f
Cw_ibrg  ib_reg vss 10f
Cw_ibil  ib_ilfd vss 10f
Cw_ibcv  ib_conv vss 20f
Cw_vctl  vctrl vss 10f
Cw_op    op    vss 12f
Cw_on    on    vss 12f
Cw_ip    ip    vss 8f
Cw_in    in    vss 8f
Cw_qp    qp    vss 8f
Cw_qn    qn    vss 8f
Cw_iclk  iclk  vss 22f
Cw_qclk  qclk  vss 22f

.ic v(op)=0 v(on)={vdd}
.options method=trap

.control
set num_threads=1
* vdd of the corner from the operating point (the header's .param vdd)
let vd = 0
op
setplot const
let vd = op1.v(vdd)
destroy op1
let fl = vector(8)
let fh = vector(8)
let pl = vector(8)
let ph = vector(8)
* bands from the top down: a band whose 0.8 V point runs at 166.7 MHz or less (a period of 6 ns
* or more) leaves fewer than 4 rises in 22-40 ns to every band below it, so those start at once
* on the slow point's run
let slow = 0
let nrerun = 0
let spcmin = 1e6
let kk = 0
while kk < 8
  let k = 7 - kk
  let b0v = vd * (k - 2 * floor(k / 2))
  let b1v = vd * (floor(k / 2) - 2 * floor(k / 4))
  let b2v = vd * floor(k / 4)
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  let j = 0
  while j < 2
    let vc = 0.8 + 0.4 * j
    alter vctl dc = $&vc
    * the main run's step: 50 a cycle of this point's frequency, estimated from the bands above
    * at the same vctrl (run first): f(k+1)^2 / f(k+2), since the ratio of a band to the one
    * below it grows down the bands (at ff -40 C, 1.2 V: 1.09 at the top, 1.40 at the bottom),
    * taken at most 1.5, the largest strength ratio of adjacent bands (band 1 over band 0), or
    * f(k+1) for band 6; band 7 starts at 20 ps. A point measured at fewer than 50 steps a
    * cycle (its estimate too low) is run again at 51 a cycle of what it measured, twice at
    * most; one still short fails
    let fa = 0
    let fb = 0
    if k < 7
      if j = 0
        let fa = fl[k + 1]
      else
        let fa = fh[k + 1]
      end
    end
    if k < 6
      if j = 0
        let fb = fl[k + 2]
      else
        let fb = fh[k + 2]
      end
    end
    let h = 20p
    if fa > 0
      let h = 1 / (50 * fa * 1e6)
      if fb > fa
        let h = h * fb / fa
      end
      if fb > 1.5 * fa
        let h = 1.5 / (50 * fa * 1e6)
      end
    end
    let hset = 0
    let tries = 0
    let again = 1
    while again > 0
      let again = 0
      let f = -1
      let p = -1
      let nr = 0
      let hrun = h
      if hset > 0
        let h = hset
      end
      if (slow = 0) | (j = 1)
        * the ring settles with the regulator in ~15 ns. The run is stopped every 2 ns from
        * 30 ns and ends once the 14 rises of a 12-cycle measure lie after tdv, or at 40 ns
        let hrun = h
        let tdv = 22n
        let tstop = 30n
        let go = 1
        stop when time > $&tstop
        tran $&h 40n 0 $&h
        while go > 0
          * rises of op - on after tdv, counted on the vector so no measure can fail
          let d = v(op) - v(on)
          let n1 = length(d) - 1
          let n2 = n1 - 1
          let q = pos(d)[1,$&n1] - pos(d)[0,$&n2]
          let nr = mean(pos(q) * pos(time[1,$&n1] - tdv)) * n1
          let go = 0
          if (nr < 14) & (tstop < 39n)
            let go = 1
            let tstop = tstop + 2n
            delete all
            stop when time > $&tstop
            resume
          end
        end
        delete all
      end
      if nr < 4
        * a slow point (low band, 0.8 V, cold slow corner): a longer run, stopped every 10 ns
        * from 160 ns and ended once 14 rises lie after tdv, or at 400 ns. Its step is 100 a
        * cycle of the band above at 0.8 V (a shorter period than this band's), 50 to 250 ps
        destroy all
        let hs = 50p
        if k < 7
          if fl[k + 1] > 0
            let hs = 1 / (100 * fl[k + 1] * 1e6)
          end
        end
        if hs < 50p
          let hs = 50p
        end
        if hs > 250p
          let hs = 250p
        end
        if hset > 0
          let hs = hset
        end
        let hrun = hs
        let tdv = 150n
        let tstop = 160n
        let go = 1
        stop when time > $&tstop
        tran $&hs 400n 0 $&hs
        while go > 0
          let d = v(op) - v(on)
          let n1 = length(d) - 1
          let n2 = n1 - 1
          let q = pos(d)[1,$&n1] - pos(d)[0,$&n2]
          let nr = mean(pos(q) * pos(time[1,$&n1] - tdv)) * n1
          let go = 0
          if (nr < 14) & (tstop < 395n)
            let go = 1
            let tstop = tstop + 10n
            delete all
            stop when time > $&tstop
            resume
          end
        end
        delete all
      end
      if nr >= 4
        let ncyc = floor(nr) - 2
        if ncyc > 12
          let ncyc = 12
        end
        let nlast = ncyc + 1
        meas tran ta when d=0 rise=1 td=$&tdv
        meas tran tc when d=0 rise=$&nlast td=$&tdv
        let f = ncyc / (tc - ta) / 1e6
        meas tran ir avg i(vsr) from=$&ta to=$&tc
        let p = ir * vd * 1e3
        * steps a cycle of the run that measured this point
        let spc = 1 / (hrun * f * 1e6)
        if spc < 50
          let f = -1
          let p = -1
          if tries < 2
            let tries = tries + 1
            let nrerun = nrerun + 1
            let hset = 1 / (51 * ncyc / (tc - ta))
            let again = 1
          end
        else
          if spc < spcmin
            let spcmin = spc
          end
        end
      end
      destroy all
    end
    if j = 0
      let fl[k] = f
      let pl[k] = p
      if (f > 0) & (f <= 166.7)
        let slow = 1
      end
    else
      let fh[k] = f
      let ph[k] = p
    end
    destroy all
    let j = j + 1
  end
  let kk = kk + 1
end
let x = fl[0]
echo f_b0_lo_mhz = $&x
let x = fh[0]
echo f_b0_hi_mhz = $&x
let x = (fh[0] - fl[0]) / 0.4
echo kvco_b0_mhz_per_v = $&x
let x = pl[0]
echo p_b0_lo_mw = $&x
let x = ph[0]
echo p_b0_hi_mw = $&x
let x = fl[1]
echo f_b1_lo_mhz = $&x
let x = fh[1]
echo f_b1_hi_mhz = $&x
let x = (fh[1] - fl[1]) / 0.4
echo kvco_b1_mhz_per_v = $&x
let x = pl[1]
echo p_b1_lo_mw = $&x
let x = ph[1]
echo p_b1_hi_mw = $&x
let x = fl[2]
echo f_b2_lo_mhz = $&x
let x = fh[2]
echo f_b2_hi_mhz = $&x
let x = (fh[2] - fl[2]) / 0.4
echo kvco_b2_mhz_per_v = $&x
let x = pl[2]
echo p_b2_lo_mw = $&x
let x = ph[2]
echo p_b2_hi_mw = $&x
let x = fl[3]
echo f_b3_lo_mhz = $&x
let x = fh[3]
echo f_b3_hi_mhz = $&x
let x = (fh[3] - fl[3]) / 0.4
echo kvco_b3_mhz_per_v = $&x
let x = pl[3]
echo p_b3_lo_mw = $&x
let x = ph[3]
echo p_b3_hi_mw = $&x
let x = fl[4]
echo f_b4_lo_mhz = $&x
let x = fh[4]
echo f_b4_hi_mhz = $&x
let x = (fh[4] - fl[4]) / 0.4
echo kvco_b4_mhz_per_v = $&x
let x = pl[4]
echo p_b4_lo_mw = $&x
let x = ph[4]
echo p_b4_hi_mw = $&x
let x = fl[5]
echo f_b5_lo_mhz = $&x
let x = fh[5]
echo f_b5_hi_mhz = $&x
let x = (fh[5] - fl[5]) / 0.4
echo kvco_b5_mhz_per_v = $&x
let x = pl[5]
echo p_b5_lo_mw = $&x
let x = ph[5]
echo p_b5_hi_mw = $&x
let x = fl[6]
echo f_b6_lo_mhz = $&x
let x = fh[6]
echo f_b6_hi_mhz = $&x
let x = (fh[6] - fl[6]) / 0.4
echo kvco_b6_mhz_per_v = $&x
let x = pl[6]
echo p_b6_lo_mw = $&x
let x = ph[6]
echo p_b6_hi_mw = $&x
let x = fl[7]
echo f_b7_lo_mhz = $&x
let x = fh[7]
echo f_b7_hi_mhz = $&x
let x = (fh[7] - fl[7]) / 0.4
echo kvco_b7_mhz_per_v = $&x
let x = pl[7]
echo p_b7_lo_mw = $&x
let x = ph[7]
echo p_b7_hi_mw = $&x
* band rows: a failed point (-1) fails them
let flow = fl[0]
let fhigh = fh[7]
let ov = 1e3
let k = 0
while k < 7
  let o = 100 * (fh[k] / fl[k + 1] - 1)
  if (fl[k + 1] <= 0) | (fh[k] <= 0)
    let o = -100
  end
  if o < ov
    let ov = o
  end
  let k = k + 1
end
let ok = 1
let k = 0
while k < 8
  if (fl[k] <= 0) | (fh[k] <= 0)
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  let flow = 1e4
  let fhigh = -1
  let ov = -100
end
echo f_low_mhz = $&flow
echo f_high_mhz = $&fhigh
echo overlap_pct = $&ov
* ring power from vdd at 800 MHz: in each band that spans 800 MHz, linear in f between the
* window's ends; the band whose 800 MHz point lies nearest vmid (1.0 V) is kept
let p800 = -1
let best = 1e3
let k = 0
while k < 8
  if (fl[k] <= 800) & (fh[k] >= 800) & (fl[k] > 0)
    let x = (800 - fl[k]) / (fh[k] - fl[k])
    let dv = abs(0.8 + 0.4 * x - 1.0)
    if dv < best
      let best = dv
      let p800 = pl[k] + x * (ph[k] - pl[k])
    end
  end
  let k = k + 1
end
echo ring_p800_mw = $&p800
let pmax = vecmax(ph)
echo ring_pmax_mw = $&pmax
* the fewest steps a cycle of any measured point, and the points run again for theirs
echo ring_steps_min = $&spcmin
echo ring_step_reruns = $&nrerun
* the run's own CPU accounting, read by benches/core_minutes.py: ngspice's user + system time
* from /proc/<its pid>/stat into cpu_seconds.txt in the run folder (rusage's analysis time is
* wall time in this OpenMP build); noglob keeps awk's braces, and awk writes the file, since
* ngspice takes a '>' on its command line for its own output
rusage time
set noglob
shell awk -v hz=`getconf CLK_TCK` -v f=/proc/$$/stat -v c=ngspice -v w=cpu_seconds -v o=cpu_seconds.txt "BEGIN { getline s < f; n = split(s, a); if (n < 17 || index(a[2], c) != 2) exit 1; print w, (a[14] + a[15]) / hz > o }"
unset noglob
.endc
