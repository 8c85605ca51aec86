# sta -exit -no_init tests/wirecap/sta_arrival.tcl (tests/wirecap/sta_vs_spice.sh): env LIB NET TOP SDC SPEF BITS;
# prints "ARR <what> <ns> <startpoint> [<endpoint>]" for done rise from the operands, the slowest sum rise, cout0/cout1 rise
read_liberty $::env(LIB)
read_verilog $::env(NET)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set ops {}
for {set i 0} {$i < $::env(BITS)} {incr i} { lappend ops a0_$i a1_$i b0_$i b1_$i }
proc arr {to edge from} {
  set p [find_timing_paths -from [get_ports $from] -$edge\_to [get_ports $to] -path_delay max -group_path_count 1]
  if {![llength $p]} { return none }
  set p [lindex $p 0]
  return [format "%.4f %s" [expr {10.0 - [get_property $p slack]}] [get_full_name [get_property $p startpoint]]]
}
puts "ARR done_rise_from_ops [arr done rise $ops]"
puts "ARR done_rise_from_any [arr done rise [all_inputs]]"
set worst_s {0 x}
foreach o [get_ports sum*] { set a [arr [get_full_name $o] rise $ops]; if {[lindex $a 0] > [lindex $worst_s 0]} { set worst_s [list {*}$a [get_full_name $o]] } }
puts "ARR sum_rise_worst $worst_s"
puts "ARR cout0_rise [arr cout0 rise $ops]"
puts "ARR cout1_rise [arr cout1 rise $ops]"
report_checks -from [get_ports $ops] -rise_to [get_ports done] -format full -digits 3 -fields {cap slew}
