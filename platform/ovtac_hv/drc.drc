# KLAYOUT_DRC_FILE of the platform (OpenROAD-flow-scripts `make drc`: klayout -rd in_gds=<gds>
# -rd report_file=<lyrdb> -r drc.drc). Runs the kit's deck $PDK_ROOT/$PDK/libs.tech/klayout/drc/
# sky130A_mr.drc, read at run time, with the options signoff/klayout_drc.sh gives it: feol, beol and
# offgrid on, floating_met and seal off.
deck = File.join(ENV["PDK_ROOT"] || "/opt/pdk", ENV["PDK"] || "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
File.readable?(deck) || raise("kit KLayout deck #{deck} not found (set PDK_ROOT)")
$input = $in_gds
$report = $report_file
$feol = "true"
$beol = "true"
$offgrid = "true"
$floating_met = "false"
$seal = "false"
$thr = ENV["NUM_CORES"] || "1"
# (read as UTF-8 whatever the caller's locale: the deck holds UTF-8 characters, and under a POSIX locale
# Ruby read it as US-ASCII and stopped: "invalid multibyte char")
instance_eval(File.read(deck, encoding: "UTF-8"), deck)
