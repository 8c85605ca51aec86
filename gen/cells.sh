#!/bin/sh
# print the library's cell names (full names), from gen/cells.tcl; "gen/cells.sh pending": the cells
# drawn and checked but not yet in the library's views
cd "$(dirname "$0")/.." && OV_WHICH=${1:-library} tclsh <<'T'
source tech/template.tcl
proc ov_die {m} { puts stderr "ERROR: $m"; exit 1 }
source gen/cells.tcl
puts [join [lmap c [expr {$env(OV_WHICH) eq "pending" ? [ov_pending] : [ov_cellnames]}] {ov_full $c}] " "]
T
