#!/bin/bash
# tests/cell_checks.sh <cell> <build> <testdir> [<cdl>] : per-cell checks, one result line each
#   (<cdl>: the CDL LVS compares with, default the library's; the pending cells have their own)
#   magic_drc  Magic drc(full) with the cell between two tap cells: zero errors
#   klayout_drc  the kit deck (feol, beol, offgrid) on the cell's own GDS: zero errors
#   lvs        Magic extraction against the CDL from topologies/: match, no property errors
c=$1; B=$2; T=$3; CDL=${4:-$B/lib/ovtac_hv.cdl}
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
R=$T/res/$c.res; : > $R
rec() { echo "$1|$c|$2|$3" >> $R; }
# Magic full DRC, TAP|cell|TAP
$MAGIC gen/drc.tcl $B/mag $T/drc/$c.magic.txt tapped $c > $T/log/$c.drc.log 2>&1
if [ -s $T/drc/$c.magic.txt ]; then
  n=$(awk -v c=$c '$1==c{print $2}' $T/drc/$c.magic.txt)
  if [ "$n" = 0 ]; then rec magic_drc PASS "0 errors"; else rec magic_drc FAIL "$n errors: $(sed -n 2,3p $T/drc/$c.magic.txt | tr -s ' ' | tr '\n' ';')"; fi
else rec magic_drc FAIL "no DRC report (see $T/log/$c.drc.log)"; fi
# KLayout, the kit's deck
bash tests/klayout_drc.sh $B/gds/$c.gds $c $T/drc/$c.lyrdb > $T/log/$c.kl.log 2>&1
rc=$?; msg=$(tail -1 $T/log/$c.kl.log)
[ $rc = 0 ] && rec klayout_drc PASS "$msg" || rec klayout_drc FAIL "$msg"
# extraction + LVS
bash gen/extract.sh $B/mag $B/ext lvs $c > $T/log/$c.ext.log 2>&1
msg=$(bash tests/lvs.sh $B/ext/$c.lvs.spice $CDL $c $T/lvs/$c.txt 2>&1); rc=$?
[ $rc = 0 ] && rec lvs PASS "$msg" || rec lvs FAIL "$msg"
exit 0
