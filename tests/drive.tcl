# tclsh tests/drive.tcl <pexdir> <outdir> <cells...> : output current of each cell on its extracted
# netlist at tt 27 C 3.3 V: the output held at VDD while the inputs ask for 0 (pull-down current)
# and held at 0 while the inputs ask for 1 (pull-up current).
# Prints "DRIVE <cell> <Idown_uA> <Iup_uA>". One ngspice process (one deck <outdir>/drive.sp for
# every cell), on one thread (set num_threads=1 in the deck's .control).
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv pexdir outdir
set cells [lrange $argv 2 end]
file mkdir $outdir
# input values for output low / high, per cell family (in pin order of the definition); a cell of
# several outputs is measured on its first, the others left open
set VEC {
    inv  {{1} {0}}
    buf  {{0} {1}}
    or2  {{0 0} {1 0}}
    ao21 {{0 0 0} {0 0 1}}
    ao22 {{0 0 0 0} {0 0 1 1}}
    c2   {{0 0} {1 1}}
    c2r  {{0 0 1} {1 1 1}}
    c3   {{0 0 0} {1 1 1}}
    cd2  {{0 0 0 0} {1 0 1 0}}
    enc14 {{0 0 0 0} {1 0 1 0}}
    eofa {{0 0 0 0 0 0} {1 0 0 0 1 0}}
}
set VDD 3.3
set sp [open $outdir/drive.sp w]
puts $sp "* output currents, tt\n[spice_lib tt]\n.temp 27\nVDD vdd 0 DC $VDD"
foreach c $cells { puts $sp ".include $pexdir/$c.pex.spice" }
set meas {}
foreach c $cells {
    set s [ov_short $c]; regexp {^(.*)_\d+$} $s -> fam
    if {![dict exists $VEC $fam]} { ov_die "drive: no input vectors for family $fam" }
    set def [dict get $::OV_CELLS $s]
    set ins [ov_pins $def input]
    set out [lindex [ov_pins $def output] 0]
    set ports [ov_subckt_ports $pexdir/$c.pex.spice $c]
    foreach dir {dn up} v [dict get $VEC $fam] forced [list $VDD 0] {
        set id ${s}_$dir
        set conn [lmap p $ports {
            if {$p in {VPWR VPB}} { string cat vdd } elseif {$p in {VGND VNB}} { string cat 0 } \
            elseif {$p eq $out} { string cat ${id}_o } elseif {$p ni $ins} { string cat ${id}_$p } \
            else { string cat [expr {[lindex $v [lsearch $ins $p]] ? "vdd" : "0"}] } }]
        puts $sp "X$id [join $conn] $c\nV$id ${id}_o 0 DC $forced"
        lappend meas $id
    }
}
puts $sp ".control\nset num_threads=1\nop"
foreach m $meas { puts $sp "let i_$m = abs(i(V$m))*1e6\necho \"I $m \$&i_$m\"" }
puts $sp "quit\n.endc\n.end"
close $sp
catch {exec ngspice -b $outdir/drive.sp > $outdir/drive.log 2>@1}
set fh [open $outdir/drive.log]; set log [read $fh]; close $fh
foreach l [split $log \n] { if {[regexp {^I (\S+) (\S+)} $l -> id v]} { set I($id) $v } }
foreach c $cells {
    set s [ov_short $c]
    if {[info exists I(${s}_dn)] && [info exists I(${s}_up)]} {
        puts [format "DRIVE %s %.0f %.0f" $c $I(${s}_dn) $I(${s}_up)]
    } else { puts "DRIVE $c nan nan" }
}
