#!/bin/bash
# a Liberty delay halved: the table entry the re-simulation check picks for a seeded cell, in a
# copy of the tt Liberty; the re-simulation must fail on that arc
source "$(dirname "$0")/common.sh"
c=$(pick "${INS[@]}"); sd=$RANDOM; k=tt_025C_3v30
read -r _ pin table i j out <<< "$(OV_RESIM_CHOICE=1 tclsh tests/resim.tcl lib/ovtac_hv__$k.lib $B/ext $D/resim $k $c $sd)"
tclsh > $D/halve.log 2>&1 <<TCL
set fh [open lib/ovtac_hv__$k.lib]; set txt [read \$fh]; close \$fh
set a [string first "cell ($c)" \$txt]
set a [string first "pin ($out)" \$txt \$a]
set a [string first "related_pin : \"$pin\"" \$txt \$a]
set a [string first "$table (" \$txt \$a]
set a [string first "values (" \$txt \$a]
set e [string first ")" \$txt \$a]
set rows [regexp -all -inline -indices {"[^"]*"} [string range \$txt \$a \$e]]
lassign [lindex \$rows $i] r0 r1
set row [string range \$txt [expr {\$a+\$r0+1}] [expr {\$a+\$r1-1}]]
set vals [split \$row ,]
set old [string trim [lindex \$vals $j]]
lset vals $j " [format %.4g [expr {\$old/2.0}]]"
if {$j == 0} { lset vals 0 [string trim [lindex \$vals 0]] }
set txt [string replace \$txt [expr {\$a+\$r0+1}] [expr {\$a+\$r1-1}] [join \$vals ,]]
set fh [open $D/halved.lib w]; puts -nonewline \$fh \$txt; close \$fh
puts "halved $c $pin $table \[$i,$j\]: \$old"
TCL
l=$(OMP_NUM_THREADS=1 tclsh tests/resim.tcl $D/halved.lib $B/ext $D/resim $k $c $sd)
if [[ "$l" == *" FAIL "* ]] && ! cmp -s $D/halved.lib lib/ovtac_hv__$k.lib; then
  pass $c "$(tail -1 $D/halve.log); caught by re-simulation: ${l#RESIM $c FAIL }"
else fail $c "$(tail -1 $D/halve.log); re-simulation did not catch it: $l"; fi
