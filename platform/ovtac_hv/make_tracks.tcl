# Routing tracks from the template (li1/met1 = the cell grid) and tech/layers.tcl (upper layers)
source [file join [file dirname [file normalize [info script]]] tech.tcl]
foreach {n dir p o w s a r c e rules} $::TPL_LAYERS {
    set p [tpl_layer_val $p]; set o [tpl_layer_val $o]
    make_tracks $n -x_offset $o -x_pitch $p -y_offset $o -y_pitch $p
}
