# openroad -exit -no_init macro/views.tcl — the views of a routed macro for a top level:
# its LEF abstract (pins on met2/met3, obstructions over the rest) from the block's database.
# env: OV_ODB (the routed block), OV_LEF (out)
read_db $::env(OV_ODB)
write_abstract_lef -bloat_occupied_layers $::env(OV_LEF).tmp
file rename -force $::env(OV_LEF).tmp $::env(OV_LEF)
