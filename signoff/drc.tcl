# magic -dnull -noconsole -rcfile <magicrc> signoff/drc.tcl <magdir> <report> <mode> <cells...>
#   mode "tapped": each cell alone as TAP|cell|TAP      -> one line per cell: "<cell> <errors>"
#                  (a cell wider than a tap pitch less a tap: in the inner row of three, as a block
#                  places it; signoff/array_plan.tcl)
#   mode "array":  the cells in three rows (middle flipped) between tap columns as a block places
#                  them (signoff/array_plan.tcl)
# Full DRC style (drc(fast) skips nwell.4, LU.2/3, hvi.5). Report lists every error by rule.
set ::OV(root) [file dirname [file dirname [file normalize [info script]]]]
source $::OV(root)/tech/template.tcl
source $::OV(root)/signoff/array_plan.tcl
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
    if {$flip} {
        getcell $c v child 0 0 parent ${x}i [expr {$y+$::H}]i
    } else {
        getcell $c child 0 0 parent ${x}i ${y}i
    }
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
set L [tpl lib]__
set Wd [dict create]
foreach c [concat $cells $tap [lmap k {1 2 3 4} {set k ${L}fill_$k}]] { dict set Wd $c [expr {[cellw $c] / 96}] }
set fill [dict create 1 ${L}fill_1 2 ${L}fill_2 3 ${L}fill_3 4 ${L}fill_4]
set logic [lmap c $cells { expr {$c eq $tap ? [continue] : $c} }]
proc place_group {top g} {
    load $top -silent
    foreach p $g { lassign $p row flip x c; place $c [expr {$x*96}] [expr {$row*$::H}] $flip }
}
set total 0
if {$mode eq "tapped"} {
    # (the tap itself too: TAP|TAP|TAP)
    foreach c $cells g [ov_array_plan tapped $Wd $tap $fill $cells] {
        set top drc_$c
        place_group $top $g
        lassign [count_drc $top] n why
        puts $out "$c $n"
        foreach l $why { puts $out $l }
        if {[info exists ::env(OV_DRC_BOXES)]} {
            foreach {m bs} [drc listall why] { foreach b $bs { puts $out "    $m @ [lmap v $b {expr {$v*0.005}}]" } }
        }
        incr total $n
    }
} else {
    set top drc_array
    place_group $top [lindex [ov_array_plan array $Wd $tap $fill $logic] 0]
    lassign [count_drc $top] n why
    puts $out "array $n"
    foreach l $why { puts $out $l }
    set total $n
}
close $out
file rename -force $report.tmp $report
quit -noprompt
