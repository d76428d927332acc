* reg (behavioural view): vreg follows vctrl with gain reg_gain through a first-order
* response of reg_fc, limited to vdd - reg_drop; pd = 1 turns it off (vreg = 0).
* The load current through the pass device is drawn from vdd (pass loss counted), plus the
* OTA's own current. vctrl is only sensed (no current drawn from the loop filter).
.param reg_gain=1.0 reg_fc=25e6 reg_drop=0.15 reg_iq=60u
.subckt reg vctrl vreg pd ib vdd vss
Rib ib vss 65k           $ the diode input: 0.65 V at 10 uA
Bon en vss V = {0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))}
Bt t vss V = {reg_gain*v(vctrl,vss)*v(en,vss)}
Rp t p 1k                $ the closed-loop pole: 1k with 1/(2*pi*fc*1k)
Cp p vss {1/(6.2831853*reg_fc*1e3)}
Bo o vss V = {min(v(p,vss), v(vdd,vss) - reg_drop)}
Vs o vreg 0              $ senses the load current
Bpass vdd vss I = {max(i(Vs), 0) + reg_iq*v(en,vss)}
.ends reg
