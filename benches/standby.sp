* Foyl standby bench: the analog top in standby, the reference still running, supply power from vdd

.include $ROOT/netlist/foyl_analog.spice
.include $ROOT/benches/strobe_route.spice

Vdd vdd 0 {vdd}
* the reference keeps arriving from the pad in standby: 40 MHz, 200 ps edges as the obuf bench
Vref ref 0 pulse(0 {vdd} 0.5n 200p 200p 12.3n 25n)

* The logic's outputs in standby (rtl/foyl_seq.sv, state STANDBY): pd = 1 (bias off, regulator
* pass gate off), en_cp = 0 and preset = 0 (pump and detector off), rst_div = 1 (hold_ref),
* en_o = 0 (outputs gated, bypass off), sel_tap = 0. Standby keeps band and trim: the codes held
* here are the sequencer's reset codes (band 0, trim 8, cp_i 1, S 2); off, they set leakage only.
Vpd pd 0 {vdd}
Ven_cp en_cp 0 0
Vpreset preset 0 0
Vi0 i0 0 {vdd}
Vi1 i1 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Vsel_tap sel_tap 0 0
Vs0 s0 0 0
Vs1 s1 0 {vdd}
Vrst_div rst_div 0 {vdd}
Vbyp byp 0 0
Ven_o en_o 0 0

Xtop ref pd en_cp preset i0 i1 b0 b1 b2 t0 t1 t2 t3 sel_tap s0 s1 rst_div byp en_o
+ clk_i_n clk_q_n fb late miss q0 q1 tap_o vctrl vreg vdd 0 foyl_analog
* the SoC's strobe routes at the outputs, as in the loop bench
Xri clk_i_n clk_i 0 strobe_route
Xrq clk_q_n clk_q 0 strobe_route

* From the operating point (vctrl where the filter's leakage leaves it), the reference's first
* rise to settle and one whole cycle measured from its first fall (13-38 ns): the first rise from
* the operating point draws less than those after it, the cycles after it scatter about 1 % one
* to the next, and this one reads within 1 % of four from 88 ns (tests/test_standby_bench.py, on
* a saved tt run of 200 ns) on the 1 mW circuit; since the power-down of the converters and the
* tap it reads about a third high (docs/design/standby.md, Window). The step is at most 0.5 ns, 50 steps of the 25 ns reference cycle,
* the fastest signal in standby.
* the operating point by source stepping: at ss, gmin stepping hits a model overflow (an ngspice
* error, which voids the run) before it falls back
.options method=trap gminsteps=0
.tran 0.5n 38n 0 0.5n
.control
set num_threads=1
run
meas tran ivdd avg i(vdd) from=13n to=38n
meas tran vsup avg v(vdd) from=13n to=38n
meas tran vreg_max max v(vreg) from=13n to=38n
meas tran clk_i_pp pp v(clk_i) from=13n to=38n
let standby_power_uw = -ivdd * vsup * 1e6
let standby_vreg_mv = vreg_max * 1e3
let standby_clk_i_mv = clk_i_pp * 1e3
echo "standby_vreg_mv = $&standby_vreg_mv"
echo "standby_clk_i_mv = $&standby_clk_i_mv"
* the figure only when the analog is off: vreg held down and no clock at the I output (under
* 50 mV each), and vdd delivering power; else no figure, so that the row fails as not printed
if standby_vreg_mv gt 50
  echo "standby: not off, vreg reached $&standby_vreg_mv mV; no standby_power_uw"
else
  if standby_clk_i_mv gt 50
    echo "standby: not off, clk_i swings $&standby_clk_i_mv mV; no standby_power_uw"
  else
    if ivdd gt 0
      echo "standby: vdd takes current in ($&ivdd A); no standby_power_uw"
    else
      echo "standby_power_uw = $&standby_power_uw"
    end
  end
end
* the run's own CPU accounting, read by benches/core_minutes.py: ngspice's user + system time
* from /proc/<its pid>/stat into cpu_seconds.txt in the run folder (rusage's analysis time is
* wall time in this OpenMP build); noglob keeps awk's braces, and awk writes the file, since
* ngspice takes a '>' on its command line for its own output
rusage time
set noglob
shell awk -v hz=`getconf CLK_TCK` -v f=/proc/$$/stat -v c=ngspice -v w=cpu_seconds -v o=cpu_seconds.txt "BEGIN { getline s < f; n = split(s, a); if (n < 17 || index(a[2], c) != 2) exit 1; print w, (a[14] + a[15]) / hz > o }"
unset noglob
.endc
.end
