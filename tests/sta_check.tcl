# tclsh tests/sta_check.tcl <lib> <outdir> : OpenSTA reads the Liberty file, then times a netlist
# holding one instance of every logic cell (inputs and outputs on ports). Prints
# "STA <corner> <n_endpoints_with_finite_arrival>/<n_expected> <warnings>"; the netlist goes to outdir.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
lassign $argv lib outdir
file mkdir $outdir
set v [open $outdir/allcells_sta.v w]
set ports {}; set body {}; set outs {}
foreach c [ov_cellnames] {
    set d [dict get $::OV_CELLS $c]
    if {[dict get $d kind] ne "logic"} continue
    set conn {}
    foreach p [dict get $d pins] {
        lassign $p pn dir
        lappend ports "[expr {$dir eq "input" ? "input" : "output"}] ${c}_$pn"
        lappend conn ".${pn}(${c}_$pn)"
        if {$dir eq "output"} { lappend outs [list ${c}_$pn [dict get $d func]] }
    }
    lappend body "    [ov_full $c] u_$c ([join $conn {, }]);"
}
puts $v "module allcells_sta ([join [lmap p $ports {lindex $p 1}] {, }]);"
foreach p $ports { puts $v "    $p;" }
puts $v [join $body \n]
puts $v "endmodule"
close $v
set t [open $outdir/sta_run.tcl w]
puts $t "read_liberty $lib
read_verilog $outdir/allcells_sta.v
link_design allcells_sta
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk \[all_inputs\]
set_output_delay 0 -clock vclk \[all_outputs\]
set_input_transition 0.1 \[all_inputs\]
set_load 0.01 \[all_outputs\]"
set expected 0
foreach o $outs {
    lassign $o port func
    if {[regexp {= [01]$} $func]} continue
    incr expected
    puts $t "report_checks -to \[get_ports $port\] -format end -digits 4"
}
puts $t "exit"
close $t
catch {exec sta -no_init -exit $outdir/sta_run.tcl 2>@1} log
set fh [open $outdir/sta_run.log w]; puts $fh $log; close $fh
set warn [regexp -all -line {^(Warning|Error)} $log]
set finite 0
foreach l [split $log \n] {
    if {[regexp {^(\S+)\s+\(output\)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $l -> port req arr slack]} {
        if {[string is double $arr] && $arr > 0 && $arr < 100} { incr finite }
    }
}
puts "STA [file rootname [file tail $lib]] $finite/$expected $warn"
