* ring (behavioural view): regulated 3-stage pseudo-differential ring, eight bands
* band centres at vreg = 1.0 V: placeholders until the transistor ring bench fills them
.param ring_f0=600e6 ring_f1=630e6 ring_f2=661.5e6 ring_f3=694.6e6
+ ring_f4=729.3e6 ring_f5=765.8e6 ring_f6=804.1e6 ring_f7=844.3e6
.param ring_kv=0.6      $ fractional gain per volt of vreg: +-12 % over the 0.8..1.2 V window
.param ring_edge=3      $ A: edge sharpness; 10-90 % edge ~ 0.12 of a period
.param ring_ceff=1.4p   $ switched capacitance: I(vreg) = ceff*vreg*f, ~1.1 mA at 800 MHz
.subckt ring vreg b0 b1 b2 op on vss
* band bits are CMOS at vdd; read against vreg/2 (vdd > vreg always)
Bb fb vss V = {((v(b2,vss) > 0.5*v(vreg,vss))
+   ? ((v(b1,vss) > 0.5*v(vreg,vss)) ? ((v(b0,vss) > 0.5*v(vreg,vss)) ? ring_f7 : ring_f6)
+                                   : ((v(b0,vss) > 0.5*v(vreg,vss)) ? ring_f5 : ring_f4))
+   : ((v(b1,vss) > 0.5*v(vreg,vss)) ? ((v(b0,vss) > 0.5*v(vreg,vss)) ? ring_f3 : ring_f2)
+                                   : ((v(b0,vss) > 0.5*v(vreg,vss)) ? ring_f1 : ring_f0)))*1e-9}
* frequency in GHz; the ring stops below ~0.5 V of vreg (smooth start-up factor)
Bf fg vss V = {v(fb,vss)*max(0, 1 + ring_kv*(v(vreg,vss) - 1.0))*0.5*(1 + tanh((v(vreg,vss) - 0.5)/0.03))}
* f = f_band(b2 b1 b0) * (1 + ring_kv*(vreg - 1.0)); phase = integral of f dt (in cycles)
* phase integrator: 1 pF charged by 1 mA per GHz gives 1 V per cycle; held at 0 in the DC point
Cph ph vss 1p
Rph ph vss 1e15
Bph vss ph I = {(time > 0) ? 1e-3*v(fg,vss) : 0}
* op = vreg*(1 + tanh(A*sin(2*pi*phase))/tanh(A))/2, on its complement: rail to rail 0..vreg
Bop op vss V = {v(vreg,vss)*0.5*(1 + tanh(ring_edge*sin(2*pi*v(ph,vss)))/tanh(ring_edge))}
Bon on vss V = {v(vreg,vss)*0.5*(1 - tanh(ring_edge*sin(2*pi*v(ph,vss)))/tanh(ring_edge))}
* supply current of the inverters, drawn from vreg
Bsup vreg vss I = {ring_ceff*max(v(vreg,vss),0)*v(fg,vss)*1e9}
.ends ring
