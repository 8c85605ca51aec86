# tclsh char/liberty.tcl <chardir> <lefdir> <corner> <out.lib>
# Write the Liberty file of one corner from the .char results of every cell (char/cellchar.tcl)
# and the cell sizes in the generated LEF. Numbers are rounded to 4 significant digits, so the
# file is the same byte for byte when regenerated from the same runs.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv chardir lefdir corner out
if {![dict exists $::OV_CORNERS $corner]} { ov_die "unknown corner '$corner': known are [dict keys $::OV_CORNERS]" }
lassign [dict get $::OV_CORNERS $corner] model T V
proc f {x} { return [format %.4g $x] }
# leakage: 3 significant digits, and 0 below 1e-4 nW (0.1 pW; tests/leaksim.tcl holds each value within
# tech/spec.tcl's leak_abs, 1 pW, or leak_rel of its simulation)
proc fl {x} { return [expr {abs($x) < 1e-4 ? 0 : [format %.3g $x]}] }
proc vals {tab} { return "\"[join [lmap r $tab {join [lmap x $r {f $x}] {, }}] "\", \\\n                \""]\"" }
proc idx {l} { return "\"[join [lmap x $l {f $x}] {, }]\"" }
set lib [tpl lib]__$corner
set o [open $out.tmp w]
# output text writes braces as << and >> (Tcl counts braces inside quoted words of a body)
proc P {s} { puts $::o [string map {<< "\{" >> "\}"} $s] }
P "/* $lib: [tpl lib] thick-oxide cells at $corner ($model models from
   libs.tech/combined/sky130.lib.spice, $T C, $V V). Written by char/liberty.tcl from ngspice runs
   (char/cellchar.tcl) on Magic extractions with parasitic resistance and capacitance. Delays
   50 %-50 %, transitions 20 %-80 %; internal power = supply energy of the event (the related
   pin's change alone) minus C*V^2/2 of the load, an event that switches n outputs giving each
   output's arc 1/n of its energy less their loads' C*V^2/2; an input change that switches no output
   is in no table (no input-pin power); leakage per state = the power drawn from VPWR and VPB in a DC operating point of the
   cell in that state, at ngspice gmin $::OV_LEAK_GMIN S (char/leakage.tcl). An arc whose delay
   depends on its other inputs has a timing and an internal_power group per side state (when), and
   a timing group without a condition holding the greatest value over the states at every point. */
library ($lib) <<
    technology (cmos);
    delay_model : table_lookup;
    time_unit : \"1ns\";
    voltage_unit : \"1V\";
    current_unit : \"1mA\";
    pulling_resistance_unit : \"1kohm\";
    leakage_power_unit : \"1nW\";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : $T;
    nom_voltage : $V;
    operating_conditions ($corner) <<
        process : 1;
        temperature : $T;
        voltage : $V;
    >>
    default_operating_conditions : $corner;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : [f [lindex [char_slews] end]];
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    voltage_map (VPWR, $V);
    voltage_map (VPB, $V);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);"
