* Foyl cp bench: up and down current against vctrl, 0.8 to 1.2 V, at each code {i1,i0}
* Eight pumps: code 00..11, one with up held on, one with dn held on; each pump's vctrl is the
* swept source vc through its own ammeter. bias is not yet drawn: an ideal 10 uA into each ib and
* an ideal 1.0 V vmid stand in for it. Figures: cp_i_ua_cK (mean of up and dn at 1.0 V, code K),
* cp_mismatch_mid_pct (worst |up - dn| / mean over 0.85-1.15 V, all codes),
* cp_mismatch_end_pct (worst at 0.8 and 1.2 V, all codes).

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
* pumps: up on (up=1 upb=0 dn=0 dnb=1) and dn on (up=0 upb=1 dn=1 dnb=0)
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
  meas dc iu$k find iu at=1.0
  meas dc id$k find id at=1.0
  let cp_i_ua_c$k = 0.5e6 * (iu$k + id$k)
  print cp_i_ua_c$k
end
let cp_mismatch_mid_pct = mid
let cp_mismatch_end_pct = endp
print cp_mismatch_mid_pct cp_mismatch_end_pct
.endc
.end
