* cp (behavioural view)
.param cp_iunit=20u cp_vsat=0.2 cp_rpre=50 cp_isrc=1m cp_isnk=40u cp_iqpre=60u
.subckt cp up upb dn dnb en preset vmid ib i0 i1 vctrl vdd vss
Rib ib vss 65k           $ the diode input: 0.65 V at 10 uA
Bl lv vss V = {0.5*v(vdd,vss)}
* Icp = (0.75 + 0.25*(2*i1 + i0)) * 20 uA, that is (0.75, 1, 1.25, 1.5) x 20 uA; on = en and
* not preset, else tristated
Bicp icp vss V = {cp_iunit*(0.75 + 0.25*((v(i0,vss) > v(lv,vss) ? 1 : 0) + (v(i1,vss) > v(lv,vss) ? 2 : 0)))
+               *0.5*(1 + tanh((v(en,vss) - v(lv,vss))/0.05))*(v(preset,vss) > v(lv,vss) ? 0 : 1)}
* switch states 0..1 from the differential gate drives
* upb and dnb are read with up and dn (differential steering); the dummy branch and its
* buffer are not modelled
Bsu su vss V = {min(1, max(0, 0.5 + 0.5*(v(up,vss) - v(upb,vss))/v(vdd,vss)))}
Bsd sd vss V = {min(1, max(0, 0.5 + 0.5*(v(dn,vss) - v(dnb,vss))/v(vdd,vss)))}
* the pump current falls to zero within cp_vsat of either rail (compliance)
Bpump vss vctrl I = {v(icp,vss)*(v(su,vss)*min(1, max(0, (v(vdd,vss) - v(vctrl,vss))/cp_vsat))
+                              - v(sd,vss)*min(1, max(0, v(vctrl,vss)/cp_vsat)))}
* preset drives vctrl to vmid through a follower: behind cp_rpre, sourcing up to cp_isrc,
* sinking up to cp_isnk (its class-A sink); vmid is only sensed
Bpr pr vss V = {v(preset,vss) > v(lv,vss) ? 1 : 0}
Bpsrc vdd vctrl I = {v(pr,vss)*min(cp_isrc, max(0, v(vmid,vctrl)/cp_rpre))}   $ follower's PMOS source
Bpsnk vctrl vss I = {v(pr,vss)*min(cp_isnk, max(0, v(vctrl,vmid)/cp_rpre))}   $ its class-A sink
Bsup vdd vss I = {2*v(icp,vss) + v(pr,vss)*cp_iqpre}   $ reference and dummy branches; follower
.ends cp
