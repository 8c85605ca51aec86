#!/bin/bash
# stage: damage cases
# The fixed list of faults (tests/damage/faults.txt, written by tests/damage/faults.tcl from the cells'
# definitions and the blocks make test builds; the committed list must be what the script gives
# today), each must be caught by its check, for the right reason (tests/damage/run.sh). The cases
# read the results of the stages before this one.
source "$(dirname "$0")/common.sh"
if tclsh tests/damage/faults.tcl > $T/faults.txt 2> $T/log/faults.log \
   && cmp -s $T/faults.txt tests/damage/faults.txt; then
  rec fault_list tests/damage/faults.txt PASS \
    "$(wc -l < tests/damage/faults.txt) faults of $(awk '{print $1}' tests/damage/faults.txt | sort -u | wc -l) kinds,\
 as tests/damage/faults.tcl writes them"
else rec fault_list tests/damage/faults.txt FAIL "differs from what tests/damage/faults.tcl writes:\
 $(diff tests/damage/faults.txt $T/faults.txt 2>&1 | head -3 | tr '\n' ' ') $(cat $T/log/faults.log)"; fi
bash tests/damage/run.sh $B $T $NP tests/damage/faults.txt >> $RES
exit 0
