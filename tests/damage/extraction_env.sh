#!/bin/bash
# a reference R+C netlist with one capacitance's last digit changed (what another environment gave
# enc14_1 before gen/extract.sh fixed it): the repeatability check (tests/rep_check.sh) must fail
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES
  awk '!done && /^C[0-9]+ .*f$/ { v=$NF; sub(/f$/, "", v); n=split(v, d, ""); last=d[n]; d[n]=(last+1)%10; v=""; for (i=1;i<=n;i++) v=v d[i]; $NF=v "f"; done=1 } {print}' \
    $B/ext/$c.rc.spice > $D/$c.rc.spice
  chg=$(diff $B/ext/$c.rc.spice $D/$c.rc.spice | grep '^>' | cut -c3-)
  r=$(bash tests/rep_check.sh $B/mag $D/$c.rc.spice $c $D/rep)
  if [ -z "$chg" ]; then fail $c "no capacitance to change in $B/ext/$c.rc.spice"
  elif [[ "$r" == FAIL*differs* ]]; then pass $c "reference changed to '$chg': caught: ${r:5:100}"
  else fail $c "reference changed to '$chg': the check said: $r"; fi
done
