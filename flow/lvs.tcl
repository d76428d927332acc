# Foyl logic: Netgen compares Magic's extraction with the flow's final netlist (kit cells' spice).
set layout [readnet spice $::env(FOYL_EXT_SPICE)]
set source [readnet spice $::env(FOYL_CELLS_SPICE)]
readnet verilog $::env(FOYL_NETLIST) $source
lvs "$layout foyl_logic" "$source foyl_logic" $::env(FOYL_NETGEN_SETUP) $::env(FOYL_LVS_REPORT) -json
quit
