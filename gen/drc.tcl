# magic -dnull -noconsole -rcfile <magicrc> gen/drc.tcl <magdir> <report> <mode> <cells...>
#   mode "tapped": each cell alone as TAP|cell|TAP      -> one line per cell: "<cell> <errors>"
#   mode "array":  the cells in three rows (middle flipped), taps at row ends and every tap_max
# Full DRC style (drc(fast) skips nwell.4, LU.2/3, hvi.5). Report lists every error by rule.
set ::OV(root) [file dirname [file dirname [file normalize [info script]]]]
source $::OV(root)/tech/template.tcl
set i [lsearch -exact $argv [info script]]
lassign [lrange $argv [expr {$i+1}] [expr {$i+3}]] magdir report mode
set cells [lrange $argv [expr {$i+4}] end]
addpath $magdir
drc style drc(full)
drc off
snap internal
set ::H [expr {round([tpl cell_h]*200)}]
set tap [tpl lib]__tap_1
proc cellw {c} {
    load $c -silent
    set b [property FIXED_BBOX]
    return [lindex $b 2]
}
proc place {c x y {flip 0}} {
    box ${x}i ${y}i ${x}i ${y}i
    if {$flip} { getcell $c v child 0 0 parent ${x}i [expr {$y+$::H}]i } else { getcell $c child 0 0 parent ${x}i ${y}i }
}
proc count_drc {top} {
    load $top
    select top cell
    drc catchup
    set n 0; set why {}
    foreach {msg boxes} [drc listall why] {
        incr n [llength $boxes]
        lappend why "  [llength $boxes] x $msg"
    }
    return [list $n $why]
}
set out [open $report.tmp w]
set tw [cellw $tap]
foreach c $cells { set W($c) [cellw $c] }
set total 0
if {$mode eq "tapped"} {
    foreach c $cells {
        set w $W($c)
        set top drc_$c
        load $top -silent
        place $tap 0 0
        place $c $tw 0
        place $tap [expr {$tw+$w}] 0
        lassign [count_drc $top] n why
        puts $out "$c $n"
        foreach l $why { puts $out $l }
        if {[info exists ::env(OV_DRC_BOXES)]} { foreach {m bs} [drc listall why] { foreach b $bs { puts $out "    $m @ [lmap v $b {expr {$v*0.005}}]" } } }
        incr total $n
    }
} else {
    # rows of the given cells with taps at both ends and at least every tap_max
    set top drc_array
    load $top -silent
    set maxgap [expr {round([tpl tap_max]*200) - 2*$tw}]
    for {set r 0} {$r < 3} {incr r} {
        set flip [expr {$r == 1}]
        set base [expr {$r*$::H}]
        set x 0
        place $tap $x $base $flip; set x [expr {$x+$tw}]; set run 0
        foreach c $cells {
            set w $W($c)
            if {$run + $w > $maxgap} { place $tap $x $base $flip; set x [expr {$x+$tw}]; set run 0 }
            place $c $x $base $flip
            set x [expr {$x+$w}]; set run [expr {$run+$w}]
        }
        place $tap $x $base $flip
    }
    lassign [count_drc $top] n why
    puts $out "array $n"
    foreach l $why { puts $out $l }
    set total $n
}
close $out
file rename -force $report.tmp $report
quit -noprompt
