#!/bin/bash
# stage: function (ngspice vs Verilog)
# per-cell: yes
# The function of every logic cell (tie cells aside) on its extraction with parasitics, tt and ss,
# against Icarus on the library's Verilog (tests/func.tcl); the tie cells' one vector too, compared by
# the Liberty stage only (tests/libfunc.py reads every level func.tcl samples).
source "$(dirname "$0")/common.sh"
bash gen/extract.sh $B/mag $B/ext pex $FUNCCELLS > $T/log/pex_func.log 2>&1
tclsh tests/func.tcl $B/ext $T/func tt $FUNCCELLS > $T/func_tt.txt 2>&1 &
tclsh tests/func.tcl $B/ext $T/func ss $FUNCCELLS > $T/func_ss.txt 2>&1
wait
# the tie cells' one vector each, for the Liberty's function check (stage liberty: tests/libfunc.py
# reads every samples file func.tcl writes)
TIES=$(for c in $LOGIC; do case $c in *__tie*) echo $c;; esac; done)
tclsh tests/func.tcl $B/ext $T/func_tie tt,ss $TIES > $T/func_tie.txt 2>&1
for c in $FUNCCELLS; do
  a=$(grep "^FUNC $c " $T/func_tt.txt); b=$(grep "^FUNC $c " $T/func_ss.txt)
  if [[ "$a" == *" PASS "* && "$b" == *" PASS "* ]]; then
    rec function $c PASS "tt: ${a#FUNC $c PASS }; ss: ${b#FUNC $c PASS }"
  else rec function $c FAIL "tt: ${a:-no result (see $T/func_tt.txt)} | ss: ${b:-no result (see $T/func_ss.txt)}"; fi
done
exit 0
