#!/bin/sh
# gen/pins.sh <cell> <input|output> : the cell's pins of that direction, from gen/cells.tcl
cd "$(dirname "$0")/.." && tclsh <<T
source tech/template.tcl
proc ov_die {m} { puts stderr "ERROR: \$m"; exit 1 }
source gen/cells.tcl
set c [ov_short $1]
if {![dict exists \$::OV_CELLS \$c]} { ov_die "unknown cell $1" }
puts [join [ov_pins [dict get \$::OV_CELLS \$c] $2] " "]
T
