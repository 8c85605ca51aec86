#!/bin/sh
# print the library's cell names (full names), from gen/cells.tcl
cd "$(dirname "$0")/.." && tclsh <<'T'
source tech/template.tcl
proc ov_die {m} { puts stderr "ERROR: $m"; exit 1 }
source gen/cells.tcl
puts [join [lmap c [ov_cellnames] {ov_full $c}] " "]
T