foreach d [tpl drives] {
    set L [char_loads $d]
    P "    lu_table_template (delay_x$d) <<
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ([idx [char_slews]]);
        index_2 ([idx $L]);
    >>
    power_lut_template (energy_x$d) <<
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ([idx [char_slews]]);
        index_2 ([idx $L]);
    >>"
}
# The timing groups of one arc: {timing_type when tables}. The states of an arc (char/cellchar.tcl,
# key states) each hold the tables of the output's rise under condition when_rise and of its fall under
# when_fall; states of one condition (a state-holding cell reaches it through several histories) give
# their greatest value. One condition per edge: one group without a condition. Otherwise a group per
# condition: of both edges where the condition holds at either (type tt), else of its edge only
# (combinational_rise or _fall).
# states_max: the tables <keys> of an arc without a condition, the greatest over its states at every point
proc states_max {a keys} {
    set t {}
    foreach k $keys {
        set ts [lmap sd [dict get $a states] { expr {[dict exists $sd $k] ? [dict get $sd $k] : [continue]} }]
        if {[llength $ts]} { dict set t $k [tabmax $ts] }
    }
    return $t
}
proc arc_groups {a tt} {
    set sts [dict get $a states]
    foreach e {rise fall} { set conds($e) {} }
    foreach sd $sts {
        foreach e {rise fall} keys {{cell_rise rise_transition rise_power} {cell_fall fall_transition fall_power}} {
            if {![dict exists $sd [lindex $keys 0]]} continue
            set w [dict get $sd when_$e]
            if {$w ni $conds($e)} { lappend conds($e) $w }
            foreach k $keys {
                if {![dict exists $sd $k]} continue
                dict lappend tabs($e,$w) $k [dict get $sd $k]
            }
        }
    }
    if {[llength $conds(rise)] <= 1 && [llength $conds(fall)] <= 1} {
        return [list [list $tt "" [states_max $a {cell_rise rise_transition cell_fall fall_transition rise_power fall_power}]]]
    }
    set r {}
    foreach w [concat $conds(rise) $conds(fall)] {
        if {[info exists done($w)]} continue
        set done($w) 1
        set t {}
        foreach e {rise fall} {
            if {![info exists tabs($e,$w)]} continue
            dict for {k ts} $tabs($e,$w) { dict set t $k [tabmax $ts] }
        }
        set gt [expr {[info exists tabs(rise,$w)] && [info exists tabs(fall,$w)] ? $tt :
                      [info exists tabs(rise,$w)] ? "combinational_rise" : "combinational_fall"}]
        lappend r [list $gt $w $t]
    }
    return $r
}
# a condition "A1&!A2" as SDF writes it: "A1 == 1'b1 && A2 == 1'b0"
proc sdf_cond {w} {
    return [join [lmap t [split $w &] { expr {[string index $t 0] eq "!" ? "[string range $t 1 end] == 1'b0" : "$t == 1'b1"} }] " && "]
}
foreach c [ov_cellnames] {
    set full [ov_full $c]
    set def [dict get $::OV_CELLS $c]
    set kind [dict get $def kind]
    set fh [open $lefdir/$full.lef]; set lt [read $fh]; close $fh
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lt -> w h
    regexp {^(.*)_(\d+)$} $c -> fam drive
    P "    cell ($full) <<\n        area : [f [expr {$w*$h}]];\n        cell_footprint : \"$fam\";"
    if {$kind in {tap fill}} {
        P "        dont_touch : true;\n        dont_use : true;"
        if {$kind eq "tap"} { P "        is_physical_only : true;" }
        set pgs [expr {$kind eq "tap" ? {VPWR VGND} : {VPWR VGND VPB VNB}}]
    } else { set pgs {VPWR VGND VPB VNB} }
    foreach pg $pgs {
        set t [dict get {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} $pg]
        P "        pg_pin ($pg) <<\n            voltage_name : $pg;\n            pg_type : $t;"
        if {$pg in {VPB VNB}} { P "            physical_connection : device_layer;" }
        P "        >>"
    }
    if {$kind in {tap fill}} { P "    >>"; continue }
    set cf $chardir/$full.$corner.char
    if {![file exists $cf]} { ov_die "$cf missing: characterize $full at $corner first (make lib-char)" }
    set fh [open $cf]; set ch [read $fh]; close $fh
    set lk [dict get $ch leakage]
    set sum 0; set n 0
    foreach {w val} $lk {
        set sum [expr {$sum+$val}]; incr n
        if {$w eq ""} continue
        P "        leakage_power () <<\n            when : \"$w\";\n            value : [fl $val];\n            related_pg_pin : VPWR;\n        >>"
    }
    P "        cell_leakage_power : [fl [expr {$sum/max($n,1)}]];"
    set ins [ov_pins $def input]
    set outs [ov_pins $def output]
    # state: one statetable for the cell's C statements (gen/logic.tcl), an internal node each
    set cst [lmap st [ov_stmts $def] { expr {[lindex $st 1] eq "comb" ? [continue] : $st} }]
    # a cell with state-holding and combinational outputs (the adder's SUM and COUT) is instantiated
    # by name, never inferred: synthesis could otherwise map logic onto its combinational outputs,
    # and ABC's Liberty reader stops on its state outputs (a pin with neither function nor ff/latch)
    if {[llength $cst] && [llength $cst] < [llength $outs]} { P "        dont_use : true;" }
    set iq {}
    foreach st $cst { dict set iq [lindex $st 0] [expr {[llength $cst] == 1 ? "IQ" : "IQ_[lindex $st 0]"}] }
    if {[llength $cst] == 1 && [lindex $cst 0 1] eq "cr"} {
        P "        statetable (\"A B RESET_B\", \"IQ\") <<
            table : \"- - L : - : L, \\
                     L L H : - : L, \\
                     H H H : - : H, \\
                     L H H : - : N, \\
                     H L H : - : N\";
        >>"
    } elseif {[llength $cst] == 1 && [lindex $cst 0 3] eq {A B}} {
        P "        statetable (\"A B\", \"IQ\") <<
            table : \"L L : - : L, \\
                     H H : - : H, \\
                     L H : - : N, \\
                     H L : - : N\";
        >>"
    } elseif {[llength $cst]} {
        # every combination of the inputs the C-elements read: the next value of each (H, L, or N: holds)
        set sin {}
        foreach st $cst { foreach n [ov_cone $def [lindex $st 0]] { if {$n ni $sin} { lappend sin $n } } }
        set sin [lmap x $ins { expr {$x in $sin ? $x : [continue]} }]
        set rows {}
        set n [llength $sin]
        for {set m 0} {$m < (1 << $n)} {incr m} {
            set v {}; set lv {}
            for {set b 0} {$b < $n} {incr b} { set x [expr {($m >> ($n-1-$b)) & 1}]; dict set v [lindex $sin $b] $x; lappend lv [expr {$x ? "H" : "L"}] }
            set nx {}
            foreach st $cst {
                set y0 [dict get [ov_eval $def $v [dict create [lindex $st 0] 0]] [lindex $st 0]]
                set y1 [dict get [ov_eval $def $v [dict create [lindex $st 0] 1]] [lindex $st 0]]
                lappend nx [expr {$y0 == $y1 ? ($y0 ? "H" : "L") : "N"}]
            }
            lappend rows "[join $lv { }] : [join [lrepeat [llength $cst] -] { }] : [join $nx { }]"
        }
        P "        statetable (\"[join $sin { }]\", \"[join [dict values $iq] { }]\") <<
            table : \"[join $rows ", \\\n                     "]\";
        >>"
    }
    foreach p $ins {
        set cin [expr {[dict exists $ch cin $p] ? [dict get $ch cin $p] : [dict get $ch arcs $p cin]}]
        P "        pin ($p) <<\n            direction : input;\n            capacitance : [f $cin];\n            related_power_pin : VPWR;\n            related_ground_pin : VGND;\n        >>"
    }
    foreach outp $outs {
    P "        pin ($outp) <<\n            direction : output;"
    if {[dict exists $iq $outp]} {
        P "            state_function : \"[dict get $iq $outp]\";\n            internal_node : \"[dict get $iq $outp]\";"
    } else {
        set e [ov_expand $def $outp]
        P "            function : \"$e\";"
    }
    P "            max_capacitance : [f [lindex [char_loads $drive] end]];\n            related_power_pin : VPWR;\n            related_ground_pin : VGND;"
    if {[dict exists $ch arcs]} {
        dict for {key a} [dict get $ch arcs] {
            if {[dict exists $a out] && [dict get $a out] ne $outp} continue
            set p [lindex [split $key >] 0]
            # a one-edge arc (key edge): combinational_rise / combinational_fall with that edge's tables
            set tt [expr {[dict exists $a edge] ? "combinational_[dict get $a edge]" : "combinational"}]
            set groups [arc_groups $a $tt]
            # an arc whose delay depends on the side inputs: one group per condition (when), then the
            # group without a condition, which a timer uses when it knows no state: the greatest
            # value over the states at every point
            if {[llength $groups] > 1} {
                lappend groups [list $tt "" [states_max $a {cell_rise rise_transition cell_fall fall_transition}]]
            }
            foreach g $groups {
                lassign $g gt when tabs
                P "            timing () <<\n                related_pin : \"$p\";\n                timing_sense : [dict get $a sense];\n                timing_type : $gt;"
                if {$when ne ""} { P "                when : \"$when\";\n                sdf_cond : \"[sdf_cond $when]\";" }
                foreach k {cell_rise rise_transition cell_fall fall_transition} {
                    if {![dict exists $tabs $k]} continue
                    P "                $k (delay_x$drive) <<\n                    values ([vals [dict get $tabs $k]]);\n                >>"
                }
                P "            >>"
            }
            # internal energy: one group per condition, or one without where the arc has one state
            foreach g [expr {[llength $groups] > 1 ? [lrange $groups 0 end-1] : $groups}] {
                lassign $g gt when tabs
                P "            internal_power () <<\n                related_pin : \"$p\";\n                related_pg_pin : VPWR;"
                if {$when ne ""} { P "                when : \"$when\";" }
                foreach k {rise_power fall_power} {
                    if {![dict exists $tabs $k]} continue
                    P "                $k (energy_x$drive) <<\n                    values ([vals [dict get $tabs $k]]);\n                >>"
                }
                P "            >>"
            }
        }
    }
    P "        >>"
    }
    P "    >>"
}
P ">>"
close $o
file rename -force $out.tmp $out
