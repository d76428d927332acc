# Foyl logic: the routed block timed at the slow and fast corners, its electrical rules and antennas.
set res $::env(FOYL_RESULTS)
set out $::env(FOYL_REPORT)
define_corners slow fast
read_liberty -corner slow $::env(FOYL_SLOW_LIB)
read_liberty -corner fast $::env(FOYL_FAST_LIB)
read_db $res/6_final.odb
read_sdc $::env(FOYL_SDC)
set_propagated_clock [all_clocks]
# OpenRCX's one set of rules (the platform's nominal RC) serves both corners
read_spef -corner slow $res/6_final.spef
read_spef -corner fast $res/6_final.spef

set f [open $out w]
foreach clk [all_clocks] {
  puts $f "clock [get_name $clk] period_ns [get_property $clk period]"
}
foreach corner {slow fast} {
  foreach {check mm} {setup max hold min} {
    set s [sta::worst_slack_scene [sta::find_scene $corner] $mm]
    puts $f "slack $check $corner [format %.4f [expr {$s * 1e9}]]"
  }
}
# recovery and removal of the synchronised resets are in the setup and hold figures above
puts $f "violations max_slew [sta::max_slew_violation_count]"
puts $f "violations max_capacitance [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators > [file rootname $out].slew_cap.txt
# check_antennas prints its counts (ANT-0001 pins, ANT-0002 nets); they are kept in its own file
set antenna [check_antennas -report_file [file rootname $out].antenna.txt]
puts $f "antenna_nets $antenna"
close $f

# The flow's final netlist with its supplies, for Netgen against Magic's extraction; fill and
# tap cells hold no devices (the kit's Netgen setup ignores them too)
set drop {}
foreach l [[ord::get_db] getLibs] {
  foreach m [$l getMasters] {
    if {[regexp {__(fill|tapvpwrvgnd)_[0-9]+$} [$m getName]]} { lappend drop [$m getName] }
  }
}
write_verilog -include_pwr_gnd -remove_cells $drop $::env(FOYL_NETLIST)
