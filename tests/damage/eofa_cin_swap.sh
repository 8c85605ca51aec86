#!/bin/bash
# the early-output adder with its carry inputs swapped (every CIN0 gate on CIN1 and back, the
# router's hints for the two nets, where given, swapped with them): LVS against the CDL and the adder's function
# bench (tests/eofa.tcl) must both fail, naming the cell
source "$(dirname "$0")/common.sh"
c=$(pickc eofa $(gen/cells.sh) $(gen/cells.sh pending)); short=${c#ovtac_hv__}
# the CDL its LVS compares with: the library's, or the pending cells' while it is not released
cdl=$B/lib/ovtac_hv.cdl; grep -qi "^.subckt $c " $cdl || cdl=$B/pending/ovtac_hv_pending.cdl
cat > $D/override.tcl <<TCL
set d [dict get \$::OV_CELLS $short]
dict set d cols [lmap col [dict get \$d cols] { string map {"g CIN0" "g CIN1" "g CIN1" "g CIN0"} \$col }]
set h [dict get \$d hints]; set h2 [dict remove \$h CIN0 CIN1]
foreach {a b} {CIN0 CIN1 CIN1 CIN0} { if {[dict exists \$h \$a]} { dict set h2 \$b [dict get \$h \$a] } }
dict set d hints \$h2
dict set ::OV_CELLS $short \$d
TCL
OV_OVERRIDE=$D/override.tcl $MAGIC gen/build.tcl $c $D > $D/build.log 2>&1
bash gen/extract.sh $D/mag $D/ext lvs $c > /dev/null 2>&1
bash gen/extract.sh $D/mag $D/ext pex $c > /dev/null 2>&1
lv=$(bash tests/lvs.sh $D/ext/$c.lvs.spice $cdl $c $D/lvs.txt 2>&1); lrc=$?
fn=$(tclsh tests/eofa.tcl $D/ext $D/eofa tt $c 2>&1)
if [ ! -s $D/ext/$c.lvs.spice ]; then fail $c "the damaged copy did not build: $(grep -m1 ERROR $D/build.log)"
elif [ $lrc != 0 ] && [[ "$fn" == "EOFA $c tt FAIL "* ]]; then
  pass $c "CIN0/CIN1 swapped: caught by LVS ($(echo $lv | cut -c1-60)) and the adder bench ($(echo ${fn#EOFA $c tt FAIL } | cut -c1-90))"
else fail $c "CIN0/CIN1 swapped: LVS: $lv | adder bench: $fn"; fi
