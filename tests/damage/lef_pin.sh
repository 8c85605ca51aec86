#!/bin/bash
# a LEF pin moved off its shape: the first rectangle of a seeded signal pin, one li1 pitch left
# or right, in a copy of the library LEF; the LEF-vs-GDS pin check must name that pin
source "$(dirname "$0")/common.sh"
c=$(pick "${LOGIC[@]}")
pin=$(pick $(gen/pins.sh $c input) $(gen/pins.sh $c output))
dx=$(pick 0.48 -0.48)
awk -v c="$c" -v p="$pin" -v dx="$dx" '
  $1=="MACRO" {inm=($2==c)}
  inm && $1=="PIN" {inp=($2==p)}
  inm && inp && $1=="RECT" && !done { printf "        RECT %.3f %s %.3f %s ;\n", $2+dx, $3, $4+dx, $5; done=1; next }
  {print}' $B/lib/ovtac_hv.lef > $D/moved_pin.lef
moved=$(diff $B/lib/ovtac_hv.lef $D/moved_pin.lef | grep '^>' | tr -s ' ' | cut -c3-)
python3 tests/pin_check.py $D/moved_pin.lef $B/gds > $D/pin_check.txt 2>&1; rc=$?
msg=$(grep "not on\|missing" $D/pin_check.txt | head -2)
if [ $rc != 0 ] && [[ "$msg" == *"$c: pin $pin "* ]] && [ "$(grep -c 'not on\|missing' $D/pin_check.txt)" = 1 ]; then
  pass $c "pin $pin moved by $dx um ($moved): caught by the LEF-vs-GDS pin check: ${msg#pin check }"
else fail $c "pin $pin moved by $dx um ($moved): pin check said: ${msg:-nothing (rc $rc)}"; fi
