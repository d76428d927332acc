* reg (behavioural view)
.param reg_gain=1.0 reg_fc=77e6 reg_drop=0.15 reg_iq=120u reg_rbl=1.9k
.subckt reg vctrl vreg pd ib vdd vss
* vctrl is only sensed (no current drawn from the loop filter)
Rib ib vss 65k           $ the diode input: 0.65 V at 10 uA
* pd = 1 turns it off (vreg = 0)
Bon en vss V = {0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))}
* vreg follows vctrl with gain reg_gain through a first-order response of reg_fc (the least
* closed-loop -3 dB of the transistor bench at tt), limited to vdd - reg_drop
Bt t vss V = {reg_gain*v(vctrl,vss)*v(en,vss)}
Rp t p 1k                $ the closed-loop pole: 1k with 1/(2*pi*fc*1k)
Cp p vss {1/(6.2831853*reg_fc*1e3)}
Bo o vss V = {min(v(p,vss), v(vdd,vss) - reg_drop)}
Vs o vreg 0              $ senses the load current
Rbl vreg vss {reg_rbl}     $ the bleeder: 0.53 mA at 1 V
* the load current through the pass device, the bleeder's included, is drawn from vdd (pass
* loss counted), plus the OTA's tail
Bpass vdd vss I = {max(i(Vs), 0) + reg_iq*v(en,vss)}
.ends reg
