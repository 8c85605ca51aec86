# tclsh char/delay_svg.tcl <chardir> <cell> <out.svg>
# Delay versus load of one logic cell for its datasheet, from the characterization runs
# (<chardir>/<cell>.<corner>.char, char/cellchar.tcl): one panel per corner (tt, ss, same axes),
# one curve per arc and output edge (cell_rise, cell_fall: 50 %-50 % delay) at the middle input
# transition of the table, x = load pF, y = delay ns. Fixed number formatting, so the same runs
# give the same bytes.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv chardir cell out
set corners {tt_025C_3v30 ss_125C_3v00}
set def [dict get $::OV_CELLS [ov_short $cell]]
set outpin [lindex [ov_pins $def output] 0]
set ch {}
foreach k $corners {
    set fh [open $chardir/$cell.$k.char]; dict set ch $k [read $fh]; close $fh
}
set slews [dict get $ch tt_025C_3v30 slews]
set mid [expr {[llength $slews] / 2}]
set slew [lindex $slews $mid]
# curves: corner -> list of {label colour edge xs ys}
set colours {#1f5fbf #d04010 #208020 #9030a0 #a08000 #108090}
set xmax 0; set ymax 0
set curves {}
foreach k $corners {
    set C [dict get $ch $k]
    if {[lindex [dict get $C slews] $mid] != $slew} { ov_die "$cell: tt and ss have different input transitions" }
    set loads [dict get $C loads]
    set i 0
    dict for {pin a} [dict get $C arcs] {
        foreach {t edge} {cell_rise rise cell_fall fall} {
            if {![dict exists $a $t]} continue
            set ys [lindex [dict get $a $t] $mid]
            foreach x $loads y $ys { set xmax [expr {max($xmax,$x)}]; set ymax [expr {max($ymax,$y)}] }
            set ao [expr {[dict exists $a out] ? [dict get $a out] : $outpin}]
            dict lappend curves $k [list "[lindex [split $pin >] 0] \u2192 $ao, output $edge" [lindex $colours [expr {$i % [llength $colours]}]] $edge $loads $ys]
        }
        incr i
    }
}
# axis ticks: steps of 1, 2 or 5 times a power of ten, at most 6 intervals, from 0
proc ticks {max} {
    set raw [expr {$max / 6.0}]
    set p [expr {10.0 ** floor(log10($raw))}]
    foreach m {1 2 5 10} { if {$m * $p >= $raw} { set step [expr {$m * $p}]; break } }
    set n [expr {int(ceil($max / $step - 1e-9))}]
    set dec [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set l {}
    for {set i 0} {$i <= $n} {incr i} { lappend l [format %.${dec}f [expr {$i * $step}]] }
    return $l
}
set xt [ticks $xmax]; set yt [ticks $ymax]
set X1 [lindex $xt end]; set Y1 [lindex $yt end]
proc n {v} { return [format %.1f $v] }
# geometry (SVG units = px): two panels side by side, legend below
set pw 260; set ph 180; set ml 52; set mr 16; set mt 28; set mb 40
set W [expr {2 * ($ml + $pw + $mr)}]
set na [llength [dict get $curves tt_025C_3v30]]
set lrows [expr {($na + 1) / 2}]
set H [expr {$mt + $ph + $mb + 18 * $lrows + 12}]
set o {}
lappend o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"DejaVu Sans,Arial,sans-serif\" font-size=\"11\">"
lappend o "<title>$cell delay versus load at input transition $slew ns (tt and ss)</title>"
lappend o "<rect x=\"0\" y=\"0\" width=\"$W\" height=\"$H\" fill=\"#ffffff\"/>"
set p 0
foreach k $corners {
    set x0 [expr {$p * ($ml + $pw + $mr) + $ml}]; set y0 [expr {$mt + $ph}]
    set fx [list apply {{x0 pw X1 x} { expr {$x0 + $pw * $x / $X1} }} $x0 $pw $X1]
    set fy [list apply {{y0 ph Y1 y} { expr {$y0 - $ph * $y / $Y1} }} $y0 $ph $Y1]
    lappend o "<text x=\"[n [expr {$x0 + $pw / 2.0}]]\" y=\"18\" text-anchor=\"middle\" font-weight=\"bold\">$k, input transition $slew ns</text>"
    # grid and ticks
    lappend o "<g stroke=\"#d0d0d0\" stroke-width=\"1\">"
    foreach t $xt { set x [{*}$fx $t]; lappend o "<line x1=\"[n $x]\" y1=\"[n $mt]\" x2=\"[n $x]\" y2=\"[n $y0]\"/>" }
    foreach t $yt { set y [{*}$fy $t]; lappend o "<line x1=\"[n $x0]\" y1=\"[n $y]\" x2=\"[n [expr {$x0 + $pw}]]\" y2=\"[n $y]\"/>" }
    lappend o "</g>"
    lappend o "<rect x=\"[n $x0]\" y=\"[n $mt]\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"#000000\" stroke-width=\"1\"/>"
    lappend o "<g text-anchor=\"middle\">"
    foreach t $xt { lappend o "<text x=\"[n [{*}$fx $t]]\" y=\"[n [expr {$y0 + 14}]]\">$t</text>" }
    lappend o "<text x=\"[n [expr {$x0 + $pw / 2.0}]]\" y=\"[n [expr {$y0 + 30}]]\">load (pF)</text>"
    lappend o "</g>"
    lappend o "<g text-anchor=\"end\">"
    foreach t $yt { lappend o "<text x=\"[n [expr {$x0 - 4}]]\" y=\"[n [expr {[{*}$fy $t] + 4}]]\">$t</text>" }
    lappend o "</g>"
    set yl [expr {$mt + $ph / 2.0}]
    lappend o "<text x=\"[n [expr {$x0 - 38}]]\" y=\"[n $yl]\" text-anchor=\"middle\" transform=\"rotate(-90 [n [expr {$x0 - 38}]] [n $yl])\">delay (ns)</text>"
    # curves: rise solid with circles, fall dashed with squares
    foreach c [dict get $curves $k] {
        lassign $c label col edge xs ys
        set pts [join [lmap x $xs y $ys { string cat [n [{*}$fx $x]] , [n [{*}$fy $y]] }] " "]
        set dash [expr {$edge eq "fall" ? " stroke-dasharray=\"5 3\"" : ""}]
        lappend o "<polyline points=\"$pts\" fill=\"none\" stroke=\"$col\" stroke-width=\"1.5\"$dash/>"
        lappend o "<g fill=\"$col\">"
        foreach x $xs y $ys {
            set px [{*}$fx $x]; set py [{*}$fy $y]
            if {$edge eq "rise"} { lappend o "<circle cx=\"[n $px]\" cy=\"[n $py]\" r=\"2.5\"/>"
            } else { lappend o "<rect x=\"[n [expr {$px - 2.5}]]\" y=\"[n [expr {$py - 2.5}]]\" width=\"5\" height=\"5\"/>" }
        }
        lappend o "</g>"
    }
    incr p
}
# legend (same curves in both panels)
set i 0
foreach c [dict get $curves tt_025C_3v30] {
    lassign $c label col edge
    set lx [expr {$ml + ($i % 2) * ($ml + $pw + $mr)}]
    set ly [expr {$mt + $ph + $mb + 12 + 18 * ($i / 2)}]
    set dash [expr {$edge eq "fall" ? " stroke-dasharray=\"5 3\"" : ""}]
    lappend o "<line x1=\"$lx\" y1=\"$ly\" x2=\"[expr {$lx + 28}]\" y2=\"$ly\" stroke=\"$col\" stroke-width=\"1.5\"$dash/>"
    if {$edge eq "rise"} { lappend o "<circle cx=\"[expr {$lx + 14}]\" cy=\"$ly\" r=\"2.5\" fill=\"$col\"/>"
    } else { lappend o "<rect x=\"[n [expr {$lx + 11.5}]]\" y=\"[n [expr {$ly - 2.5}]]\" width=\"5\" height=\"5\" fill=\"$col\"/>" }
    lappend o "<text x=\"[expr {$lx + 36}]\" y=\"[expr {$ly + 4}]\">$label</text>"
    incr i
}
lappend o "</svg>"
set fh [open $out.tmp w]; fconfigure $fh -encoding utf-8; puts $fh [join $o \n]; close $fh
file rename -force $out.tmp $out
