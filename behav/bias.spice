* bias (behavioural view)
* fixed 10 uA outputs into the consumers' diode inputs (ib_conv 20 uA for the two
* converters), vmid = 1.0 V behind 1 kOhm (the divider's output resistance), the core's own
* current from vdd
.param bias_i=10u bias_vmid=1.0 bias_rmid=1k bias_icore=40u
.subckt bias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd vss
* pd = 1 turns everything off
Bon en vss V = {0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))}
* PMOS mirror outputs: sourced from vdd, with a compliance of ~0.2 V below vdd
Bcp   vdd ib_cp   I = {bias_i*v(en,vss)*min(1, max(0, (v(vdd,vss) - v(ib_cp,vss))/0.2))}
Breg  vdd ib_reg  I = {bias_i*v(en,vss)*min(1, max(0, (v(vdd,vss) - v(ib_reg,vss))/0.2))}
Bil   vdd ib_ilfd I = {bias_i*v(en,vss)*min(1, max(0, (v(vdd,vss) - v(ib_ilfd,vss))/0.2))}
Bcv   vdd ib_conv I = {2*bias_i*v(en,vss)*min(1, max(0, (v(vdd,vss) - v(ib_conv,vss))/0.2))}
Bm m vss V = {bias_vmid*v(en,vss)}
Rm m vmid {bias_rmid}
Bcore vdd vss I = {bias_icore*v(en,vss)}
.ends bias
