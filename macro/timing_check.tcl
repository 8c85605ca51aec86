# tclsh gen/run.tcl macro/timing_check.tcl <module> <rt.txt> <arcdir> <corner>...
# The macro's timing views against ngspice on its extracted layout, at each corner:
# <rt.txt>: macro/rt_margin.tcl's RTARC lines (the extracted macro's delays per code);
# <arcdir>/arcs_block_<corner>.txt and arcs_model_<corner>.txt: macro/arcs.tcl on the routed block
# (Liberty and SPEF) and on its Liberty timing model, at the bench's input slew and load.
# Per corner:
#   "ARCS <module> <corner> PASS|FAIL <n> arcs ..."  the model joins exactly the port pairs the block's
#       paths join (a missing or extra arc fails);
#   "MODEL <module> <corner> <from> <port> <edge> <spice ps> <model ps> <+x %> PASS|FAIL" (arrivals to
#       0.01 ps, the ngspice delays to 0.1 ps) for every
#       delay the bench measured: the model is never below the slowest code's figure and at most
#       model_over % above it (tech/spec.tcl);
#   "STA <module> <corner> <from> <what> <port> <edge> <spice ps> <sta ps> <+x %> PASS|FAIL" for done,
#       the slowest sum and the slowest carry-out (the ports of the greatest ngspice delay) of each
#       group: block STA is never below ngspice and at most sta_apart % above it.
# Last line: "TIMING <module> PASS|FAIL <failed> of <checked> checks". A missing file, a delay the
# bench did not measure (none) or an unparsed line fails.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/tech/spec.tcl
set argv [lassign $argv m rt adir]
set corners $argv
set fail 0; set n 0
proc verdict {ok} { incr ::n; if {!$ok} { incr ::fail }; return [expr {$ok ? "PASS" : "FAIL"}] }
# within <view ps> <ngspice ps> <over %>: never below, at most <over> % above; compared in whole
# hundredths of a ps (the arrivals' resolution), so the limit itself is inside
proc within {v sp over} {
    set a [expr {round($v * 100)}]; set b [expr {round($sp * 100)}]
    return [expr {$a >= $b && $a * 100 <= $b * (100 + $over)}]
}
proc slurp {f} {
    if {![file readable $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
set rtt [slurp $rt]
if {![llength $corners]} { ov_die "give at least one corner" }
foreach k $corners {
    # ngspice: the slowest code's delay per (from, port, edge)
    array unset S; set bad {}
    foreach l [split $rtt \n] {
        if {![string match "RTARC * $k *" $l]} { continue }
        if {![regexp {^RTARC \S+ \S+ \S+ (operands|cin) (\S+) (rise|fall) (\S+)$} $l -> from p e d]
            || ![string is double -strict $d]} { lappend bad $l; continue }
        set key [list $from $p $e]
        if {![info exists S($key)] || $d > $S($key)} { set S($key) $d }
    }
    foreach kind {block model} {
        array unset A$kind; set P($kind) {}
        set t [slurp $adir/arcs_${kind}_$k.txt]
        if {$t eq ""} { lappend bad "no $adir/arcs_${kind}_$k.txt" }
        foreach l [split $t \n] {
            if {[regexp {^ARR (\S+) (\S+) (\S+) (\S+)$} $l -> from p e d]} {
                set A${kind}([list $from $p $e]) $d
            } elseif {[regexp {^PATH (\S+) (\S+)$} $l -> i o]} { lappend P($kind) "$i>$o" }
        }
    }
    if {[llength $bad] || ![array size S]} {
        puts "TIMINGDATA $m $k FAIL [expr {[array size S] ? "" : "no RTARC line at $k in $rt; "}][join [lrange $bad 0 2] {; }]"
        verdict 0; continue
    }
    # the arcs
    set miss {}; set extra {}
    foreach x $P(block) { if {$x ni $P(model)} { lappend miss $x } }
    foreach x $P(model) { if {$x ni $P(block)} { lappend extra $x } }
    set ok [expr {[llength $P(block)] && ![llength $miss] && ![llength $extra]}]
    puts "ARCS $m $k [verdict $ok] [llength $P(model)] arcs in the model, [llength $P(block)] port pairs\
 joined in the block[expr {[llength $miss] ? "; missing: [join [lrange $miss 0 5] {, }]" : ""}][expr {[llength $extra] ? "; extra: [join [lrange $extra 0 5] {, }]" : ""}]"
    # every measured delay against the model
    foreach key [lsort [array names S]] {
        lassign $key from p e
        set sp $S($key)
        set md [expr {[info exists Amodel($key)] ? $Amodel($key) : "none"}]
        if {![string is double -strict $md]} {
            puts "MODEL $m $k $from $p $e [format %.1f $sp] none - [verdict 0]"; continue
        }
        set md [expr {round($md * 1e5) / 100.0}]
        set x [expr {100.0 * ($md - $sp) / $sp}]
        puts [format "MODEL %s %s %s %s %s %.1f %.2f %+.2f%% %s" $m $k $from $p $e $sp $md $x \
            [verdict [within $md $sp [spec model_over]]]]
    }
    # block STA: done, the slowest sum and the slowest carry-out of each group and edge
    foreach {from e} {operands rise operands fall cin rise} {
        foreach {what pat} {done {^done$} sum {^sum} carry {^cout}} {
            set best ""; set bp ""
            foreach key [array names S] {
                lassign $key f p ee
                if {$f ne $from || $ee ne $e || ![regexp $pat $p]} { continue }
                if {$best eq "" || $S($key) > $best} { set best $S($key); set bp $p }
            }
            if {$best eq ""} {
                puts "STA $m $k $from $what - $e none none - [verdict 0] (the bench measured no such delay)"
                continue
            }
            set key [list $from $bp $e]
            set sd [expr {[info exists Ablock($key)] ? $Ablock($key) : "none"}]
            if {![string is double -strict $sd]} {
                puts "STA $m $k $from $what $bp $e [format %.1f $best] none - [verdict 0]"; continue
            }
            set sd [expr {round($sd * 1e5) / 100.0}]
            set x [expr {100.0 * ($sd - $best) / $best}]
            puts [format "STA %s %s %s %s %s %s %.1f %.2f %+.2f%% %s" $m $k $from $what $bp $e $best $sd $x \
                [verdict [within $sd $best [spec sta_apart]]]]
        }
    }
}
puts "TIMING $m [expr {$fail ? "FAIL" : "PASS"}] $fail of $n checks failed"
