# Foyl logic: the routed GDS read into Magic, checked and extracted for LVS.
set top foyl_logic
gds readonly true
gds read $::env(FOYL_GDS)
drc euclidean on
drc style drc(full)

load $top
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
  puts "magic_drc_rule [llength $boxes] $why"
}
puts "magic_drc_done"

extract path [file dirname $::env(FOYL_EXT_SPICE)]
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o $::env(FOYL_EXT_SPICE)
puts "magic_extracted $::env(FOYL_EXT_SPICE)"
quit -noprompt
