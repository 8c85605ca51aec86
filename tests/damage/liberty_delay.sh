#!/bin/bash
# batch
# a Liberty delay halved (item <cell>@<corner>): the table entry the cell's re-simulation check looks
# at, at that corner (the grid point of its arc in make test's plan, tests/resim.tcl), in the group of
# the slowest simulated side state (the arc's only group where it has one), in a copy of the corner's
# Liberty; the check against the same simulated events (make test's own run, $T/resim) must fail that
# cell's arc
source "$(dirname "$0")/common.sh"
P=$T/resim/plan.txt
for it in "${ITEMS[@]}"; do
  item "$it"; c=${DES%@*}; k=${DES#*@}
  read -r _ _ _ key table s l i j _ <<< "$(awk -v c=$c -v k=$k '$1==c && $2==k && $3=="arc" && $10=="grid"' $P 2>/dev/null)"
  [ -n "$table" ] || { fail $DES "no arc of $c at $k in $P"; continue; }
  pin=${key%%>*}; out=${key#*>}; [ "$out" = "$key" ] && out=$(gen/pins.sh $c output | cut -d' ' -f1)
  col=12; case $table in *transition) col=13;; esac
  st=$(grep -F "$c $k arc $key $table $s $l $i $j grid " $T/resim/$c.$k/sim.txt 2>/dev/null \
       | awk -F' [|] ' -v c=$col '$2 != "none" {split($2, e, " "); print e[9], e[c]}' | sort -k2,2g | tail -1 | cut -d' ' -f1)
  [ -n "$st" ] || { fail $DES "no simulated event of $key $table at $k"; continue; }
  # the entry's value, then the copy with it halved (libset.py prints the old value)
  for g in $st -; do
    old=$(python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/probe.lib $c $pin $out $table $g $i $j 0 2>&1) && break
  done
  [[ "$old" =~ ^[0-9.eE+-]+$ ]] || { fail $DES "no $table of $key in state $st: $old"; continue; }
  v=$(awk -v x=$old 'BEGIN{printf "%.6g", x/2}')
  python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/halved.lib $c $pin $out $table $g $i $j $v > /dev/null 2>&1
  l=$(tclsh tests/resim.tcl check $D/halved.lib $T/resim $k $D/check $c | grep "^RESIM $c ")
  if [[ "$l" == "RESIM $c $k FAIL "* ]] && ! cmp -s $D/halved.lib lib/ovtac_hv__$k.lib; then
    pass $DES "halved $table of $key [$i,$j] in state $g: $old -> $v; caught by the re-simulation check: ${l#RESIM $c $k FAIL }"
  else fail $DES "halved $table of $key [$i,$j] in state $g: $old -> $v; the re-simulation check did not catch it: $l"; fi
  rm -f $D/halved.lib $D/probe.lib
done
