# OVTAC cell definitions: one entry per cell, from which every view is written.
# name  {kind function pins columns routes}
#   kind: logic | tap | fill ; function: Verilog expression of the output(s) or {} ;
#   pins: {NAME dir} in port order (supplies are added: VGND VNB VPB VPWR).
#   columns/routes: see gen/tile.tcl.
proc ov_inv_cols {n} {
    set c {{c VGND VPWR}}
    for {set i 0} {$i < $n} {incr i} {
        lappend c {g A}
        lappend c [expr {$i % 2 == 0 ? {c Y Y} : {c VGND VPWR}}]
    }
    return $c
}
proc ov_buf_cols {n1 n2} {
    # first stage n1 fingers on the left, output n2 fingers; n1 joins them on met1 (hi)
    set c {{c n1 n1}}
    for {set i 0} {$i < $n1} {incr i} {
        lappend c {g A}
        lappend c [expr {$i % 2 == 0 ? {c VGND VPWR} : {c n1 n1}}]
    }
    if {$n1 % 2 == 0} { ov_die "buf: first stage must have an odd number of fingers" }
    for {set i 0} {$i < $n2} {incr i} {
        lappend c {g n1}
        lappend c [expr {$i % 2 == 0 ? {c X X} : {c VGND VPWR}}]
    }
    return $c
}

set ::OV_CELLS [dict create]
proc ov_def {name kind func pins cols routes} {
    dict set ::OV_CELLS $name [dict create kind $kind func $func pins $pins cols $cols routes $routes]
}
foreach d {1 2 4} {
    # fingers share the input by a poly strap; X4's two output strips join on met1 (lo track)
    ov_def inv_$d logic {Y = !A} {{A input} {Y output}} [ov_inv_cols $d] [expr {$d > 2 ? {{A poly} {Y lo}} : {{A poly}}}]
}
ov_def buf_2 logic {X = A} {{A input} {X output}} [ov_buf_cols 1 2] {{A poly} {n1 poly} {n1 hi}}
ov_def buf_4 logic {X = A} {{A input} {X output}} [ov_buf_cols 1 4] {{A poly} {n1 poly} {n1 hi} {X lo}}
ov_def tiehi_1 logic {HI = 1} {{HI output}} \
    {{c VGND x} {g HI n} {c n0 VPWR} {g n0 p} {c x HI} {g n0 p} {c x VPWR}} {{n0 poly} {n0 lo} {HI hi}}
ov_def tielo_1 logic {LO = 0} {{LO output}} \
    {{c x VPWR} {g LO p} {c VGND p0} {g p0 n} {c LO x} {g p0 n} {c VGND x}} {{p0 poly} {p0 hi} {LO lo}}
ov_def tap_1 tap {} {} {} {}
foreach s {1 2 4} { ov_def fill_$s fill {} {} $s {} }

proc ov_cellnames {} { return [dict keys $::OV_CELLS] }
proc ov_full {c} { return "[tpl lib]__$c" }
proc ov_short {full} {
    set pre "[tpl lib]__"
    if {[string first $pre $full] != 0} { return "" }
    return [string range $full [string length $pre] end]
}
