* Foyl reg bench: loop crossover, phase margin and Kreg at the least and the largest load

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vc vctrl 0 dc 1.0 ac 1
* the real bias: the OTA's tail follows its 10 uA over corner and temperature
Xbias pd vmid ib_cp ib_reg ib_ilfd ib_conv vdd 0 bias
Xreg vctrl vreg pd ib_reg vdd 0 reg
* the ring and divider as a DC load, 0.3 or 3 mA (the cell's bleeder comes on top)
Il vreg 0 0.3m
Cw_vctl vctrl 0 10f

* Loop gain from the closed loop: M1's gate is vreg inside the cell, so no L/C break or
* Middlebrook probe can be placed from here. The OTA sees vctrl and vreg through the same pair,
* so vreg = A (vctrl - vreg), H = A/(1 + A) and T = A = H/(1 - H). Against a copy of the cell
* with a 1 GH / 1 F break at M1's gate this reads the crossover up to 11 % high and the margin
* up to 7 degrees low, the most at 125 C, 0.3 mA and vctrl 0.8 V, where the pair sits apart.
.options method=trap
.control
set num_threads=1
let fcmin = 1e12
let pmmin = 1e3
let f3min = 1e12
let kmin = 10
let kmax = 0
foreach il 0.3m 3m
  alter Il dc = $il
  dc Vc 0.8 1.2 0.01
  let kreg = (v(vreg)[40] - v(vreg)[0]) / 0.4
  echo "load $il: kreg $&kreg"
  if kreg lt kmin
    let kmin = kreg
  end
  if kreg gt kmax
    let kmax = kreg
  end
  foreach vc 0.8 1.0 1.2
    alter Vc dc = $vc
    ac dec 50 1e5 1e9
    let tl = v(vreg) / (1 - v(vreg))
    let tdb = db(tl)
    let hdb = db(v(vreg))
    let tph = 180 + 180 / pi * cph(tl)
    meas ac fc when tdb=0
    meas ac pm find tph at=fc
    meas ac f3 when hdb=-3
    echo "load $il vctrl $vc: crossover $&fc Hz, margin $&pm deg, closed-loop -3 dB $&f3 Hz"
    if fc lt fcmin
      let fcmin = fc
    end
    if pm lt pmmin
      let pmmin = pm
    end
    if f3 lt f3min
      let f3min = f3
    end
  end
  alter Vc dc = 1.0
end
let reg_bw_min_mhz = fcmin / 1e6
let reg_pm_min_deg = pmmin
let reg_f3db_min_mhz = f3min / 1e6
let reg_kreg_min = kmin
let reg_kreg_max = kmax
print reg_bw_min_mhz reg_pm_min_deg reg_f3db_min_mhz reg_kreg_min reg_kreg_max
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
