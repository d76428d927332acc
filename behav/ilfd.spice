* ilfd (behavioural view): injection-locked divide-by-two, a phase model of Adler's kind
.param ilfd_fmin=213e6   $ free-running frequency at code 0, vreg = 1.0 V (ilfd bench, round 5, tt 400: 212.8 MHz at vreg 0.982 V)
.param ilfd_step=1.0718  $ per code: 16 codes span 1.0718^15 = 2.83x (tt 400: 602.2 MHz at code 15)
* the transistor curve is closer to linear in the code: 475.7 MHz at code 8 against 371 here
.param ilfd_kv=0.5       $ fractional gain per volt of vreg (shares the ring's supply)
.param ilfd_lock=0.15    $ lock range, fraction of 2*f0 each side (ilfd bench, round 5: 13.1-27.8 % a side at 400 MHz)
.param ilfd_a1=1.2134    $ fundamental of the ring view's tanh(3*sin)/tanh(3) output
.param ilfd_vdrop=0.3    $ output common mode below vreg (resistive loads; transistors about 0.26)
.param ilfd_amp=0.15     $ single-ended amplitude: 0.3 V differential peak (transistors, locked: 225-297 mV;
* 0.12 with ilfd_vdrop 0.26 left the behavioural loop unlocked at 400 MHz: 60 ps in its last ten cycles)
.param ilfd_edge=2.5     $ output edge sharpness (tanh of the cosine)
.param ilfd_phoff=0.0625 $ output delay behind the injection, in output cycles (22.5 degrees)
.param ilfd_itail=0.93m  $ current drawn from vreg at the middle code (ilfd bench, round 5, tt 400: 0.84 mA at code 6, buffers included)
.subckt ilfd injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss
Rib ib vss 65k           $ the diode input: 0.65 V at 10 uA
Bcode code vss V = {(v(t0,vss) > 0.5*v(vreg,vss) ? 1 : 0) + (v(t1,vss) > 0.5*v(vreg,vss) ? 2 : 0)
+                 + (v(t2,vss) > 0.5*v(vreg,vss) ? 4 : 0) + (v(t3,vss) > 0.5*v(vreg,vss) ? 8 : 0)}
* free-running frequency in GHz, stopped below ~0.5 V of vreg
* f0 = ilfd_fmin * ilfd_step^code * (1 + ilfd_kv*(vreg - 1))
Bf f0 vss V = {ilfd_fmin*1e-9*pow(ilfd_step, v(code,vss))*max(0, 1 + ilfd_kv*(v(vreg,vss) - 1.0))
+             *0.5*(1 + tanh((v(vreg,vss) - 0.5)/0.03))}
Bu u vss V = {(v(injp,vss) - v(injn,vss))/max(v(vreg,vss), 0.1)}
* The phase theta (output cycles) obeys
*   dtheta/dt = f0 * (1 - (2*ilfd_lock/ilfd_a1) * u * sin(4*pi*theta))
* with u = (injp - injn)/vreg the injection, whose fundamental has amplitude ilfd_a1. Averaged
* over a cycle: d(2*theta - phi_inj)/dt = 2 f0 - f_inj - 2*ilfd_lock*f0*sin(...), so it locks
* (theta = phi_inj/2 + const) while |f_inj - 2 f0| <= ilfd_lock * 2 f0, and beats (free-runs,
* pulled) outside.
* phase integrator, 1 V a cycle, 0 in the DC point
Cth th vss 1p
Rth th vss 1e15
Bth vss th I = {(time > 0) ? 1e-3*v(f0,vss)*(1 - (2*ilfd_lock/ilfd_a1)*v(u,vss)*sin(4*pi*v(th,vss))) : 0}
* I = cos(2*pi*(theta - phoff)), Q = sin(...) (Q lags I by 90 degrees), CML around vreg - vdrop
Bi ci vss V = {tanh(ilfd_edge*cos(2*pi*(v(th,vss) - ilfd_phoff)))/tanh(ilfd_edge)}
Bq cq vss V = {tanh(ilfd_edge*sin(2*pi*(v(th,vss) - ilfd_phoff)))/tanh(ilfd_edge)}
Bip ip vss V = {v(vreg,vss) - ilfd_vdrop + ilfd_amp*v(ci,vss)}
Bin in vss V = {v(vreg,vss) - ilfd_vdrop - ilfd_amp*v(ci,vss)}
Bqp qp vss V = {v(vreg,vss) - ilfd_vdrop + ilfd_amp*v(cq,vss)}
Bqn qn vss V = {v(vreg,vss) - ilfd_vdrop - ilfd_amp*v(cq,vss)}
* tail current from vreg, scaled with the trim (the tail DAC sets frequency)
Bsup vreg vss I = {ilfd_itail*pow(ilfd_step, v(code,vss) - 7.5)*0.5*(1 + tanh((v(vreg,vss) - 0.5)/0.03))}
.ends ilfd
