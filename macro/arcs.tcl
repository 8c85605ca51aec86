# sta -exit -no_init macro/arcs.tcl — the macro's port-to-port arrivals in OpenSTA, for the routed
# block (its routed netlist, the library's Liberty, its SDC and SPEF) or for its Liberty timing model
# (a one-instance netlist of the model's cell), at the ngspice bench's input slew and load
# (macro/rt_margin.tcl), every input switching at 0 ns.
# env: OV_LIB (Liberty files, space-separated), OV_NETLIST, OV_TOP, OV_SDC (optional), OV_SPEF
#      (optional), OV_SLEW (input transition, ns, in the Liberty's slew thresholds), OV_LOAD (pF);
#      OV_MODEL=<cell>: the model's netlist is written to OV_NETLIST first (module OV_TOP)
# Prints, per output port and edge, the latest arrival from the operand ports (a*, b*: rise from rise,
# fall from fall) and from the carry-in ports (cin0, cin1: rise from rise):
#   "ARR <operands|cin> <port> <rise|fall> <ns>" (none: no such path)
# and each pair of ports a path joins, whatever its edges: "PATH <input> <output>".
foreach l $::env(OV_LIB) { read_liberty $l }
if {[info exists ::env(OV_MODEL)]} {
    # the model: a netlist of one instance of its cell, every pin on a port of the same name
    set lc [get_lib_cells -quiet */$::env(OV_MODEL)]
    if {![llength $lc]} { puts "ERROR: no cell $::env(OV_MODEL) in $::env(OV_LIB)"; exit 1 }
    set pins {}; set decl {}
    foreach p [get_lib_pins -of_objects $lc] {
        set n [get_property $p name]
        lappend pins ".$n\($n\)"
        lappend decl "  [expr {[get_property $p direction] eq "output" ? "output" : "input"}] $n;"
    }
    set fh [open $::env(OV_NETLIST) w]
    puts $fh "module $::env(OV_TOP) ([join [lmap p [get_lib_pins -of_objects $lc] {get_property $p name}] {, }]);"
    puts $fh [join $decl \n]
    puts $fh "  $::env(OV_MODEL) u_model ([join $pins {, }]);\nendmodule"
    close $fh
}
read_verilog $::env(OV_NETLIST)
link_design $::env(OV_TOP)
if {[info exists ::env(OV_SDC)] && $::env(OV_SDC) ne ""} { read_sdc $::env(OV_SDC) }
if {[info exists ::env(OV_SPEF)] && $::env(OV_SPEF) ne ""} { read_spef $::env(OV_SPEF) }
set_input_transition $::env(OV_SLEW) [all_inputs]
set_load $::env(OV_LOAD) [all_outputs]
# an unclocked bound on every port-to-port path (the block's own set_max_delay where it has one),
# so every path has an end to report
if {![info exists ::env(OV_SDC)] || $::env(OV_SDC) eq ""} {
    set_max_delay 1000 -from [all_inputs] -to [all_outputs]
}
set sup {VPWR VGND VPB VNB}
set ins [lsort [lmap p [all_inputs] { expr {[get_full_name $p] in $sup ? [continue] : [get_full_name $p]} }]]
set outs [lsort [lmap p [all_outputs] { expr {[get_full_name $p] in $sup ? [continue] : [get_full_name $p]} }]]
set ops [lsearch -all -inline -regexp $ins {^[ab][01]_}]
set cins [lsearch -all -inline -regexp $ins {^cin[01]$}]
if {![llength $ops] || [llength $cins] != 2} {
    puts "ERROR: $::env(OV_TOP): no operand ports a*/b* or no cin0/cin1 among its inputs"; exit 1
}
proc latest {from e o} {
    set pe [find_timing_paths -${e}_from [get_ports $from] -${e}_to [get_ports $o] -path_delay max \
        -group_path_count 1 -endpoint_path_count 1]
    if {![llength $pe]} { return none }
    return [format %.5f [get_property [lindex [get_property [lindex $pe 0] points] end] arrival]]
}
foreach o $outs {
    foreach e {rise fall} { puts "ARR operands $o $e [latest $ops $e $o]" }
    puts "ARR cin $o rise [latest $cins rise $o]"
}
foreach i $ins {
    foreach o $outs {
        if {[llength [find_timing_paths -from [get_ports $i] -to [get_ports $o] -path_delay max \
                -group_path_count 1]]} { puts "PATH $i $o" }
    }
}
