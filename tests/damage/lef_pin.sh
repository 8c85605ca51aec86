#!/bin/bash
# a LEF pin moved off its shape (item <cell>:<pin>[:<dx>]): the pin's first rectangle <dx> um (default
# one li1 pitch, 0.48) sideways in a copy of the library LEF; the LEF-vs-GDS pin check must name that
# pin, and nothing else
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES; pin=$A1; dx=${A2:-0.48}
  awk -v c="$c" -v p="$pin" -v dx="$dx" '
    $1=="MACRO" {inm=($2==c)}
    inm && $1=="PIN" {inp=($2==p)}
    inm && inp && $1=="RECT" && !done { printf "        RECT %.3f %s %.3f %s ;\n", $2+dx, $3, $4+dx, $5; done=1; next }
    {print}' $B/lib/ovtac_hv.lef > $D/moved_pin.lef
  moved=$(diff $B/lib/ovtac_hv.lef $D/moved_pin.lef | grep '^>' | tr -s ' ' | cut -c3-)
  [ -n "$moved" ] || { fail $c "no rectangle of pin $pin in the LEF"; continue; }
  python3 tests/pin_check.py $D/moved_pin.lef $B/gds > $D/pin_check.txt 2>&1; rc=$?
  msg=$(grep "not on\|missing" $D/pin_check.txt | head -2)
  if [ $rc != 0 ] && [[ "$msg" == *"$c: pin $pin "* ]] && [ "$(grep -c 'not on\|missing' $D/pin_check.txt)" = 1 ]; then
    pass $c "pin $pin moved by $dx um ($moved): caught by the LEF-vs-GDS pin check: ${msg#pin check }"
  else fail $c "pin $pin moved by $dx um ($moved): pin check said: ${msg:-nothing (rc $rc)}"; fi
done
