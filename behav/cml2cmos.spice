* cml2cmos (behavioural view)
.param c2c_vs=30m c2c_rout=100 c2c_iq=150u
.subckt cml2cmos inp inn out ib vdd vss
Rib ib vss 65k           $ the diode input: 0.65 V at 10 uA
* a comparator of the differential input, out = 0..vdd, independent of the input common
* mode; c2c_vs sets the edge (the output moves over +-2*c2c_vs of input), c2c_rout the drive
Bo o vss V = {v(vdd,vss)*0.5*(1 + tanh((v(inp,vss) - v(inn,vss))/c2c_vs))}
Vs o o2 0
Ro o2 out {c2c_rout}
* the output's charging current is drawn from vdd
Bsup vdd vss I = {max(i(Vs), 0) + c2c_iq}
.ends cml2cmos
