#!/bin/bash
# two inputs of an asymmetric cell swapped (item <cell>:<a>:<b>, a pair whose swap changes the
# function: every gate of <a> on <b> and back, and the router's hints for the two nets, where given,
# swapped with them): LVS against the CDL and the function check (the adder's bench for the adders)
# must both fail
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES; a=$A1; b=$A2; short=${c#ovtac_hv__}
  patch="set d [dict get \$::OV_CELLS $short]
dict set d cols [lmap col [dict get \$d cols] { expr {[lindex \$col 0] eq \"g\" && [lindex \$col 1] in {$a $b} ? [lreplace \$col 1 1 [expr {[lindex \$col 1] eq \"$a\" ? \"$b\" : \"$a\"}]] : \$col} }]
if {[dict exists \$d hints]} {
    set h [dict get \$d hints]; set h2 [dict remove \$h $a $b]
    foreach {x y} {$a $b $b $a} { if {[dict exists \$h \$x]} { dict set h2 \$y [dict get \$h \$x] } }
    dict set d hints \$h2
}
dict set ::OV_CELLS $short \$d"
  if ! rebuild $c "$patch"; then fail $c "the damaged copy did not build: $(grep -m1 ERROR $D/build.log $D/ext.log)"; continue; fi
  if [ $LRC != 0 ] && func_fails $c; then
    pass $c "$a/$b swapped: caught by LVS ($(echo $LV | cut -c1-60)) and function ($(echo $FN | cut -d: -f2 | cut -c1-80))"
  else fail $c "$a/$b swapped: LVS: $LV | function: $FN"; fi
done
