#!/bin/bash
# tests/cell_checks.sh <cell> <build> <testdir> [<cdl>] : per-cell checks, one result line each
#   (<cdl>: the CDL LVS compares with, default the library's; the pending cells have their own)
#   magic_drc  Magic drc(full) with the cell between two tap cells: zero errors
#   klayout_drc  the kit deck (feol, beol, offgrid) on the cell's own GDS: zero errors
#   lvs        Magic extraction against the CDL from topologies/: match, no property errors
#   (everything it writes goes to its own folder <testdir>/cells/<cell>/, its result lines to
#   <cell>.res there; the extraction to <build>/ext as make does)
c=$1; B=$2; T=$3; CDL=${4:-$B/lib/ovtac_hv.cdl}
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
W=$T/cells/$c; rm -rf $W; mkdir -p $W
R=$W/$c.res; : > $R
rec() { echo "$1|$c|$2|$3" >> $R; }
# Magic full DRC, TAP|cell|TAP
$MAGIC signoff/drc.tcl $B/mag $W/magic.txt tapped $c > $W/drc.log 2>&1
if [ -s $W/magic.txt ]; then
  n=$(awk -v c=$c '$1==c{print $2}' $W/magic.txt)
  if [ "$n" = 0 ]; then rec magic_drc PASS "0 errors"; else rec magic_drc FAIL "$n errors: $(sed -n 2,3p $W/magic.txt | tr -s ' ' | tr '\n' ';')"; fi
else rec magic_drc FAIL "no DRC report (see $W/drc.log)"; fi
# KLayout, the kit's deck
bash signoff/klayout_drc.sh $B/gds/$c.gds $c $W/kl.lyrdb > $W/kl.log 2>&1
rc=$?; msg=$(tail -1 $W/kl.log)
[ $rc = 0 ] && rec klayout_drc PASS "$msg" || rec klayout_drc FAIL "$msg"
# extraction + LVS
bash gen/extract.sh $B/mag $B/ext lvs $c > $W/ext.log 2>&1
msg=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $CDL $c $W/lvs.txt 2>&1); rc=$?
[ $rc = 0 ] && rec lvs PASS "$msg" || rec lvs FAIL "$msg"
exit 0
