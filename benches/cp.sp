* Foyl cp bench: pump currents and mismatch against vctrl, tristate leakage, preset settling

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
Voff off 0 0
Vmid vmid 0 1.0
Vc vc 0 1.0
.param c0i0=0 c0i1=0 c1i0={vdd} c1i1=0 c2i0=0 c2i1={vdd} c3i0={vdd} c3i1={vdd}
Vi00 a00 0 0
Vi01 a01 0 0
Vi10 a10 0 {vdd}
Vi11 a11 0 0
Vi20 a20 0 0
Vi21 a21 0 {vdd}
Vi30 a30 0 {vdd}
Vi31 a31 0 {vdd}
* Eight pumps, codes 00..11, one with up held on (up=1 upb=0 dn=0 dnb=1), one with dn held on
* (up=0 upb=1 dn=1 dnb=0); each pump's vctrl is the swept vc through its own ammeter. An ideal
* 10 uA into each ib and an ideal 1.0 V vmid stand in for the bias here.
Xu0 on off off on on off vmid ibu0 a00 a01 vu0 vdd vss cp
Xd0 off on on off on off vmid ibd0 a00 a01 vd0 vdd vss cp
Xu1 on off off on on off vmid ibu1 a10 a11 vu1 vdd vss cp
Xd1 off on on off on off vmid ibd1 a10 a11 vd1 vdd vss cp
Xu2 on off off on on off vmid ibu2 a20 a21 vu2 vdd vss cp
Xd2 off on on off on off vmid ibd2 a20 a21 vd2 vdd vss cp
Xu3 on off off on on off vmid ibu3 a30 a31 vu3 vdd vss cp
Xd3 off on on off on off vmid ibd3 a30 a31 vd3 vdd vss cp
Iu0 vdd ibu0 10u
Id0 vdd ibd0 10u
Iu1 vdd ibu1 10u
Id1 vdd ibd1 10u
Iu2 vdd ibu2 10u
Id2 vdd ibd2 10u
Iu3 vdd ibu3 10u
Id3 vdd ibd3 10u
* ammeters: current from vc into the pump is i(Vm..) (up: negative, dn: positive)
Vmu0 vc vu0 0
Vmd0 vc vd0 0
Vmu1 vc vu1 0
Vmd1 vc vd1 0
Vmu2 vc vu2 0
Vmd2 vc vd2 0
Vmu3 vc vu3 0
Vmd3 vc vd3 0
* tristated pump (en = 0, preset = 0): what the pump and the preset follower leak into vctrl
Xo off on off on off off vmid ibo a30 a31 vo vdd vss cp
Io vdd ibo 10u
Vmo vc vo 0

* Preset (R16): the real bias and the real filter; preset rises at 100 ns with the filter
* discharged (vp0, nz at 0 V) and, for a rate change, charged to 1.2 V (vp1). The two pumps take
* the bias's two equal 10 uA outputs ib_cp and ib_reg.
Vpr pr 0 PWL(0 0 100n 0 100.1n {vdd})
Xbias off vmidr ibr0 ibr1 ib_il ib_cv vdd vss bias
Xp0 off on off on on pr vmidr ibr0 a10 a11 vp0 vdd vss cp
Xl0 vp0 vss lpf
Xp1 off on off on on pr vmidr ibr1 a10 a11 vp1 vdd vss cp
Xl1 vp1 vss lpf
Cw_vp0 vp0 vss 10f
Cw_vp1 vp1 vss 10f
Cw_vm vmidr vss 10f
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
let ev0 = v(vp0) - v(vmidr)
let ev1 = v(vp1) - v(vmidr)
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
