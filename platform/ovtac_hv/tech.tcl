# Sourced by the platform's Tcl (make_tracks, tapcell, pdn, setRC): the template (tpl) and layer
# tables (TPL_LAYERS, TPL_CUTS) of the repository's tech/, found from this file's own location,
# so that OpenROAD-flow-scripts can source the platform's Tcl with nothing loaded before.
set ovtac_tech [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech]
if {[info procs tpl] eq ""} { source [file join $ovtac_tech template.tcl] }
if {![info exists ::TPL_LAYERS]} { source [file join $ovtac_tech layers.tcl] }
unset ovtac_tech
