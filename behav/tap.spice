* tap (behavioural view)
.param tap_td=20p tap_tr=30p tap_iq=50u
.subckt tap in ip in_ qp qn pd vreg vdd vss out q0 q1
* divide-by-two of the ring (in, 0..vreg) to out (0..vdd), and the quadrant of the divider:
* on each rising edge of the divide-by-two it samples ip against in_ and qp against qn:
* q1 = not(Q > 0), q0 = not(I > 0), which is the Gray code 00, 01, 11,
* 10 as the divider's phase turns through 0..360 degrees. A full turn of q1 q0 is a divider
* slip. The flip-flop starts at 0.
Bnc nc vss V = {v(in,vss)/max(v(vreg,vss), 0.1)}
Bni ni vss V = {0.5 + 0.5*tanh(v(ip,in_)/0.005)}
Bnq nq vss V = {0.5 + 0.5*tanh(v(qp,qn)/0.005)}
Ain [nc ni nq] [dc di dq] tap_adc
Adiv db dc null null dt db tap_ff                $ TSPC divide-by-two: D = not Q
Aq0 ~di dt null null dq0 null tap_ff              $ I sampled on the tap's edge
Aq1 ~dq dt null null dq1 null tap_ff              $ Q sampled on the tap's edge
Aout [dt dq0 dq1] [at a0 a1] tap_dac
* pd = 1 (above vdd/2): out parked low, as the transistor view (q0 and q1 are held)
Ben en vss V = {v(pd,vss) < 0.5*v(vdd,vss) ? 1 : 0}
Bout out vss V = {v(en,vss)*v(vdd,vss)*v(at,vss)}
Bq0  q0  vss V = {v(vdd,vss)*v(a0,vss)}
Bq1  q1  vss V = {v(vdd,vss)*v(a1,vss)}
Bsup vreg vss I = {tap_iq*0.5*(1 + tanh((v(vreg,vss) - 0.5)/0.03))}   $ divide-by-two on vreg
.model tap_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model tap_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tap_tr} t_fall={tap_tr})
.model tap_ff d_dff(clk_delay={tap_td} set_delay={tap_td} reset_delay={tap_td} ic=0
+                   rise_delay={tap_td} fall_delay={tap_td})
.ends tap
