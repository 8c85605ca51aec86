#!/bin/bash
# batch
# a Liberty delay halved (item <cell>@<corner>): the table entry the cell's re-simulation check
# looks at, at that corner (the grid point of its arc in make test's plan, tests/resim.tcl), in a
# copy of the corner's Liberty; the check against the same simulated values (make test's own run,
# $T/resim) must fail that cell's arc
source "$(dirname "$0")/common.sh"
P=$T/resim/plan.txt
for it in "${ITEMS[@]}"; do
  item "$it"; c=${DES%@*}; k=${DES#*@}
  read -r _ _ _ key table _ _ i j _ <<< "$(awk -v c=$c -v k=$k '$1==c && $2==k && $3=="arc" && $10=="grid"' $P 2>/dev/null)"
  [ -n "$table" ] || { fail $DES "no arc of $c at $k in $P"; continue; }
  tclsh > $D/halve.log 2>&1 <<TCL
# deliberate test bug (tests/damage/liberty_delay.sh), in a copy of the Liberty only
set fh [open lib/ovtac_hv__$k.lib]; set txt [read \$fh]; close \$fh
lassign [split "$key" >] pin out
set a [string first "cell ($c)" \$txt]
if {\$out ne ""} { set a [string first "pin (\$out)" \$txt \$a] }
set a [string first "related_pin : \"\$pin\"" \$txt \$a]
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
puts "halved $table of $key \[$i,$j\]: \$old"
TCL
  l=$(tclsh tests/resim.tcl check $D/halved.lib $T/resim $k $c | grep "^RESIM $c ")
  if [[ "$l" == "RESIM $c $k FAIL "* ]] && ! cmp -s $D/halved.lib lib/ovtac_hv__$k.lib; then
    pass $DES "$(tail -1 $D/halve.log); caught by the re-simulation check: ${l#RESIM $c $k FAIL }"
  else fail $DES "$(tail -1 $D/halve.log); the re-simulation check did not catch it: $l"; fi
  rm -f $D/halved.lib
done
