* Foyl psdiv bench: ratio 8 + S from iclk and from tap, first fb edge after rst, iclk load, power

* iclk 400 MHz; tap 350 MHz, so a mux that takes the wrong clock shows in the ratio
.param tin=2.5n ttap={1/350e6}
Vdd vdd 0 {vdd}
* X2 alone on its own supply: the power figure is one divider at S = 2 on iclk
Vdp vdp 0 {vdd}
Vic iclk 0 pulse(0 {vdd} 10n 50p 50p {tin/2-50p} {tin})
Vtp tap 0 pulse(0 {vdd} 10.3n 50p 50p {ttap/2-50p} {ttap})
* rst falls at 10.2 ns, while iclk is high (the release the prescaler must not count);
* the first rising iclk edge after it is at 12.525 ns (50 %)
Vrs rst 0 pwl(0 {vdd} 10.15n {vdd} 10.25n 0)
Vhi hi 0 {vdd}
Vlo lo 0 0

* S = 2*s1 + s0; sel_tap = 0 takes iclk
* six dividers in one run
X0 iclk tap lo lo lo rst fb0 vdd 0 psdiv
X1 iclk tap lo hi lo rst fb1 vdd 0 psdiv
X2 iclk tap lo lo hi rst fb2 vdp 0 psdiv
X3 iclk tap hi lo lo rst fb3 vdd 0 psdiv
X4 iclk tap hi hi lo rst fb4 vdd 0 psdiv
X5 iclk tap hi lo hi rst fb5 vdd 0 psdiv
* each fb carries the pfd's input and its route (about 20 fF)
C0 fb0 0 20f
C1 fb1 0 20f
C2 fb2 0 20f
C3 fb3 0 20f
C4 fb4 0 20f
C5 fb5 0 20f

.tran 10p 80n              $ the 3rd fb edge of S = 2 on tap is near 73 ns
.options method=trap
.control
set num_threads=1
run
* the supply from its node: {vdd} is not a vector inside .control
meas tran vsup avg v(vdd) from=1n to=9n
let th = vsup/2
* ratio: fb period over the selected clock period, from the 2nd to the 3rd fb edge (8 + S): the
* divider is periodic from its 2nd edge, so one period reads as two did
meas tran a0 when v(fb0)=th rise=2
meas tran b0 when v(fb0)=th rise=3
meas tran a1 when v(fb1)=th rise=2
meas tran b1 when v(fb1)=th rise=3
meas tran a2 when v(fb2)=th rise=2
meas tran b2 when v(fb2)=th rise=3
meas tran a3 when v(fb3)=th rise=2
meas tran b3 when v(fb3)=th rise=3
meas tran a4 when v(fb4)=th rise=2
meas tran b4 when v(fb4)=th rise=3
meas tran a5 when v(fb5)=th rise=2
meas tran b5 when v(fb5)=th rise=3
* first fb edge against the 2nd iclk edge, the first after rst falls
meas tran tfb1 when v(fb0)=th rise=1
meas tran ic1 when v(iclk)=th rise=2
* iclk load: charge drawn through iclk on one rising edge over the supply, a sixth for each divider
meas tran qin integ i(vic) from=12.45n to=13.0n
* X2's supply over one of its fb periods (10 iclk cycles, 25 ns), in its steady state
meas tran ip2 avg i(vdp) from=50n to=75n
let tin = 2.5e-9
let ttap = 1/350e6
let r0 = (b0-a0)/tin
let r1 = (b1-a1)/tin
let r2 = (b2-a2)/tin
let r3 = (b3-a3)/ttap
let r4 = (b4-a4)/ttap
let r5 = (b5-a5)/ttap
* first_fb_cycles: iclk rising edges after rst falls up to the one that makes fb's first edge (3);
* fb_delay_ns: that edge to fb's edge
let nfirst = floor((tfb1-ic1)/tin) + 1
let dfb = (tfb1 - (ic1 + (nfirst-1)*tin))*1e9
let cin = abs(qin)/vsup*1e15/6
let pw = -ip2*vsup*1e3
echo "ratio_s0 = $&r0"
echo "ratio_s1 = $&r1"
echo "ratio_s2 = $&r2"
echo "ratio_tap_s0 = $&r3"
echo "ratio_tap_s1 = $&r4"
echo "ratio_tap_s2 = $&r5"
echo "first_fb_cycles = $&nfirst"
echo "fb_delay_ns = $&dfb"
echo "iclk_cap_ff = $&cin"
echo "psdiv_power_mw = $&pw"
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
