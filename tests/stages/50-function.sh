#!/bin/bash
# stage: function (ngspice vs Verilog)
# per-cell: yes
# The function of every logic cell (tie cells aside) on its extraction with parasitics, tt and ss,
# against Icarus on the library's Verilog (tests/func.tcl).
source "$(dirname "$0")/common.sh"
bash gen/extract.sh $B/mag $B/ext pex $FUNCCELLS > $T/log/pex_func.log 2>&1
tclsh tests/func.tcl $B/ext $T/func tt $FUNCCELLS > $T/func_tt.txt 2>&1 &
tclsh tests/func.tcl $B/ext $T/func ss $FUNCCELLS > $T/func_ss.txt 2>&1
wait
for c in $FUNCCELLS; do
  a=$(grep "^FUNC $c " $T/func_tt.txt); b=$(grep "^FUNC $c " $T/func_ss.txt)
  if [[ "$a" == *" PASS "* && "$b" == *" PASS "* ]]; then
    rec function $c PASS "tt: ${a#FUNC $c PASS }; ss: ${b#FUNC $c PASS }"
  else rec function $c FAIL "tt: ${a:-no result (see $T/func_tt.txt)} | ss: ${b:-no result (see $T/func_ss.txt)}"; fi
done
exit 0
