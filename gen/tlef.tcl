# tclsh gen/tlef.tcl <out.tlef> — the library's tech LEF: SITE and track pitches from the template
set ::OV(root) [file dirname [file dirname [file normalize [info script]]]]
source $::OV(root)/tech/template.tcl
source $::OV(root)/tech/layers.tcl
set out [lindex $argv 0]
set fh [open $out.tmp w]
puts $fh "# [tpl lib] tech LEF, written by gen/tlef.tcl from tech/template.tcl and tech/layers.tcl"
puts $fh "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
puts $fh "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\nMANUFACTURINGGRID 0.005 ;\n"
puts $fh "SITE [tpl site_name]\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [tpl site_w] BY [tpl cell_h] ;\nEND [tpl site_name]\n"
puts $fh "LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n\nLAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell\n"
set layers {}
foreach {n dir p o w s a r c e rules} $::TPL_LAYERS {
    dict set layers $n [list $dir [tpl_layer_val $p] [tpl_layer_val $o] $w $s $a $r $c $e]
}
set cuts [dict create]
foreach {c lo hi w s eb ea r} $::TPL_CUTS { dict set cuts $lo [list $c $hi $w $s $eb $ea $r] }
foreach {n dir p o w s a r c e rules} $::TPL_LAYERS {
    lassign [dict get $layers $n] dir p o w s a r c e
    puts $fh "LAYER $n\n  TYPE ROUTING ;\n  DIRECTION $dir ;\n  PITCH $p ;\n  OFFSET $o ;\n  WIDTH $w ;\n  MINWIDTH $w ;"
    if {[dict exists $::TPL_WIDESPACE $n]} {
        lassign [dict get $::TPL_WIDESPACE $n] ww ws
        puts $fh "  SPACINGTABLE\n    PARALLELRUNLENGTH 0\n    WIDTH 0 $s\n    WIDTH $ww $ws ;"
    } else {
        puts $fh "  SPACING $s ;"
    }
    if {[dict exists $::TPL_MINENCL $n]} { puts $fh "  MINENCLOSEDAREA [dict get $::TPL_MINENCL $n] ;" }
    puts $fh "  AREA $a ;\n  RESISTANCE RPERSQ $r ;\n  CAPACITANCE CPERSQDIST $c ;\n  EDGECAPACITANCE $e ;\nEND $n\n"
    if {[dict exists $cuts $n]} {
        lassign [dict get $cuts $n] c hi cw cs eb ea cr
        puts $fh "LAYER $c\n  TYPE CUT ;\n  WIDTH $cw ;\n  SPACING $cs ;\n  RESISTANCE $cr ;\nEND $c\n"
    }
}
# default vias: cut centred, enclosures as the rules ask (long side along the layer direction)
foreach {c lo hi w s eb ea r} $::TPL_CUTS {
    set h [expr {$w/2.0}]
    set vname [string toupper "${lo}_${hi}_via"]
    puts $fh "VIA $vname DEFAULT"
    foreach {lay enc} [list $lo $eb $c {0 0} $hi $ea] {
        lassign $enc a b
        set dir [lindex [dict get $layers [expr {$lay eq $c ? $lo : $lay}]] 0]
        if {$dir eq "HORIZONTAL"} { set ex $b; set ey $a } else { set ex $a; set ey $b }
        if {$lay eq $c} { set ex 0; set ey 0 }
        # on met3 and met4 a landing meets the layer's minimum area by itself, lengthened along the
        # layer's direction: OpenROAD's detailed router left a via2 and a via3 0.24 um apart as a
        # 0.196 um2 met3 island (m3.6, 0.24 um2) in three blocks and reported no violation
        if {$lay in {met3 met4}} {
            set amin [lindex [dict get $layers $lay] 5]
            set wx [expr {2*($h+$ex)}]; set wy [expr {2*($h+$ey)}]
            if {$wx*$wy < $amin} {
                set need [expr {ceil($amin / ($dir eq "HORIZONTAL" ? $wy : $wx) / 0.01) * 0.01}]
                if {$dir eq "HORIZONTAL"} { set ex [expr {$need/2.0 - $h}] } else { set ey [expr {$need/2.0 - $h}] }
            }
        }
        puts $fh "  LAYER $lay ;\n    RECT [format %.3f [expr {-$h-$ex}]] [format %.3f [expr {-$h-$ey}]] [format %.3f [expr {$h+$ex}]] [format %.3f [expr {$h+$ey}]] ;"
    }
    puts $fh "END $vname\n"
}
puts $fh "END LIBRARY"
close $fh
file rename -force $out.tmp $out
