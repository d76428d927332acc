# Foyl logic: rtl/ through the kit's OpenROAD flow on sky130hd, then LVS by Magic and Netgen.
set root [file normalize [file join [file dirname [info script]] ..]]
# WORK (default build/flow) is emptied first; FLOW_CORES (default 1) sets ORFS's threads
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 1}]
foreach v {FLOW_HOME PDK_ROOT} {
  if {![info exists env($v)]} { puts stderr "flow: $v is not set"; exit 1 }
}
set pdk $env(PDK_ROOT)/sky130A
set lib $pdk/libs.ref/sky130_fd_sc_hd/lib

# Each step's output goes to its log; a step that fails stops the run with its log's tail.
proc step {name log args} {
  set t0 [clock milliseconds]
  if {[catch {exec {*}$args >& $log} err]} {
    puts stderr "flow: $name failed ([lindex $::errorCode 0]); the end of $log:"
    catch {puts stderr [exec tail -n 25 $log]}
    exit 1
  }
  puts stderr [format "flow: %s done in %.0f s" $name [expr {([clock milliseconds] - $t0) / 1e3}]]
}

file delete -force $work
file mkdir $work
set res $work/results/sky130hd/foyl_logic/base
set env(FOYL_RESULTS) $res
set env(FOYL_SDC) $root/flow/constraint.sdc
set env(FOYL_SLOW_LIB) $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
set env(FOYL_FAST_LIB) $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
set env(FOYL_REPORT) $work/report.txt
set env(FOYL_NETLIST) $work/foyl_logic_pg.v
set env(FOYL_GDS) $res/6_final.gds
set env(FOYL_EXT_SPICE) $work/extract/foyl_logic.spice
set env(FOYL_CELLS_SPICE) $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set env(FOYL_NETGEN_SETUP) $pdk/libs.tech/netgen/sky130A_setup.tcl
set env(FOYL_LVS_REPORT) $work/lvs.txt
file mkdir $work/extract

set t0 [clock milliseconds]
step "ORFS (synthesis to GDS)" $work/orfs.log make -C $env(FLOW_HOME) \
  DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work FOYL_ROOT=$root NUM_CORES=$cores finish
step "timing, electrical rules and antennas" $work/report.log \
  openroad -exit -no_init -threads 1 $root/flow/report.tcl
cd $work/extract
step "Magic DRC and extraction" $work/magic.log \
  magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc $root/flow/extract.tcl
cd $work
step "Netgen LVS" $work/netgen.log netgen -batch source $root/flow/lvs.tcl
puts stderr [format "flow: wall %.0f s" [expr {([clock milliseconds] - $t0) / 1e3}]]

cd $root
if {[catch {exec python3 $root/flow/rows.py $work >@ stdout 2>@ stderr}]} { exit 1 }
