#!/bin/bash
# a spacing cut below its rule: a met1 patch 0.07 um above the VGND rail (met1.2 asks 0.14);
# Magic drc(full) must report met1.2
source "$(dirname "$0")/common.sh"
c=$(pick "${LOGIC[@]}")
mkdir -p $D/mag; cp $B/mag/*.mag $D/mag/
cat > $D/cut.tcl <<TCL
load $c
box 0.6um 0.31um 0.74um 0.45um
paint metal1
save $c
quit -noprompt
TCL
(cd $D/mag && $MAGIC $D/cut.tcl > $D/cut.log 2>&1)
$MAGIC gen/drc.tcl $D/mag $D/drc.txt tapped $c > $D/drc.log 2>&1
if grep -q "(met1.2)" $D/drc.txt; then pass $c "caught by Magic DRC: $(grep -m1 met1.2 $D/drc.txt | tr -s ' ')"
else fail $c "Magic DRC did not report met1.2 on the cut copy: $(head -2 $D/drc.txt | tr '\n' ' ')"; fi
