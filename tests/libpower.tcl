# The Liberty's internal power as a checker reads it, apart from the writer (char/liberty.tcl) and
# from OpenSTA: tests/libpower.py (liberty-parser, PyPI) dumps the tables, these procedures look an
# entry up. Sourced by tests/resim.tcl and tests/powercase.tcl after gen/env.tcl and tech/spec.tcl.
# The Python with liberty-parser: $OV_PY, else the build's venv (make's build/venv/ok). With OV_PDUMP
# set, a file's tables are read from <lib>.pdump (tests/libpower.py --each), its absence an error.

# libpower_load <lib> [<cells>]: a dict "<cell>,<output>,<related pin>,<rise_power|fall_power>" -> a list of
# groups {when index_1 index_2 values} (when "-" where the group has none); an error (one line) where
# the file does not parse, its units are not 1 V and 1 pF (energies in pJ) or a line is not understood
# (of the named cells only, where cells are named)
proc libpower_load {lib {cells {}}} {
    if {[info exists ::env(OV_PDUMP)]} {
        # the dump tests/libpower.py --each wrote for this file (a damage case's batch), or its reason
        if {[file exists $lib.perr]} { set fh [open $lib.perr]; set out [read $fh]; close $fh
            error "liberty-parser could not read the internal power of $lib: [string map {\n { }} [string trim $out]]" }
        if {![file exists $lib.pdump]} { error "no $lib.pdump (tests/libpower.py --each)" }
        set fh [open $lib.pdump]; set out [string trim [read $fh]]; close $fh
    } else {
        set py [expr {[info exists ::env(OV_PY)] ? $::env(OV_PY) : "$::OV(root)/build/venv/bin/python"}]
        if {[catch {exec $py $::OV(root)/tests/libpower.py $lib {*}$cells 2>@1} out]} {
            error "liberty-parser could not read the internal power of $lib: [string map {\n { }} $out]"
        }
    }
    set pw {}; set units 0
    foreach l [split $out \n] {
        switch -- [lindex $l 0] {
            UNITS {
                if {[lrange $l 1 2] ne {1V 1pf}} { error "$lib: units [lrange $l 1 2], not 1V 1pf (energies in pJ)" }
                set units 1
            }
            POWER {
                if {[llength $l] != 9} { error "tests/libpower.py: line not understood: '$l'" }
                lassign $l - c o p w kind i1 i2 vs
                dict lappend pw $c,$o,$p,$kind [list $w [split $i1 ,] [split $i2 ,] [split $vs ,]]
            }
            default { error "tests/libpower.py: line not understood: '$l'" }
        }
    }
    if {!$units} { error "tests/libpower.py printed no units for $lib" }
    if {![dict size $pw]} { error "no internal_power table in $lib" }
    return $pw
}

# libpower_val <pw> <cell> <pin> <output> <rise|fall> <slew ns> <load pF> <side>: the Liberty's
# internal energy (pJ) of the output's edge when <pin> switches it in side state <side>
# ("A1=0,A2=1", "-" for none), bilinear in (slew, load) as a timer reads a table: the group whose
# `when` holds in that state, else the one without a `when`; an error where no group or several hold,
# or the point lies outside the table
proc libpower_val {pw c pin o oe s ld side} {
    set k $c,$o,$pin,${oe}_power
    if {![dict exists $pw $k]} { error "no ${oe}_power of $pin -> $o" }
    set sv {}
    if {$side ne "-"} { foreach a [split $side ,] { lassign [split $a =] n v; dict set sv $n $v } }
    set hit {}; set dflt {}
    foreach g [dict get $pw $k] {
        set w [lindex $g 0]
        if {$w eq "-"} { lappend dflt $g; continue }
        set ok 1
        foreach lit [split $w &] {
            set neg [string match !* $lit]; set n [string trimleft $lit !]
            if {![dict exists $sv $n] || [dict get $sv $n] != !$neg} { set ok 0 }
        }
        if {$ok} { lappend hit $g }
    }
    if {![llength $hit]} { set hit $dflt }
    if {[llength $hit] != 1} { error "[llength $hit] ${oe}_power groups of $pin -> $o hold in state $side" }
    lassign [lindex $hit 0] w i1 i2 vs
    foreach x [list $s $ld] idx [list $i1 $i2] nm {a b} {
        if {$x < [lindex $idx 0] || $x > [lindex $idx end]} { error "$x outside the table's index [join $idx ,]" }
        set q 0
        while {$q < [llength $idx] - 2 && $x > [lindex $idx [expr {$q+1}]]} { incr q }
        set lo [lindex $idx $q]; set hi [lindex $idx [expr {$q+1}]]
        set f($nm) [expr {($x - $lo) / double($hi - $lo)}]
        set at($nm) $q
    }
    set n2 [llength $i2]
    set r 0.0
    foreach da {0 1} wa [list [expr {1-$f(a)}] $f(a)] {
        foreach db {0 1} wb [list [expr {1-$f(b)}] $f(b)] {
            set r [expr {$r + $wa*$wb*[lindex $vs [expr {($at(a)+$da)*$n2 + $at(b)+$db}]]}]
        }
    }
    return $r
}

# libpower_limit <sim> <sup>: how far a Liberty entry may lie from a simulated internal energy <sim>
# (pJ) of an event whose supply energy per output it switches is <sup> (pJ): the larger of
# power_rel % of the one and power_supply_rel % of the other (tech/spec.tcl)
proc libpower_limit {sim sup} {
    return [expr {max([spec power_rel] / 100.0 * abs($sim), [spec power_supply_rel] / 100.0 * abs($sup))}]
}
