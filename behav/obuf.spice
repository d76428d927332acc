* obuf (behavioural view)
.param obuf_rout=50 obuf_iq=100u
.subckt obuf in ref byp en out vdd vss
* route driver, out = en & (byp ? ref : in), 0..vdd, as a smooth analog function of its
* inputs (no time-step jitter on the clock path); obuf_rout drives the strobe route. The
* glitch-free retimed switching of the drawn block is not modelled: a change of byp or en
* here switches at once.
Bn_i ni vss V = {min(1, max(0, v(in,vss)/max(v(vdd,vss), 0.1)))}
Bn_r nr vss V = {min(1, max(0, v(ref,vss)/max(v(vdd,vss), 0.1)))}
Bn_b nb vss V = {0.5*(1 + tanh((v(byp,vss) - 0.5*v(vdd,vss))/0.05))}
Bn_e ne vss V = {0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))}
Bo o vss V = {v(vdd,vss)*v(ne,vss)*(v(nb,vss)*v(nr,vss) + (1 - v(nb,vss))*v(ni,vss))}
Vs o o2 0
Ro o2 out {obuf_rout}
Bsup vdd vss I = {max(i(Vs), 0) + obuf_iq}
.ends obuf
