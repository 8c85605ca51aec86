# The logic of a cell, read from its definition's function (gen/cells.tcl), for every view that
# needs it (Verilog, Liberty, characterization, function checks). A function is one or more
# statements "NAME = EXPR" separated by ";", in order (a name is defined before it is used):
#   EXPR          combinational: pins and earlier names, ! & | ( ) 0 1
#   C(E1, E2 ...) Muller C-element of the expressions (all 1 -> 1, all 0 -> 0, else holds)
#   C(A, B), RESET_B   C2R: the C-element of A and B, forced to 0 while RESET_B = 0
# A C statement must name an output pin (its state is that pin). Other names are internal nets.

# statements of a definition: a list of {lhs kind rhs args}; kind comb | c | cr
proc ov_stmts {def} {
    set r {}
    foreach s [split [dict get $def func] ";"] {
        set s [string trim $s]
        if {$s eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $s -> lhs rhs]} { ov_die "function statement '$s': expected NAME = EXPR" }
        set rhs [string trim $rhs]
        if {[regexp {^C\((A), (B)\), RESET_B$} $rhs -> a b]} {
            lappend r [list $lhs cr $rhs [list A B RESET_B]]
        } elseif {[regexp {^C\((.*)\)$} $rhs -> inner]} {
            lappend r [list $lhs c $rhs [lmap x [ov_split_args $inner] {string trim $x}]]
        } else {
            lappend r [list $lhs comb $rhs {}]
        }
    }
    return $r
}
# split "a, (b|c), d" at top-level commas
proc ov_split_args {s} {
    set r {}; set cur ""; set depth 0
    foreach ch [split $s ""] {
        if {$ch eq "(" } { incr depth } elseif {$ch eq ")"} { incr depth -1 }
        if {$ch eq "," && $depth == 0} { lappend r $cur; set cur "" } else { append cur $ch }
    }
    lappend r $cur
    return $r
}
# does the cell hold state (a C statement)?
proc ov_stateful {def} {
    foreach s [ov_stmts $def] { if {[lindex $s 1] ne "comb"} { return 1 } }
    return 0
}
# names an expression reads
proc ov_names {e} { return [lsort -unique [regexp -all -inline {[A-Za-z_]\w*} $e]] }
# Tcl expr of a logic expression over the array ::ov_v
proc ov_texpr {e} {
    set t [string map {& && | ||} $e]
    return [regsub -all {\m([A-Za-z_]\w*)\M} $t {$::ov_v(\1)}]
}
# evaluate: vals = dict pin -> 0/1, state = dict output -> 0/1 (held values); returns a dict of every
# name's value (inputs, internal nets, outputs); the new state is the C outputs' values in it
proc ov_eval {def vals {state {}}} {
    array unset ::ov_v
    dict for {k v} $vals { set ::ov_v($k) $v }
    foreach s [ov_stmts $def] {
        lassign $s lhs kind rhs args
        switch -- $kind {
            comb { set ::ov_v($lhs) [expr {[expr [ov_texpr $rhs]] ? 1 : 0}] }
            c - cr {
                set xs [lmap a [lrange $args 0 [expr {$kind eq "cr" ? 1 : "end"}]] { expr {[expr [ov_texpr $a]] ? 1 : 0} }]
                set old [expr {[dict exists $state $lhs] ? [dict get $state $lhs] : 0}]
                if {[lsearch $xs 0] < 0} { set y 1 } elseif {[lsearch $xs 1] < 0} { set y 0 } else { set y $old }
                if {$kind eq "cr" && !$::ov_v(RESET_B)} { set y 0 }
                set ::ov_v($lhs) $y
            }
        }
    }
    return [array get ::ov_v]
}
# the state part (C outputs) of an evaluation
proc ov_state {def ev} {
    set st {}
    foreach s [ov_stmts $def] { if {[lindex $s 1] ne "comb"} { dict set st [lindex $s 0] [dict get $ev [lindex $s 0]] } }
    return $st
}
# the input pins an output (or internal name) depends on
proc ov_cone {def name} {
    set ins [ov_pins $def input]
    if {$name in $ins} { return [list $name] }
    foreach s [ov_stmts $def] {
        if {[lindex $s 0] ne $name} continue
        set r {}
        set src [expr {[lindex $s 1] eq "comb" ? [lindex $s 2] : [join [lindex $s 3] " "]}]
        foreach n [ov_names $src] { set r [concat $r [ov_cone $def $n]] }
        return [lsort -unique $r]
    }
    return {}
}
# a combinational expression over input pins only (internal names substituted in parentheses)
proc ov_expand {def name} {
    set ins [ov_pins $def input]
    if {$name in $ins} { return $name }
    foreach s [ov_stmts $def] {
        lassign $s lhs kind rhs
        if {$lhs ne $name} continue
        if {$kind ne "comb"} { ov_die "ov_expand: $name is a C-element output" }
        set out ""
        foreach tok [regexp -all -inline {[A-Za-z_]\w*|[^A-Za-z_]+} $rhs] {
            if {[regexp {^[A-Za-z_]} $tok] && $tok ni $ins} { append out "([ov_expand $def $tok])" } else { append out $tok }
        }
        return $out
    }
    ov_die "ov_expand: no statement for $name"
}
# the timing arcs a cell has: {input output} for each output and each input in its cone
proc ov_arcpairs {def} {
    set r {}
    foreach o [ov_pins $def output] { foreach p [ov_pins $def input] { if {$p in [ov_cone $def $o]} { lappend r [list $p $o] } } }
    return $r
}
# an arc's name in the characterization results: its input, or "<input>><output>" in a cell of
# several outputs
proc ov_arckey {def pin out} { return [expr {[llength [ov_pins $def output]] > 1 ? "$pin>$out" : $pin}] }
# dual-rail and 1-of-n codes: a cell's optional "rails" key lists groups of inputs of which at most one
# is high (a valid code or the spacer); characterization applies only such vectors
proc ov_rails {def} { return [expr {[dict exists $def rails] ? [dict get $def rails] : {}}] }
proc ov_valid {def vals} {
    foreach g [ov_rails $def] {
        set n 0
        foreach p $g { if {[dict exists $vals $p] && [dict get $vals $p]} { incr n } }
        if {$n > 1} { return 0 }
    }
    return 1
}
