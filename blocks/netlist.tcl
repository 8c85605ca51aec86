# blocks/netlist.tcl — read the platform's views and a gate-level netlist into OpenROAD, link it and
# check it; sourced by blocks/flow.tcl before placement, and run alone as
# `openroad -exit -no_init blocks/netlist.tcl` (exit 0: the netlist is fit to place).
# env: OV_VERILOG, OV_TOP, and the platform's TECH_LEF, SC_LEF, LIB_FILES (blocks/platform_vars.sh).
# A fault stops it with one line "ERROR: netlist <file>: ..." naming it and exit 1: an instance of a
# cell the LEF lacks, a pin the cell lacks, a top module that does not link, an input pin left
# unconnected, a net with two drivers, a net read by an input pin or an output port and driven by
# nothing, or a pin or port on a constant (1'b0, 1'b1) instead of a tie cell.
if {![llength [info procs die]]} { proc die {msg} { puts "ERROR: $msg"; exit 1 } }
read_lef -tech $::env(TECH_LEF)
read_lef -library $::env(SC_LEF)
foreach lib $::env(LIB_FILES) { read_liberty $lib }
# netlist checks before linking: every instance's cell is in the library, every pin it names
# exists on that cell (cells defined as modules in the netlist itself are skipped)
if {![file readable $::env(OV_VERILOG)]} { die "netlist $::env(OV_VERILOG) not found" }
set vtext [exec cat $::env(OV_VERILOG)]
regsub -all {//[^\n]*} $vtext {} vtext
regsub -all {/\*.*?\*/} $vtext {} vtext
set own [regexp -all -inline {\mmodule\s+([A-Za-z_][\w$]*)} $vtext]
set own [lmap {m n} $own {set n}]
foreach {all cell inst conns} [regexp -all -inline {([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*|\\\S+)\s*\(((?:[^;])*?)\)\s*;} $vtext] {
    if {$cell in {module input output inout wire assign reg} || $cell in $own} { continue }
    set m [[ord::get_db] findMaster $cell]
    if {$m eq "NULL"} { die "netlist $::env(OV_VERILOG): instance $inst uses cell $cell, which is not in $::env(SC_LEF) (use a cell of the library; see README)" }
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
# every signal net has at most one driver (an instance's output pin or an input or inout port of the
# block: the library has no tristate output), and exactly one when anything reads it (an instance's
# input pin or an output or inout port): two outputs on one net short each other, and an input on a
# net nothing drives floats just as an unconnected one does
# A constant in the netlist (1'b0, 1'b1) is a net OpenROAD makes of supply type (zero_, one_): no cell
# drives it and the router does not route it, so a pin or port on it is refused too (a tie cell
# drives a constant: ovtac_hv__tielo_1's LO, ovtac_hv__tiehi_1's HI).
foreach net [[ord::get_db_block] getNets] {
    set drv {}; set rd {}
    foreach it [$net getITerms] {
        set mt [$it getMTerm]
        if {[$mt getSigType] ne "SIGNAL"} { continue }
        set p "[[$it getInst] getName]/[$mt getName] ([[[$it getInst] getMaster] getName])"
        if {[$mt getIoType] eq "INPUT"} { lappend rd "input pin $p" } else { lappend drv "output pin $p" }
    }
    foreach bt [$net getBTerms] {
        set io [string tolower [$bt getIoType]]
        if {$io ne "output"} { lappend drv "$io port [$bt getName]" }
        if {$io ne "input"} { lappend rd "$io port [$bt getName]" }
    }
    if {[$net getSigType] ne "SIGNAL"} {
        set on [concat $drv $rd]
        if {[llength $on]} { die "netlist $::env(OV_VERILOG): [join $on {, }] on net [$net getName], a constant of the netlist ([string tolower [$net getSigType]]): nothing drives it (tie a constant with ovtac_hv__tielo_1 or ovtac_hv__tiehi_1)" }
        continue
    }
    if {[llength $drv] > 1} { die "netlist $::env(OV_VERILOG): net [$net getName] has [llength $drv] drivers, [join $drv {, }] (two drivers on one net short each other)" }
    if {![llength $drv] && [llength $rd]} { die "netlist $::env(OV_VERILOG): net [$net getName] has no driver and feeds [join $rd {, }] (a pin or port on a net nothing drives floats)" }
}
