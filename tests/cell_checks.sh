#!/bin/bash
# tests/cell_checks.sh <cell> <build> <testdir> [<cdl>] : per-cell checks, one result line each
#   (<cdl>: the CDL LVS compares with, default the library's; the pending cells have their own)
#   magic_drc  Magic drc(full) with the cell alone between two tap cells (TAP|cell|TAP, unflipped and
#              mirrored, every cell whatever its width): zero errors, or the errors a row of
#              docs/unmet.md lists exactly (tests/drc_listed.sh)
#   klayout_drc  the kit deck (feol, beol, offgrid) on the same TAP|cell|TAP rows (signoff/array_gds.py
#              tapped, from the cell's GDS): zero errors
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
  v=$(bash tests/drc_listed.sh docs/unmet.md $W/magic.txt $c)
  rec magic_drc "${v%%|*}" "${v#*|}"
else rec magic_drc FAIL "no DRC report (see $W/drc.log)"; fi
# KLayout, the kit's deck, on the same arrangement (TAP|cell|TAP and mirrored)
TAPC=$(ls $B/gds/*__tap_1.gds 2>/dev/null | head -1); TAPC=$(basename "$TAPC" .gds)
klayout -b -r signoff/array_gds.py -rd gdsdir=$B/gds -rd "cells=$c $TAPC" -rd mode=tapped -rd out=$W/tapped.gds \
  > $W/tapped_gds.log 2>&1 \
  && bash signoff/klayout_drc.sh $W/tapped.gds ovtac_array $W/kl.lyrdb > $W/kl.log 2>&1
rc=$?; msg=$(tail -1 $W/kl.log 2>/dev/null)
[ -s $W/tapped.gds ] || msg="no TAP|cell|TAP layout (see $W/tapped_gds.log)"
[ $rc = 0 ] && msg="$msg (TAP|cell|TAP, unflipped and mirrored)"
[ $rc = 0 ] && rec klayout_drc PASS "$msg" || rec klayout_drc FAIL "$msg"
# extraction + LVS
bash gen/extract.sh $B/mag $B/ext lvs $c > $W/ext.log 2>&1
msg=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $CDL $c $W/lvs.txt 2>&1); rc=$?
[ $rc = 0 ] && rec lvs PASS "$msg" || rec lvs FAIL "$msg"
exit 0
