# blocks/netlist.tcl — read the platform's views and a gate-level netlist into OpenROAD, link it and
# check it; sourced by blocks/flow.tcl before placement, and run alone as
# `openroad -exit -no_init blocks/netlist.tcl` (exit 0: the netlist is fit to place).
# env: OV_VERILOG, OV_TOP, and the platform's TECH_LEF, SC_LEF, LIB_FILES (blocks/platform_vars.sh).
# A fault stops it with one line "ERROR: netlist <file>: ..." naming it and exit 1: an instance of a
# cell the LEF lacks, a pin the cell lacks, pins connected by position, a top module that does not
# link, an input pin left unconnected, a net with two drivers, a net read by an input pin or an output
# port and driven by nothing, a pin or port on a constant (1'b0, 1'b1) instead of a tie cell, a supply
# pin or an inout port on a signal net, two ports on one net. A netlist OpenSTA cannot read stops
# with "ERROR: cannot read netlist <file>: ..." after OpenSTA's own [ERROR] line; a missing one with
# "ERROR: netlist <file> not found".
if {![llength [info procs die]]} { proc die {msg} { puts "ERROR: $msg"; exit 1 } }
read_lef -tech $::env(TECH_LEF)
read_lef -library $::env(SC_LEF)
foreach lib $::env(LIB_FILES) { read_liberty $lib }
# netlist checks before linking: every instance's cell is in the library, every pin it names
# exists on that cell (cells defined as modules in the netlist itself are skipped)
if {![file readable $::env(OV_VERILOG)]} { die "netlist $::env(OV_VERILOG) not found" }
set fh [open $::env(OV_VERILOG)]; set vraw [read $fh]; close $fh
# the comments out, in one scan from the left (a "//" inside a /* */ comment, or a "/*" inside a //
# comment, is part of that comment)
set vtext ""; set i 0
while {[regexp -indices -start $i {//|/\*} $vraw at]} {
    set a [lindex $at 0]
    append vtext [string range $vraw $i [expr {$a - 1}]] " "
    if {[string index $vraw [expr {$a + 1}]] eq "/"} {
        # to the end of the line (the newline kept)
        set i [string first "\n" $vraw $a]
    } else {
        set i [string first "*/" $vraw [expr {$a + 2}]]
        if {$i >= 0} { incr i 2 }
    }
    if {$i < 0} { set i [string length $vraw]; break }
}
append vtext [string range $vraw $i end]
set own [regexp -all -inline {\mmodule\s+([A-Za-z_][\w$]*)} $vtext]
set own [lmap {m n} $own {set n}]
foreach {all cell inst conns} [regexp -all -inline {([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*|\\\S+)\s*\(((?:[^;])*?)\)\s*;} $vtext] {
    if {$cell in {module input output inout wire assign reg} || $cell in $own} { continue }
    set m [[ord::get_db] findMaster $cell]
    if {$m eq "NULL"} { die "netlist $::env(OV_VERILOG): instance $inst uses cell $cell, which is not in $::env(SC_LEF) (use a cell of the library; see README)" }
    if {[string trim $conns] ne "" && ![regexp {^\s*\.} $conns]} { die "netlist $::env(OV_VERILOG): instance $inst ($cell) connects its pins by position: name each pin, .<pin>(<net>)" }
    foreach {x pin} [regexp -all -inline {\.\s*([A-Za-z_]\w*)\s*\(} $conns] {
        if {[$m findMTerm $pin] eq "NULL"} { die "netlist $::env(OV_VERILOG): instance $inst ($cell) connects pin $pin, which $cell does not have (pins: [lmap t [$m getMTerms] {$t getName}])" }
    }
}
if {[catch {read_verilog $::env(OV_VERILOG)} e]} { die "cannot read netlist $::env(OV_VERILOG): $e" }
if {[catch {link_design $::env(OV_TOP)} e]} { die "netlist $::env(OV_VERILOG): top module $::env(OV_TOP) does not link ($e)" }
# every signal input of every instance is connected
foreach inst [[ord::get_db_block] getInsts] {
    foreach it [$inst getITerms] {
        set mt [$it getMTerm]
        if {[$mt getSigType] ne "SIGNAL" || [$mt getIoType] ne "INPUT"} { continue }
        if {[$it getNet] eq "NULL"} { die "netlist $::env(OV_VERILOG): input pin [$mt getName] of instance [$inst getName] ([[$inst getMaster] getName]) is not connected" }
    }
}
# every signal net has at most one driver (an instance's output pin or an input port of the block: the
# library has no tristate output), and exactly one when anything reads it (an instance's input pin or
# an output port): two outputs on one net short each other, and an input on a net nothing drives
# floats just as an unconnected one does. No signal pin shares a net with a supply pin (the flow
# connects the supplies itself) or with an inout port (the library has no bidirectional pin), and no
# two input or output ports share a net (netgen's LVS cannot match two ports to one node).
# A constant in the netlist (1'b0, 1'b1; x and z read as 0) is a net OpenROAD makes of supply type,
# named zero_ or one_: no cell drives it and the router does not route it, so a pin or port on it is
# refused too (a tie cell drives a constant: ovtac_hv__tielo_1's LO, ovtac_hv__tiehi_1's HI), and so
# is a driver on a net of the netlist that has one of those two names.
foreach net [[ord::get_db_block] getNets] {
    set n [$net getName]
    set drv {}; set rd {}; set sup {}; set io {}
    foreach it [$net getITerms] {
        set mt [$it getMTerm]
        set p "[[$it getInst] getName]/[$mt getName] ([[[$it getInst] getMaster] getName])"
        if {[$mt getSigType] ne "SIGNAL"} { lappend sup "supply pin $p"; continue }
        if {[$mt getIoType] eq "INPUT"} { lappend rd "input pin $p" } else { lappend drv "output pin $p" }
    }
    set pins [concat $drv $rd]
    foreach bt [$net getBTerms] {
        switch -- [$bt getIoType] {
            INPUT { lappend drv "input port [$bt getName]" }
            OUTPUT { lappend rd "output port [$bt getName]" }
            default { lappend io "[string tolower [$bt getIoType]] port [$bt getName]" }
        }
    }
    set v "netlist $::env(OV_VERILOG):"
    if {[llength $sup] && [llength $pins]} { die "$v net $n joins [join $sup {, }] with [join $pins {, }] (a supply pin on a signal net: the flow connects the supplies itself)" }
    if {[llength $io] && [llength $pins]} { die "$v [join $io {, }] on net $n with [join $pins {, }] (the library has no bidirectional or tristate pin: declare the port input or output)" }
    if {[$net getSigType] ne "SIGNAL"} {
        if {[llength $drv]} { die "$v net $n has [join $drv {, }] on it, but OpenROAD makes a net named $n a constant of the netlist ([string tolower [$net getSigType]]): rename the net" }
        if {[llength $rd]} { die "$v [join $rd {, }] on net $n, which OpenROAD reads as a constant ([string tolower [$net getSigType]]: 1'b0, 1'b1, x, z or a supply0/supply1 net): nothing drives it (tie a constant with ovtac_hv__tielo_1 or ovtac_hv__tiehi_1)" }
        continue
    }
    set ports [concat [lsearch -all -inline -glob $drv "input port *"] [lsearch -all -inline -glob $rd "output port *"]]
    if {[llength $ports] > 1} { die "$v net $n joins [join $ports {, }] (two ports on one net: LVS cannot match them to one node; give each port a net of its own, a buffer between them)" }
    if {[llength $drv] > 1} { die "$v net $n has [llength $drv] drivers, [join $drv {, }] (two drivers on one net short each other)" }
    if {![llength $drv] && [llength $rd]} { die "$v net $n has no driver and feeds [join $rd {, }] (a pin or port on a net nothing drives floats)" }
}
