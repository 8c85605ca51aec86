# tclsh char/sep_check.tcl <out.txt> <char files...>
# How well a separable cell's 17 simulated points (sep_fill, char/corners.tcl) rebuild its full
# 7 x 7 tables. The .char files are simulations of every grid point of one cell (cellchar.tcl with
# OV_CHAR_FULL=1, or with OV_CHAR_POINTS row by row: the files are merged by (slew, load)), at one
# or more corners. For each corner and table kind: the worst relative error of the rebuilt table
# over the 32 points it did not simulate (delays and transitions), and for the energies the worst
# error over the table's largest magnitude (they cross zero). Writes <out.txt>.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
set files [lassign $argv out]
if {![llength $files]} { ov_die "usage: tclsh char/sep_check.tcl <out.txt> <char files...>" }
array set G {}
set cells {}; set corners {}
foreach f $files {
    if {![file readable $f]} { ov_die "no characterization file $f" }
    set fh [open $f]; set d [read $fh]; close $fh
    set cell [dict get $d cell]; set corner [dict get $d corner]
    if {$cell ni $cells} { lappend cells $cell }
    if {$corner ni $corners} { lappend corners $corner }
    set sl [dict get $d slews]; set ld [dict get $d loads]
    dict for {arc ad} [dict get $d arcs] {
        foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            if {![dict exists $ad $key]} continue
            set T [dict get $ad $key]
            set pts [expr {[llength [lindex $T 0]] == 1 && [llength $sl] == [llength $ld] && [llength $T] == [llength $sl]}]
            for {set i 0} {$i < [llength $T]} {incr i} {
                for {set j 0} {$j < [llength [lindex $T $i]]} {incr j} {
                    set s [lindex $sl $i]; set l [lindex $ld [expr {$pts ? $i : $j}]]
                    set G($cell,$corner,$arc,$key,[expr {$s}],[expr {$l}]) [lindex $T $i $j]
                }
            }
        }
    }
}
set out_lines {}
foreach cell [lsort $cells] {
set drive [regsub {^.*_} [ov_short $cell] ""]
set slews [char_slews]; set loads [char_loads $drive]
set n [llength $slews]; set m [llength $loads]
set lines {}
if {![llength $out_lines]} {
    set out_lines [list "# Separable cells: their tables rebuilt from the 17 points of char/corners.tcl (sep_simulated, sep_fill) against" \
        "# every point simulated (char/sep_check.tcl on char/cellchar.tcl runs of the whole grid: R+C extraction, the Liberty's" \
        "# bench). Worst over the 32 points not simulated and every arc: delays and transitions relative to the simulated" \
        "# value, energies relative to the table's largest magnitude (they cross zero)." ""]
}
lappend lines "$cell" "corner        cell_rise  cell_fall  rise_transition  fall_transition  rise_power  fall_power  worst point"
set worst 0
foreach corner [lsort $corners] {
    if {![llength [array names G $cell,$corner,*]]} continue
    set row [format %-13s $corner]
    set wp ""; set wv 0
    foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} w {11 11 17 17 12 12} {
        set e 0; set any 0
        foreach k [lsort -unique [lmap x [array names G $cell,$corner,*,$key,*] { lindex [split $x ,] 2 }]] {
            set full {}; set blank {}
            for {set i 0} {$i < $n} {incr i} {
                set fr {}; set br {}
                for {set j 0} {$j < $m} {incr j} {
                    set idx $cell,$corner,$k,$key,[expr {[lindex $slews $i]}],[expr {[lindex $loads $j]}]
                    if {![info exists G($idx)]} { ov_die "$cell $corner $k $key: no simulated point at slew [lindex $slews $i] load [lindex $loads $j]" }
                    lappend fr $G($idx)
                    lappend br [expr {[sep_simulated $i $j $n $m] ? $G($idx) : ""}]
                }
                lappend full $fr; lappend blank $br
            }
            set rb [sep_fill $blank $slews $loads]
            set big [tcl::mathfunc::max {*}[lmap x [concat {*}$full] { expr {abs($x)} }]]
            for {set i 0} {$i < $n} {incr i} {
                for {set j 0} {$j < $m} {incr j} {
                    if {[sep_simulated $i $j $n $m]} continue
                    set a [lindex $full $i $j]; set b [lindex $rb $i $j]
                    set r [expr {[string match *power $key] ? abs($b - $a) / $big : abs($b - $a) / abs($a)}]
                    set any 1
                    if {$r > $e} { set e $r }
                    if {![string match *power $key] && $r > $wv} { set wv $r; set wp "$k $key slew [lindex $slews $i] load [lindex $loads $j]: [format %.4g $a] / [format %.4g $b] ns" }
                }
            }
        }
        append row [format " %${w}s" [expr {$any ? [format %.2f%% [expr {100*$e}]] : "-"}]]
    }
    if {$wv > $worst} { set worst $wv }
    lappend lines "$row  $wp"
}
lappend lines "worst delay or transition: [format %.2f [expr {100*$worst}]] %" ""
set out_lines [concat $out_lines $lines]
}
set lines $out_lines
set fh [open $out.tmp w]; puts $fh [join $lines \n]; close $fh
file rename -force $out.tmp $out
puts [join $lines \n]
