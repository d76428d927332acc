* pfd (behavioural view)
* a tristate phase-frequency detector of two XSPICE d_dff with a delayed reset (pfd_trst),
* enabled by en; inputs are read against vdd/2; outputs are CMOS 0..vdd with pfd_tr edges
.param pfd_trst=200p pfd_tlate=1n pfd_tclr=100p pfd_td=10p pfd_tr=30p
.subckt pfd ref fb en up upb dn dnb late miss vdd vss
Bnr nr vss V = {v(ref,vss)/max(v(vdd,vss), 0.1)}
Bnf nf vss V = {v(fb,vss)/max(v(vdd,vss), 0.1)}
Bne ne vss V = {v(en,vss)/max(v(vdd,vss), 0.1)}
* adc_bridge places an input edge at the first time point after the crossing, so the bench's
* maximum step is the detector's timing resolution
Ain [nr nf ne] [dr df de] pfd_adc
Ahi hi pfd_one
Alo lo pfd_zero
* the two flip-flops, reset when both are set (after pfd_trst) or when disabled
Aup hi dr null rst qu null pfd_ff
Adn hi df null rst qd null pfd_ff
Aboth [qu qd] both pfd_and_rst
Arst [both ~de] rst pfd_or
* miss (as the architecture defines it): an fb edge while dn is still set by the previous fb
* edge (no ref between); it gates up and dn at once and is cleared at the next ref edge
* miss: sample dn on fb; cleared by a short pulse on each ref rising edge
Ardl dr drd pfd_dly100
Arp [dr ~drd] rp pfd_and
Amclr [rp ~de] mclr pfd_or
Amiss qd df null mclr qm null pfd_ff
Agu [qu ~qm] gu pfd_and
Agd [qd ~qm] gd pfd_and
* late (as the architecture defines it): up high pfd_tlate after ref, or dn high pfd_tlate after
* fb; held until the next ref edge (cleared pfd_tclr after it, so a ref-domain flop reads the
* past cycle)
* late: a pulse still high pfd_tlate after its edge sets L; the next ref edge clears it
Audl gu gud pfd_dlylate
Addl gd gdd pfd_dlylate
Alu [gu gud] lu pfd_and
Ald [gd gdd] ld pfd_and
Alr [lu ld] lset pfd_or
Alate lo dr lset null ql null pfd_ffclr
Aout [gu gu gd gd ql qm] [au aub ad adb al am] pfd_dac_mix
Bup  up   vss V = {v(vdd,vss)*v(au,vss)}
Bupb upb  vss V = {v(vdd,vss)*(1 - v(aub,vss))}
Bdn  dn   vss V = {v(vdd,vss)*v(ad,vss)}
Bdnb dnb  vss V = {v(vdd,vss)*(1 - v(adb,vss))}
Blt  late vss V = {v(vdd,vss)*v(al,vss)}
Bms  miss vss V = {v(vdd,vss)*v(am,vss)}
.model pfd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_dac_mix dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={pfd_tr} t_fall={pfd_tr})
.model pfd_one d_pullup(load=1f)
.model pfd_zero d_pulldown(load=1f)
.model pfd_ff d_dff(clk_delay={pfd_td} set_delay={pfd_td} reset_delay={pfd_td} ic=0
+                   rise_delay={pfd_td} fall_delay={pfd_td})
.model pfd_ffclr d_dff(clk_delay={pfd_tclr} set_delay={pfd_td} reset_delay={pfd_td} ic=0
+                   rise_delay={pfd_td} fall_delay={pfd_td})
.model pfd_and d_and(rise_delay={pfd_td} fall_delay={pfd_td})
.model pfd_or d_or(rise_delay={pfd_td} fall_delay={pfd_td})
.model pfd_and_rst d_and(rise_delay={pfd_trst} fall_delay={pfd_td})
.model pfd_dly100 d_buffer(rise_delay=100p fall_delay=100p)
.model pfd_dlylate d_buffer(rise_delay={pfd_tlate} fall_delay={pfd_td})
.ends pfd
