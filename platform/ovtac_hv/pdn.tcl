# Power: VPWR/VGND on the cells' met1 rails (template rail width), met4 straps, met4 pins.
source [file join [file dirname [file normalize [info script]]] tech.tcl]
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width [tpl rail_w] -followpins
add_pdn_stripe -grid grid -layer met4 -width $::env(PDN_STRAP_W) -pitch $::env(PDN_STRAP_PITCH) \
    -offset [expr {$::env(PDN_STRAP_PITCH) / 4.0}]
add_pdn_connect -grid grid -layers {met1 met4}
