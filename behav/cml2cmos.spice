* cml2cmos (behavioural view)
.param c2c_vs=30m c2c_rout=100 c2c_iq=287u c2c_cin=16.7f c2c_rin=3.35k
.subckt cml2cmos inp inn out ib pd vdd vss
Rib ib vss 72k           $ the diode input: 0.72 V at 10 uA
* each input is the pair's gate, the same on inp and inn: 16.7 fF and 5.9 uS at 400 MHz
* (transistor view, tt, the converter-alone bench), as a capacitor with its series loss
Cinp inp xinp {c2c_cin}
Rinp xinp vss {c2c_rin}
Cinn inn xinn {c2c_cin}
Rinn xinn vss {c2c_rin}
* a comparator of the differential input, out = 0..vdd, independent of the input common
* mode; c2c_vs sets the edge (the output moves over +-2*c2c_vs of input), c2c_rout the drive
* pd = 1 (above vdd/2): out parked low and no supply current, as the transistor view
Ben en vss V = {v(pd,vss) < 0.5*v(vdd,vss) ? 1 : 0}
Bo o vss V = {v(en,vss)*v(vdd,vss)*0.5*(1 + tanh((v(inp,vss) - v(inn,vss))/c2c_vs))}
Vs o o2 0
Ro o2 out {c2c_rout}
* the output's charging current is drawn from vdd; c2c_iq is the rest of the 0.57 mW at tt 400
Bsup vdd vss I = {max(i(Vs), 0) + v(en,vss)*c2c_iq}
.ends cml2cmos
