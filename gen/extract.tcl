# magic -dnull -noconsole -rcfile <magicrc> extract.tcl <mode> <cells...>, run by gen/extract.sh in a
# directory of its own that holds <cell>.mag; writes <cell>.<mode>.spice there:
#   mode lvs: devices only, for netgen
#   mode pex: devices + parasitic C to substrate and coupling
#   mode rc:  devices + parasitic R and C (extresist, as a router's block sees the drawn cell; what
#             the Liberty is characterized on)
set i [lsearch -exact $argv [info script]]
set mode [lindex $argv [expr {$i+1}]]
set cells [lrange $argv [expr {$i+2}] end]
foreach c $cells {
    load $c
    select top cell
    # lvs: devices and connectivity only. pex: Magic's default extraction (area, perimeter and
    # coupling capacitance); "extract no all" followed by "extract do capacitance" was seen to
    # give capacitances tens of times too large, so pex keeps the defaults.
    if {$mode eq "lvs"} { extract no all; extract do local }
    if {$mode eq "rc"} { extract do resistance }
    extract all
    if {$mode eq "rc"} {
        ext2sim labels on; ext2sim
        extresist tolerance 10; extresist all
    }
    ext2spice lvs
    if {$mode in {pex rc}} { ext2spice cthresh 0; ext2spice rthresh 0 }
    if {$mode eq "rc"} { ext2spice extresist on }
    ext2spice -o $c.spice
    # Magic writes coupling capacitors in hash order, different from run to run: write them
    # sorted, each with its two nodes in order, so that characterization is repeatable
    set fh [open $c.spice]; set lines [split [read $fh] \n]; close $fh
    set caps {}; set rest {}
    foreach l $lines {
        if {[regexp {^C\d+ (\S+) (\S+) (.*)$} $l -> a b v]} {
            lappend caps [list {*}[lsort [list $a $b]] $v]
        } else { lappend rest $l }
    }
    set caps [lsort -index 1 [lsort -index 0 $caps]]
    set i [lsearch -exact $rest ".ends"]
    set k 0
    set cl [lmap cap $caps { lassign $cap a b v; set x "C[incr k] $a $b $v" }]
    set rest [linsert $rest $i {*}$cl]
    set fh [open $c.$mode.spice w]; puts -nonewline $fh [join $rest \n]; close $fh
}
quit -noprompt
