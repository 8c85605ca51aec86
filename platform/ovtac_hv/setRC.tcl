# Wire RC per unit length of a minimum-width wire, from the sheet figures in tech/layers.tcl
# (ohm/um = Rsq / w; pF/um = Carea * w + 2 * Cedge); vias from the per-cut resistance.
source [file join [file dirname [file normalize [info script]]] tech.tcl]
foreach {n dir p o w s a r c e rules} $::TPL_LAYERS {
    set_layer_rc -layer $n -resistance [expr {$r / $w / 1000.0}] -capacitance [expr {$c * $w + 2 * $e}]
}
foreach {cut lo hi w s eb ea r} $::TPL_CUTS {
    set_layer_rc -via $cut -resistance [expr {$r / 1000.0}]
}
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
