#!/bin/bash
# stage: per-cell DRC, KLayout, LVS
# per-cell: yes
# Every cell: Magic drc(full) between two taps, the kit's KLayout deck, LVS against the CDL
# (tests/cell_checks.sh, results in $T/cells/<cell>/); the cells drawn but not yet in the library's
# views (gen/cells.sh pending) the same, against their own CDL. The adder cells (EOFA): the adder's
# function bench on the extraction with parasitics at tt and ss: every valid code, E before CIN and
# CIN before E, early reset, one product term of equations (1)-(4) per code (tests/eofa.tcl).
source "$(dirname "$0")/common.sh"
printf '%s\n' $CELLS | xargs -P $NP -I{} bash tests/cell_checks.sh {} $B $T
for c in $PENDING; do bash tests/cell_checks.sh $c $B $T $B/pending/ovtac_hv_pending.cdl & done; wait
ADDERS=$(printf '%s\n' $CELLS $PENDING | grep '__eofa_' | tr '\n' ' ')
if [ -n "$ADDERS" ]; then
  bash gen/extract.sh $B/mag $B/ext pex $ADDERS > $T/log/pex_adders.log 2>&1
  tclsh tests/eofa.tcl $B/ext $T/eofa tt $ADDERS > $T/eofa_tt.txt 2>&1 &
  tclsh tests/eofa.tcl $B/ext $T/eofa ss $ADDERS > $T/eofa_ss.txt 2>&1
  wait
  for c in $ADDERS; do
    a=$(grep "^EOFA $c tt " $T/eofa_tt.txt); b=$(grep "^EOFA $c ss " $T/eofa_ss.txt)
    if [[ "$a" == *" PASS "* && "$b" == *" PASS "* ]]; then
      rec adder_function $c PASS "tt: ${a#EOFA $c tt PASS }; ss: ${b#EOFA $c ss PASS }"
    else
      rec adder_function $c FAIL "tt: ${a:-no result (see $T/eofa_tt.txt)} | ss: ${b:-no result (see $T/eofa_ss.txt)}"
    fi
  done
fi
exit 0
