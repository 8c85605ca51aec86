# sta -exit -no_init blocks/sta.tcl — the routed block in OpenSTA with its SPEF, one corner.
# env: OV_LIB (Liberty), OV_TOP, OV_NETLIST (routed Verilog), OV_SDC, OV_SPEF, OV_CORNER
read_liberty $::env(OV_LIB)
read_verilog $::env(OV_NETLIST)
link_design $::env(OV_TOP)
read_sdc $::env(OV_SDC)
read_spef $::env(OV_SPEF)
# the worst path of each path group (an SDC's group_path makes more than one); they come in the
# groups' order, not by slack
set paths [find_timing_paths -path_delay max -group_path_count 1]
# the least of their slacks, in ns to the nearest ps, but a negative slack never printed as 0.000
# (-0.001: signoff/block_judge.sh's met term reads the sign of this figure)
set slack none
if {[llength $paths]} {
    set s [tcl::mathfunc::min {*}[lmap p $paths {get_property $p slack}]]
    set slack [format %.3f $s]
    if {$s < 0 && $slack >= 0} { set slack -0.001 } elseif {$slack eq "-0.000"} { set slack 0.000 }
    puts "UNROUNDED worst_slack_ns $s"
}
report_checks -path_delay max -format full -digits 3
puts "RESULT corner $::env(OV_CORNER) worst_slack_ns $slack annotated [llength [get_nets *]]"
# the signal drivers without (or with partial) parasitics: their count and the first five (blocks/block.sh reads it)
source [file join [file dirname [file normalize [info script]]] annotation.tcl]
set un [unannotated_drivers]
puts "UNANNOTATED [llength $un] [lrange $un 0 4]"
