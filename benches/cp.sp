* Foyl cp bench: pump currents and mismatch against vctrl, tristate leakage, preset settling

Vdd vdd 0 {vdd}
Vss vss 0 0
Vc vc 0 1.0

* The drivers and loads of the part (inv, invh, biasld, vcld)
.include $ROOT/benches/drivers.spice

* unit: one pump as in the part, on its own bias (pd held low by the logic); every input through
* its driver from the level or edge ahead of it (up, upb, dn and dnb through the detector's output
* inverter, 1.0 N 2.0 P as xschem/pfd.sch has it; the rest through the logic's; the drivers invert:
* ua is up's complement, and so on), with the routes: 20 um pfd to cp (5 fF) on up, upb, dn and dnb, 100 um from the logic
* (20 fF) on en, preset, i0 and i1
.subckt unit ua uba da dba ena pra c0a c1a vctrl vmid vdd vss
Xu ua up vdd vss inv wn=1.0 wp=2.0
Xub uba upb vdd vss inv wn=1.0 wp=2.0
Xd da dn vdd vss inv wn=1.0 wp=2.0
Xdb dba dnb vdd vss inv wn=1.0 wp=2.0
Xe ena en vdd vss invh
Xp pra pr vdd vss invh
Xc0 c0a i0 vdd vss invh
Xc1 c1a i1 vdd vss invh
Xpd vdd pd vdd vss invh
Cu up vss 5f
Cub upb vss 5f
Cd dn vss 5f
Cdb dnb vss 5f
Ce en vss 20f
Cp pr vss 20f
Cc0 i0 vss 20f
Cc1 i1 vss 20f
Xbias pd vmid ib ibr ibi ibc vdd vss bias
XL ib vmid ibr ibi ibc vss biasld
Xcp up upb dn dnb en pr vmid ib i0 i1 vctrl vdd vss cp
.ends

* Eight pumps, codes 00..11, one with up held on (up=1 upb=0 dn=0 dnb=1), one with dn held on
* (up=0 upb=1 dn=1 dnb=0), en = 1, preset = 0; each pump's vctrl is the swept vc through its own
* ammeter. Driver inputs: ua uba da dba ena pra c0a c1a (the complements of the pump's inputs).
Xu0 vss vdd vdd vss vss vdd vdd vdd vu0 vmu0 vdd vss unit
Xd0 vdd vss vss vdd vss vdd vdd vdd vd0 vmd0 vdd vss unit
Xu1 vss vdd vdd vss vss vdd vss vdd vu1 vmu1 vdd vss unit
Xd1 vdd vss vss vdd vss vdd vss vdd vd1 vmd1 vdd vss unit
Xu2 vss vdd vdd vss vss vdd vdd vss vu2 vmu2 vdd vss unit
Xd2 vdd vss vss vdd vss vdd vdd vss vd2 vmd2 vdd vss unit
Xu3 vss vdd vdd vss vss vdd vss vss vu3 vmu3 vdd vss unit
Xd3 vdd vss vss vdd vss vdd vss vss vd3 vmd3 vdd vss unit
* ammeters: current from vc into the pump is i(Vm..) (up: negative, dn: positive)
Vmu0 vc vu0 0
Vmd0 vc vd0 0
Vmu1 vc vu1 0
Vmd1 vc vd1 0
Vmu2 vc vu2 0
Vmd2 vc vd2 0
Vmu3 vc vu3 0
Vmd3 vc vd3 0
* tristated pump (en = 0, preset = 0, code 11): what the pump and the preset follower leak into vctrl
Xo vdd vss vdd vss vdd vdd vss vss vo vmo vdd vss unit
Vmo vc vo 0

* Preset (R16): the real filter and the regulator's input on vctrl; preset rises at 100 ns (its
* driver's input falls) with the filter discharged (vp0, nz at 0 V) and, for a rate change,
* charged to 1.2 V (vp1); en = 1, up = dn = 0, code 01.
Vprb prb 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Xp0 vdd vss vdd vss vss prb vss vdd vp0 vmp0 vdd vss unit
Xl0 vp0 vss lpf
XV0 vp0 vss vcld
Xp1 vdd vss vdd vss vss prb vss vdd vp1 vmp1 vdd vss unit
Xl1 vp1 vss lpf
XV1 vp1 vss vcld
.ic v(vp0)=0 v(xl0.nz)=0 v(vp1)=1.2 v(xl1.nz)=1.2

.options method=trap
.control
set num_threads=1
dc Vc 0.8 1.2 0.01
let mid = 0
let endp = 0
foreach k 0 1 2 3
  let iu = -i(Vmu$k)
  let id = i(Vmd$k)
  let mm = 200 * abs(iu - id) / (iu + id)
  meas dc m$k max mm from=0.849 to=1.151
  let e0 = mm[0]
  let e1 = mm[length(mm) - 1]
  if m$k gt mid
    let mid = m$k
  end
  if e0 gt endp
    let endp = e0
  end
  if e1 gt endp
    let endp = e1
  end
  * Icp of code k: the mean of up and dn at 1.0 V
  meas dc iu$k find iu at=1.0
  meas dc id$k find id at=1.0
  let cp_i_ua_c$k = 0.5e6 * (iu$k + id$k)
  print cp_i_ua_c$k
end
* mismatch: worst |up - dn| / mean over 0.85-1.15 V, and at 0.8 and 1.2 V, all codes
let cp_mismatch_mid_pct = mid
let cp_mismatch_end_pct = endp
let cp_off_leak_na = 1e9 * vecmax(abs(i(Vmo)))
print cp_mismatch_mid_pct cp_mismatch_end_pct cp_off_leak_na
* |vctrl - vmid| 0.5 us after preset rises
tran 0.5n 700n
let ev0 = v(vp0) - v(vmp0)
let ev1 = v(vp1) - v(vmp1)
meas tran e0 find ev0 at=600n
meas tran e1 find ev1 at=600n
let cp_preset_settle_mv = 1e3 * abs(e0)
let cp_preset_from_hi_mv = 1e3 * abs(e1)
print cp_preset_settle_mv cp_preset_from_hi_mv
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
