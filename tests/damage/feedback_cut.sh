#!/bin/bash
# an inner node cut: a C-element's state-holding gate (its output or inner node fed back, item
# <cell>:<net>) left on a net of its own; LVS and the function check (hold vectors; the adder's
# bench for the adders) must both fail
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES; net=$A1; short=${c#ovtac_hv__}
  patch="set d [dict get \$::OV_CELLS $short]
set cols {}; set cut 0
foreach col [dict get \$d cols] {
    if {!\$cut && [lindex \$col 0] eq {g} && [lindex \$col 1] eq {$net}} { set col [lreplace \$col 1 1 ${net}cut]; set cut 1 }
    lappend cols \$col
}
dict set d cols \$cols
dict set ::OV_CELLS $short \$d"
  if ! rebuild $c "$patch"; then fail $c "the damaged copy did not build: $(grep -m1 ERROR $D/build.log $D/ext.log)"; continue; fi
  if [ $LRC != 0 ] && func_fails $c; then
    pass $c "the first $net-gated device's gate cut from $net: caught by LVS ($(echo $LV | cut -c1-60)) and function ($(echo $FN | cut -d: -f2 | cut -c1-70))"
  else fail $c "the first $net-gated device's gate cut from $net: LVS: $LV | function: $FN"; fi
done
