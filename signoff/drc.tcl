# magic -dnull -noconsole -rcfile <magicrc> signoff/drc.tcl <magdir> <report> <mode> <cells...>
#   mode "tapped": each cell alone as TAP|cell|TAP, every cell whatever its width, unflipped and
#                  mirrored about the x axis (signoff/array_plan.tcl) -> per cell the line
#                  "<cell> <errors>", then "  unflipped <n>[: <rule> x<k>, ...]" and
#                  "  mirrored <n>[: ...]" (rule: the last parenthesis of Magic's message), then
#                  "  <k> x <message>" for each message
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
        # each orientation's errors by rule: a box below the middle of the empty row 1 is row 0's
        # (unflipped), one above it row 2's (mirrored)
        set by [dict create 0 {} 1 {}]
        foreach {msg bs} [drc listall why] {
            if {![regexp {\(([^()]*)\)\s*$} $msg -> rule]} { set rule $msg }
            foreach b $bs {
                set k [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 > 1.5 * $::H}]
                dict set by $k $rule [expr {[dict exists $by $k $rule] ? [dict get $by $k $rule] + 1 : 1}]
            }
        }
        foreach k {0 1} name {unflipped mirrored} {
            set d [dict get $by $k]; set m 0
            foreach r [dict keys $d] { incr m [dict get $d $r] }
            set rs [lmap r [lsort [dict keys $d]] { set r "$r x[dict get $d $r]" }]
            puts $out "  $name $m[expr {$m ? ": [join $rs {, }]" : ""}]"
        }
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
