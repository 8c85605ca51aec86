# sta -exit -no_init macro/model.tcl — a Liberty timing model of a routed macro at one corner
# (OpenSTA write_timing_model) from its routed netlist, the library's Liberty and the block's SPEF.
# env: OV_LIB, OV_TOP, OV_NETLIST, OV_SDC, OV_SPEF, OV_OUT, OV_CORNER
read_liberty $::env(OV_LIB)
read_verilog $::env(OV_NETLIST)
link_design $::env(OV_TOP)
read_sdc $::env(OV_SDC)
read_spef $::env(OV_SPEF)
write_timing_model -library_name $::env(OV_TOP)__$::env(OV_CORNER) -cell_name $::env(OV_TOP) $::env(OV_OUT).tmp
file rename -force $::env(OV_OUT).tmp $::env(OV_OUT)
puts "MODEL $::env(OV_OUT)"
