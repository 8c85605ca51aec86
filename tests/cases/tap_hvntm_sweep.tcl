# magic -dnull -noconsole -rcfile <magicrc> tests/cases/tap_hvntm_sweep.tcl <magdir> <report> <logic cells...>
# The tap of an inner row (platform/ovtac_hv/tapcell.tcl) has logic cells on its left and right and,
# across its VGND edge, whatever the next row holds there. Its p-tap cuts a hole in the HVNTM Magic
# generates around every MV n-diffusion; the neighbours' HVNTM must stay clear of slivers and notches
# (hvntm.1/.2). Row 0: L | tap | L; row -1 (flipped, sharing VGND): U1 | U2 with their shared edge k
# sites from the tap's left edge, k from -5 to the tap's width + 5. U1 U2 is every logic cell
# followed by and following a filler (its diffusion ends under the tap) and beside itself; L is inv_1
# and c2r_1. Only hvntm.* is counted: the rest of a block's context is missing here (taps of the
# lower row, LU.2/3). Report: one line per failing configuration, then "hvntm <failing> of <all>".
set i [lsearch -exact $argv [info script]]
set magdir [lindex $argv [expr {$i+1}]]
set report [lindex $argv [expr {$i+2}]]
set logic [lrange $argv [expr {$i+3}] end]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/tech/template.tcl
addpath $magdir
drc style drc(full)
drc off
snap internal
set H [expr {round([tpl cell_h]*200)}]
set L [tpl lib]__
set tap ${L}tap_1; set fill ${L}fill_2
proc cellw {c} { load $c -silent; return [lindex [property FIXED_BBOX] 2] }
proc place {c x y {flip 0}} {
    box ${x}i ${y}i ${x}i ${y}i
    if {$flip} { getcell $c v child 0 0 parent ${x}i [expr {$y+$::H}]i } else { getcell $c child 0 0 parent ${x}i ${y}i }
}
set lrs [list ${L}inv_1 ${L}c2r_1]
foreach c [concat $logic $lrs $tap $fill] { set W($c) [cellw $c] }
set sites [expr {$W($tap) / 96}]
set out [open $report.tmp w]
set n 0; set nfail 0
foreach lr $lrs {
    foreach x $logic {
        foreach up [list [list $x $fill] [list $fill $x] [list $x $x]] {
            for {set k -5} {$k <= $sites + 5} {incr k} {
                set top sweep_[incr n]
                load $top -silent
                place $lr [expr {-$W($lr)}] 0
                place $tap 0 0
                place $lr $W($tap) 0
                lassign $up u1 u2
                place $u1 [expr {$k*96 - $W($u1)}] -$H 1
                place $u2 [expr {$k*96}] -$H 1
                load $top
                select top cell
                drc catchup
                set why {}
                foreach {msg boxes} [drc listall why] {
                    if {[string match *hvntm* $msg]} { lappend why "[llength $boxes] x $msg" }
                }
                if {[llength $why]} { incr nfail; puts $out "[file tail $lr] | tap | [file tail $lr] over $up at $k sites: [join $why {; }]" }
                cellname delete $top
            }
        }
    }
}
puts $out "hvntm $nfail of $n"
close $out
file rename -force $report.tmp $report
quit -noprompt
