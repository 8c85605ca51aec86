# magic -dnull -noconsole -rcfile <magicrc> tests/place_drc.tcl <magdir> <placements> <report>
# Magic drc(full) on arrangements given as placements, apart from signoff/drc.tcl and its plan (a
# case's own arrangement, tests/stages/71-cases.sh): <placements> has one line per instance,
#   "<arrangement> <R0|MX> <cell> <x in um>", lower-left corner of the cell's box at (x, 0); MX:
#   mirrored about the x axis (the cell then lies between y = -height and 0).
# Each arrangement is a top cell of its own; the report has one line per arrangement,
#   "<arrangement> <n>[: <rule> x<k>, ...]" (rule: the last parenthesis of Magic's message).
# A line it cannot read stops it with an error and no report.
set i [lsearch -exact $argv [info script]]
lassign [lrange $argv [expr {$i+1}] [expr {$i+3}]] magdir plfile report
addpath $magdir
drc style drc(full)
drc off
snap internal
set f [open $plfile]; set lines [split [read $f] \n]; close $f
set order {}
foreach l $lines {
    if {[string trim $l] eq ""} continue
    if {[llength $l] != 4 || [lindex $l 1] ni {R0 MX} || ![string is double -strict [lindex $l 3]]} {
        puts stderr "ERROR: place_drc: unreadable placement '$l' in $plfile"; quit -noprompt }
    lassign $l a o c x
    if {$a ni $order} { lappend order $a }
    dict lappend P $a [list $o $c $x]
}
if {![llength $order]} { puts stderr "ERROR: place_drc: no placement in $plfile"; quit -noprompt }
set out [open $report.tmp w]
foreach a $order {
    load pl_$a -silent
    foreach p [dict get $P $a] {
        lassign $p o c x
        if {![file readable [file join $magdir $c.mag]]} {
            puts stderr "ERROR: place_drc: no cell $c in $magdir"; close $out; file delete $report.tmp; quit -noprompt }
        load pl_$a -silent
        # 1 internal unit = 0.005 um (magscale 1 2)
        set xi [expr {round($x * 200)}]
        box ${xi}i 0i ${xi}i 0i
        if {$o eq "MX"} { getcell $c v child 0 0 parent ${xi}i 0i } else { getcell $c child 0 0 parent ${xi}i 0i }
    }
    select top cell
    drc catchup
    set by [dict create]; set n 0
    foreach {msg bs} [drc listall why] {
        if {![regexp {\(([^()]*)\)\s*$} $msg -> rule]} { set rule $msg }
        dict incr by $rule [llength $bs]; incr n [llength $bs]
    }
    set rs [lmap r [lsort [dict keys $by]] { set r "$r x[dict get $by $r]" }]
    puts $out "$a $n[expr {$n ? ": [join $rs {, }]" : ""}]"
}
close $out
file rename -force $report.tmp $report
quit -noprompt
