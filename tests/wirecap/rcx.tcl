# openroad -exit -no_init tests/wirecap/rcx.tcl — OpenRCX on a DEF, the way blocks/flow.tcl calls it.
# env: WC_TLEF, WC_LEF (cell LEF, may be empty), WC_DEF, WC_RULES, WC_SPEF, WC_OPTS (extra options of
# extract_parasitics, e.g. "-cc_model 12" or "-skip_over_cell"; default none)
read_lef $::env(WC_TLEF)
if {[info exists ::env(WC_LEF)] && $::env(WC_LEF) ne ""} { read_lef -library $::env(WC_LEF) }
read_def $::env(WC_DEF)
define_process_corner -ext_model_index 0 X
set opts [expr {[info exists ::env(WC_OPTS)] ? $::env(WC_OPTS) : ""}]
extract_parasitics -ext_model_file $::env(WC_RULES) -lef_res {*}$opts
write_spef $::env(WC_SPEF)
