* psdiv (behavioural view)
* Gate-level XSPICE of the same ratio as the drawn TSPC 2/3 prescaler, P = 4 counter and
* swallow decode (N*P + S with N = 2, P = 4), not of its structure.
.param ps_td=10p ps_tr=30p ps_iq=100u
.subckt psdiv iclk tap sel_tap s0 s1 rst fb vdd vss
Bn1 n1 vss V = {v(iclk,vss)/max(v(vdd,vss), 0.1)}
Bn2 n2 vss V = {v(tap,vss)/max(v(vdd,vss), 0.1)}
Bn3 n3 vss V = {v(sel_tap,vss)/max(v(vdd,vss), 0.1)}
Bn4 n4 vss V = {v(s0,vss)/max(v(vdd,vss), 0.1)}
Bn5 n5 vss V = {v(s1,vss)/max(v(vdd,vss), 0.1)}
Bn6 n6 vss V = {v(rst,vss)/max(v(vdd,vss), 0.1)}
Ain [n1 n2 n3 n4 n5 n6] [di dt ds ds0 ds1 dr] ps_adc
* 2:1 clock mux: sel_tap = 1 takes tap
Am1 [di ~ds] m1 ps_and
Am2 [dt ds] m2 ps_and
Amx [m1 m2] ck ps_or
* a synchronous counter of 8 + S states, S = 2*s1 + s0 (the count runs 0..7+S and clears), with
* fb = count bit 2: fb rises once per 8 + S input cycles (at count 4). rst = 1 sets the count to
* 1 (fb low), so fb's first edge comes on the 3rd input edge after rst falls, as in the
* transistor view.
* terminal count: the state equals 7 + S = {T3 T2 T1 T0}
At0 ~ds0 tt0 ps_buf
At1 [ds1 ds0] tt1 ps_xnor
At2 [~ds1 ~ds0] tt2 ps_and
At3 [ds1 ds0] tt3 ps_or
Ae0 [q0 tt0] e0 ps_xnor
Ae1 [q1 tt1] e1 ps_xnor
Ae2 [q2 tt2] e2 ps_xnor
Ae3 [q3 tt3] e3 ps_xnor
Atc [e0 e1 e2 e3] tc ps_and
* next state: increment, or clear at the terminal count
Ac2 [q0 q1] c2 ps_and
Ac3 [q0 q1 q2] c3 ps_and
Ax1 [q1 q0] x1 ps_xor
Ax2 [q2 c2] x2 ps_xor
Ax3 [q3 c3] x3 ps_xor
Ad0 [q0 tc] d0 ps_nor
Ad1 [x1 ~tc] d1 ps_and
Ad2 [x2 ~tc] d2 ps_and
Ad3 [x3 ~tc] d3 ps_and
* q0 is set, not cleared, by rst: the count leaves reset at 1
Af0 d0 ck dr null q0 null ps_ff
Af1 d1 ck null dr q1 null ps_ff
Af2 d2 ck null dr q2 null ps_ff
Af3 d3 ck null dr q3 null ps_ff
Aout [q2] [af] ps_dac
Bfb fb vss V = {v(vdd,vss)*v(af,vss)}
Bsup vdd vss I = {ps_iq}
.model ps_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model ps_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={ps_tr} t_fall={ps_tr})
.model ps_ff d_dff(clk_delay={ps_td} set_delay={ps_td} reset_delay={ps_td} ic=0
+                  rise_delay={ps_td} fall_delay={ps_td})
.model ps_and d_and(rise_delay={ps_td} fall_delay={ps_td})
.model ps_or d_or(rise_delay={ps_td} fall_delay={ps_td})
.model ps_nor d_nor(rise_delay={ps_td} fall_delay={ps_td})
.model ps_xor d_xor(rise_delay={ps_td} fall_delay={ps_td})
.model ps_xnor d_xnor(rise_delay={ps_td} fall_delay={ps_td})
.model ps_buf d_buffer(rise_delay={ps_td} fall_delay={ps_td})
.ends psdiv
