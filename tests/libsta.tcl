# tclsh tests/libsta.tcl <lib> <queries> <outdir>
# The Liberty as a timer reads it: OpenSTA (not the project's own table lookups) gives the delay and the
# output transition of each queried arc, on a netlist of one instance of each queried cell (every pin on
# a port of its own). A query is one line
#   <id> <cell> <pin> <rise|fall> <out> <rise|fall> <slew ns> <load pF> <side>
# with <side> either the other inputs' values "A1=0,A2=1", set by set_case_analysis (OpenSTA then keeps
# the group whose `when` holds, or the group without a condition where none has one), or "-": no state
# known, the answer is the group without a condition (the one a timer that evaluates no condition
# uses; OpenSTA itself takes the latest of every group then). Prints one line per query
#   <id> <delay ns> <output transition ns>      or      <id> none none   (no such arc in that state)
# and exits 1, with an ERROR line, when OpenSTA stops, warns on the Liberty, or a report is not parsed.
# The netlist, script and log go to <outdir>.
# tclsh tests/libsta.tcl --arcs <lib> <outdir> <cells...>
# The timing arcs OpenSTA reads for each cell (report_lib_cell), one line per arc and edge:
#   <cell> <pin> <out> <rise|fall (pin)> <rise|fall (out)> <when, e.g. !A1*A2, or ->
proc die {m} { puts stderr "ERROR: $m"; exit 1 }
proc run_sta {script outdir} {
    if {[catch {exec sta -no_init -exit $script 2>@1} log]} {
        set fh [open $outdir/[file rootname [file tail $script]].log w]; puts $fh $log; close $fh
        die "OpenSTA stopped (see $outdir/[file rootname [file tail $script]].log)"
    }
    set fh [open $outdir/[file rootname [file tail $script]].log w]; puts $fh $log; close $fh
    append log \n
    if {[regexp -line {^(Warning|Error|QERROR).*$} $log w]} { die "OpenSTA: $w (see $outdir/[file rootname [file tail $script]].log)" }
    return $log
}
if {[lindex $argv 0] eq "--arcs"} {
    set cells [lassign [lrange $argv 1 end] lib outdir]
    if {![file readable $lib]} { die "no Liberty $lib" }
    if {![llength $cells]} { die "no cell named" }
    file mkdir $outdir
    set t [open $outdir/libsta_arcs.tcl w]
    puts $t "read_liberty [file normalize $lib]"
    foreach c $cells {
        puts $t "if {\[llength \[get_lib_cells */$c\]\] != 1} { puts \"QERROR no cell $c in the Liberty\" } else { puts \"QBEGIN $c\"; report_lib_cell \[get_lib_cells */$c\]; puts \"QEND $c\" }"
    }
    puts $t exit
    close $t
    set log [run_sta $outdir/libsta_arcs.tcl $outdir]
    set e {^ rise v fall}
    foreach c $cells {
        if {![regexp "QBEGIN $c\n(.*?)QEND $c\n" $log -> rep]} { die "no report of cell $c" }
        set n 0
        foreach l [split [lindex [regexp -inline {Timing arcs\n(.*)} $rep] 1] \n] {
            if {[regexp {^ (\w+) -> (\w+)$} $l -> from to]} { set when -; continue }
            if {[regexp {^  when (\S+)$} $l -> when]} continue
            if {[regexp {^  ([\^v]) -> ([\^v])$} $l -> a b]} { puts "$c $from $to [dict get $e $a] [dict get $e $b] $when"; incr n }
        }
        if {!$n} { die "no timing arc of $c in the report (see $outdir/libsta_arcs.log)" }
    }
    exit 0
}
lassign $argv lib queries outdir
if {![file readable $lib]} { die "no Liberty $lib" }
if {![file readable $queries]} { die "no query file $queries" }
file mkdir $outdir
set fh [open $queries]; set ql [split [string trim [read $fh]] \n]; close $fh
set Q {}
foreach l $ql {
    if {[string trim $l] eq ""} continue
    if {[llength $l] != 9} { die "query line not of 9 fields: '$l'" }
    lassign $l id cell pin pe out oe sl cl side
    if {$pe ni {rise fall} || $oe ni {rise fall} || ![string is double -strict $sl] || ![string is double -strict $cl]} {
        die "query line not understood: '$l'"
    }
    lappend Q $l
}
if {![llength $Q]} { die "no query in $queries" }
set cells [lsort -unique [lmap q $Q { lindex $q 1 }]]
# the script: OpenSTA reads the Liberty, writes the netlist from the cells' own pins, then answers the
# queries; every answer is printed between markers, one query at a time
set t [open $outdir/libsta_run.tcl w]
puts $t "read_liberty [file normalize $lib]
set cells {$cells}
set v \[open [file normalize $outdir]/libsta.v w\]
set ports {}; set body {}
foreach c \$cells {
    set lc \[get_lib_cells */\$c\]
    if {\[llength \$lc\] != 1} { puts \"QERROR no cell \$c in the Liberty\"; exit }
    set conn {}
    foreach p \[get_lib_pins */\$c/*\] {
        set pn \[get_property \$p name\]; set dir \[get_property \$p direction\]
        if {\$dir ni {input output}} continue
        lappend ports \"\$dir \${c}__\$pn\"; lappend conn \".\$pn\\(\${c}__\$pn\\)\"
    }
    lappend body \"  \$c u_\$c (\[join \$conn {, }\]);\"
}
puts \$v \"module libsta (\[join \[lmap p \$ports {lindex \$p 1}\] {, }\]);\"
foreach p \$ports { puts \$v \"  \$p;\" }
puts \$v \[join \$body \\n\]
puts \$v endmodule
close \$v
read_verilog [file normalize $outdir]/libsta.v
link_design libsta"
# one query: the arcs of the cell's other inputs are disabled (OpenSTA gives a pin the greatest slew
# of every arc into it, even from an input held constant)
puts $t {proc query {id cell pin pe out oe sl cl side} {
    puts "QBEGIN $id"
    set inst [get_cells u_$cell]
    set others {}
    foreach p [get_lib_pins */$cell/*] {
        set pn [get_property $p name]
        if {[get_property $p direction] eq "input" && $pn ne $pin} { lappend others $pn }
    }
    set_input_transition $sl [get_ports ${cell}__$pin]
    set_load $cl [get_ports ${cell}__$out]
    foreach o $others { set_disable_timing -from $o -to $out $inst }
    foreach {sp sv} $side { set_case_analysis $sv [get_ports ${cell}__$sp] }
    report_checks -${pe}_from [get_ports ${cell}__$pin] -${oe}_to [get_ports ${cell}__$out] -unconstrained -fields {slew} -digits 6 -format full
    # the output transition of the arc: the greatest over the timing groups OpenSTA keeps in this
    # state (a group whose `when` the case analysis makes false is disabled; with no state known,
    # every group), each by OpenSTA's own delay calculation (the pin's slew in report_checks is the
    # greatest over every group, disabled ones too)
    set n 0
    foreach e [get_timing_edges -from [get_pins u_$cell/$pin] -to [get_pins u_$cell/$out]] {
        if {[$e is_disabled_constant] || [$e is_disabled_cond_default]} continue
        foreach a [$e timing_arcs] {
            if {[$a from_edge_name] ne $pe || [$a to_edge_name] ne $oe} continue
            set r [sta::report_delay_calc_cmd $e $a [sta::cmd_scene] max 6]
            if {![regexp {Delay = ([-0-9.e]+)} $r -> dl] || ![regexp {Slew = ([-0-9.e]+)} $r -> sl]} { puts "QERROR no delay or slew in the delay calculation of $id" }
            puts "QGROUP [$e cond] $dl $sl"
            incr n
        }
    }
    puts "QGROUPS $n"
    foreach {sp sv} $side { unset_case_analysis [get_ports ${cell}__$sp] }
    foreach o $others { unset_disable_timing -from $o -to $out $inst }
    puts "QEND $id"
}}
foreach q $Q {
    lassign $q id cell pin pe out oe sl cl side
    set sd {}
    if {$side ne "-"} {
        foreach a [split $side ,] {
            if {![regexp {^(\w+)=([01])$} $a -> sp sv]} { die "side input '$a' of query $id not understood" }
            lappend sd $sp $sv
        }
    }
    puts $t [list query $id $cell $pin $pe $out $oe $sl $cl $sd]
}
puts $t "exit"
close $t
set log [run_sta $outdir/libsta_run.tcl $outdir]
foreach q $Q {
    lassign $q id cell pin pe out oe sl cl side
    if {![regexp "QBEGIN [string map {. \\.} $id]\n(.*?)QEND [string map {. \\.} $id]\n" $log -> rep]} { die "no report of query $id (see $outdir/libsta_run.log)" }
    if {![regexp {QGROUPS (\d+)} $rep -> ng]} { die "query $id: no count of timing groups (see $outdir/libsta_run.log)" }
    if {[string match "*No paths found*" $rep]} {
        if {$ng} { die "query $id: no path, but $ng timing groups in this state (see $outdir/libsta_run.log)" }
        puts "$id none none"; continue
    }
    # the line of the instance's output pin: slew, delay, time, edge, pin (cell)
    set e [expr {$oe eq "rise" ? "\\^" : "v"}]
    if {![regexp -line "^\\s*(\[-0-9.e\]+)\\s+(\[-0-9.e\]+)\\s+(\[-0-9.e\]+)\\s+$e\\s+u_$cell/$out \\($cell\\)\\s*$" $rep -> osl dl tm]} {
        die "query $id: no line of u_$cell/$out in the report (see $outdir/libsta_run.log)"
    }
    # the path's delay is the latest of the groups kept; the transition their greatest. With no state
    # known, the answer is the group without a condition
    set gd {}; set gs {}; set def {}
    foreach {- c d t} [regexp -all -inline -line {^QGROUP (\S*) ?(\S+) (\S+)$} $rep] {
        lappend gd $d; lappend gs $t
        if {$c eq ""} { set def [list $d $t] }
    }
    if {[llength $gd] != $ng || !$ng} { die "query $id: $ng timing groups, [llength $gd] read (see $outdir/libsta_run.log)" }
    set md [tcl::mathfunc::max {*}$gd]
    if {abs($md - $dl) > 1e-6} { die "query $id: the path's delay $dl is not the latest of its groups' ($gd)" }
    if {$side eq "-"} { puts "$id [expr {[llength $def] ? $def : {none none}}]" } else { puts "$id $dl [tcl::mathfunc::max {*}$gs]" }
}
