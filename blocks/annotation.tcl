# source blocks/annotation.tcl (in sta, after read_spef) — which signal drivers lack parasitics.
# unannotated_drivers: every name OpenSTA's report_parasitic_annotation lists under its unannotated and
# its partially unannotated drivers (a partly annotated driver is listed with its loads that lack
# them), less the supplies (VPWR, VGND: the SPEF holds no supply nets); an error when OpenSTA printed
# no such list. Read by blocks/sta.tcl (the block report's unannotated count) and macro/rt_sta.tcl.
proc unannotated_drivers {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set s [sta::redirect_string_end]
    if {![regexp {Found \d+ unannotated drivers} $s]} { error "no annotation report: '[string trim $s]'" }
    set un {}; set in 0
    foreach l [split $s \n] {
        if {[string match "Found *" $l]} { set in 1; continue }
        set l [string trim $l]
        if {$in && $l ne "" && $l ni {VPWR VGND}} { lappend un $l }
    }
    return $un
}
