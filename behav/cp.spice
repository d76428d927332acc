* cp (behavioural view): charge pump, Icp = (0.75 + 0.25*(2*i1 + i0)) * 20 uA, that is
* (0.75, 1, 1.25, 1.5) x 20 uA; en = 0 tristates; preset ties vctrl to vmid through 200 Ohm.
* The current falls to zero within 0.2 V of either rail (compliance). upb and dnb are read with
* up and dn (differential steering). The dummy branch and its buffer are not modelled.
.param cp_iunit=20u cp_rsw=200 cp_vsat=0.2
.subckt cp up upb dn dnb en preset vmid ib i0 i1 vctrl vdd vss
Rib ib vss 65k           $ the diode input: 0.65 V at 10 uA
Bl lv vss V = {0.5*v(vdd,vss)}
Bicp icp vss V = {cp_iunit*(0.75 + 0.25*((v(i0,vss) > v(lv,vss) ? 1 : 0) + (v(i1,vss) > v(lv,vss) ? 2 : 0)))
+               *0.5*(1 + tanh((v(en,vss) - v(lv,vss))/0.05))}
* switch states 0..1 from the differential gate drives
Bsu su vss V = {min(1, max(0, 0.5 + 0.5*(v(up,vss) - v(upb,vss))/v(vdd,vss)))}
Bsd sd vss V = {min(1, max(0, 0.5 + 0.5*(v(dn,vss) - v(dnb,vss))/v(vdd,vss)))}
Bpump vss vctrl I = {v(icp,vss)*(v(su,vss)*min(1, max(0, (v(vdd,vss) - v(vctrl,vss))/cp_vsat))
+                              - v(sd,vss)*min(1, max(0, v(vctrl,vss)/cp_vsat)))}
Bpre vctrl vmid I = {(v(preset,vss) > v(lv,vss) ? 1 : 0)*v(vctrl,vmid)/cp_rsw}
Bsup vdd vss I = {2*v(icp,vss)}   $ reference and dummy branches
.ends cp
