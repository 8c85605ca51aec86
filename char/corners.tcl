# Characterization corners: name {model-section temperature-C supply-V}
# Models: libs.tech/combined/sky130.lib.spice (stated in each Liberty file).
set ::OV_CORNERS {
    tt_025C_3v30 {tt 25 3.3}
    ss_125C_3v00 {ss 125 3.0}
    ff_n40C_3v60 {ff -40 3.6}
}
# input slews (ns, 20-80 %) and output loads (pF, scaled by drive): 7 x 7. Range from the routed
# blocks (OpenSTA with their SPEF at ss): input transitions up to 0.61 ns (allcells, allcells_x6),
# net loads from 0.3 fF to 40 fF (one 200 fF port net in allcells_x6); the tables reach 0.75 ns
# (23 % over 0.61 ns) and 60 fF x drive. Not 1.0 ns: at ff a fast cell's fall delay at a slow
# input and a light load shrinks towards zero and below (inv_2, 0.4 fF: 12 ps at 0.62 ns, -11 ps
# at 1.0 ns), which no 7-point index interpolates within 5 % (the former 1.0 ns grid: 21 % there).
# Points: nearly geometric (ratio ~1.8 in slew, ~2.2 in load), chosen on a simulated 20 x 20
# log-spaced grid (0.01-1.0 ns x 0.2-60 fF per drive) of inv_1/2/4, buf_4, ao21_4, c2_4 at ff, tt
# and ss: worst bilinear error at 8 x 8 points per interval 3.6 % for delays (inv_2 cell_fall, ff,
# 0.6 ns), 3.7 % for transitions once the bench's time-step jitter (up to ~5 % on 12-20 ps
# transitions at ff) is smoothed out; the random-point check (then tests/resim_random.tcl), 16 runs of 50 points: worst 2.9 %.
proc char_slews {} { return {0.02 0.037 0.067 0.12 0.22 0.41 0.75} }
proc char_loads {drive} { return [lmap l {0.0005 0.001 0.0024 0.0055 0.012 0.027 0.06} { expr {$l*$drive} }] }

# Separable tables (cells of key "table separable", gen/cells.tcl: every arc runs through a
# C-element core or a logic stage before the output stage, so the input's slew acts on the first
# stages and the load on the last). Simulated: the middle row and column of the grid and its four
# corners (17 of 49 points). Any other point is the row's value plus the column's, less the middle
# point's, plus the nearest corner's remainder scaled bilinearly from the middle lines. Against every
# point simulated (docs/separable.txt, char/sep_check.tcl, three corners) this rebuilt every delay and
# transition of the C-element cells within 2.70 % (cd2_1 at ff) and of eofa_2 within 3.96 % (E3->COUT1
# at tt); eofa_1 would be 4.92 % off (E0->COUT0 at ff), the two-stage AND-OR cells 4.5 % and the
# inverters 22 %, so they keep the whole grid.
proc sep_simulated {i j n m} {
    set i0 [expr {$n / 2}]; set j0 [expr {$m / 2}]
    return [expr {$i == $i0 || $j == $j0 || ($i in [list 0 [expr {$n - 1}]] && $j in [list 0 [expr {$m - 1}]])}]
}
# T: a table (rows = slews, columns = loads) with "" at the points not simulated
proc sep_fill {T slews loads} {
    set i0 [expr {[llength $slews] / 2}]; set j0 [expr {[llength $loads] / 2}]
    set ie [expr {[llength $slews] - 1}]; set je [expr {[llength $loads] - 1}]
    set r {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set v [lindex $T $i $j]
            if {$v eq ""} {
                set v [expr {[lindex $T $i $j0] + [lindex $T $i0 $j] - [lindex $T $i0 $j0]}]
                set ic [expr {$i < $i0 ? 0 : $ie}]; set jc [expr {$j < $j0 ? 0 : $je}]
                set rc [expr {[lindex $T $ic $jc] - ([lindex $T $ic $j0] + [lindex $T $i0 $jc] - [lindex $T $i0 $j0])}]
                set v [expr {$v + $rc * ([lindex $slews $i] - [lindex $slews $i0]) / ([lindex $slews $ic] - [lindex $slews $i0])
                                      * ([lindex $loads $j] - [lindex $loads $j0]) / ([lindex $loads $jc] - [lindex $loads $j0])}]
            }
            lappend row $v
        }
        lappend r $row
    }
    return $r
}

# the greatest value at every point of several tables of one shape (an arc's side states: its table
# without a condition, char/cellchar.tcl and char/liberty.tcl)
proc tabmax {ts} {
    set r [lindex $ts 0]
    foreach t [lrange $ts 1 end] { set r [lmap ra $r rb $t { lmap x $ra y $rb { expr {max($x, $y)} } }] }
    return $r
}

# The models of one corner for ngspice: the lines of section <model> of the kit's
# libs.tech/combined/sky130.lib.spice that the thick-oxide fets need (its .param lines and the
# continuous parameter, global and fet model files, by absolute path), without the bipolar, diode,
# resistor, capacitor and legacy discrete models it also loads. Reading the whole section took 6 s
# of every ngspice process; these files 0.1 s, and the g5v0d10v5 subcircuits are the same
# (continuous/models_fet.spice defines them; the other files do not name them), so the results are
# identical to the digit (checked on a cell's characterization with either header).
proc spice_lib {model} {
    set dir $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set f $dir/sky130.lib.spice
    if {![file readable $f]} { ov_die "no model library $f (set PDK_ROOT)" }
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set out {}; set in 0; set found 0
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase "^\\.lib\\s+$model\$" $t]} { set in 1; set found 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.endl} $t]} break
        if {[regexp -nocase {^\.param\s} $t]} { lappend out $t }
        if {[regexp -nocase {^\.include\s+"?(continuous/(parameters_\w+|models_global|models_fet)\.spice)"?$} $t -> p]} { lappend out ".include $dir/$p" }
    }
    if {!$found || ![llength [lsearch -all -inline $out "*models_fet.spice"]]} { ov_die "section '$model' of $f has no fet models (a corner of that library: tt, ss, ff, ...)" }
    return [join $out \n]
}
# The header of a characterization deck: the corner's models (spice_lib), its temperature and the
# cell's extracted netlist <netf> (char/cellchar.tcl, char/leakage.tcl)
proc char_head {cell corner netf} {
    lassign [dict get $::OV_CORNERS $corner] model T V
    return "* $cell at $corner ($model, $T C, $V V)\n.options klu\n[spice_lib $model]\n.temp $T\n.include [file normalize $netf]"
}
# The leakage bench's gmin (S, ngspice's option gmin; char/leakage.tcl). The leakage it gives must not
# move by more than the specification's leak_rel or leak_abs when gmin is lowered leak_gmin_drop
# times (tech/spec.tcl; tests/leaksim.tcl simulates at that gmin)
set ::OV_LEAK_GMIN 1e-15
