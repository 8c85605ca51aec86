# sta -exit -no_init blocks/sta.tcl — the routed block in OpenSTA with its SPEF, one corner.
# env: OV_LIB (Liberty), OV_TOP, OV_NETLIST (routed Verilog), OV_SDC, OV_SPEF, OV_CORNER
read_liberty $::env(OV_LIB)
read_verilog $::env(OV_NETLIST)
link_design $::env(OV_TOP)
read_sdc $::env(OV_SDC)
read_spef $::env(OV_SPEF)
set paths [find_timing_paths -path_delay max -group_path_count 1]
set slack [expr {[llength $paths] ? [format %.3f [get_property [lindex $paths 0] slack]] : "none"}]
report_checks -path_delay max -format full -digits 3
puts "RESULT corner $::env(OV_CORNER) worst_slack_ns $slack annotated [llength [get_nets *]]"
# the signal drivers without (or with partial) parasitics: their count and the first five (blocks/block.sh reads it)
source [file join [file dirname [file normalize [info script]]] annotation.tcl]
set un [unannotated_drivers]
puts "UNANNOTATED [llength $un] [lrange $un 0 4]"
