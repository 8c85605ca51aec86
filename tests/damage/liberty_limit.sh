#!/bin/bash
# batch
# one Liberty entry just past the re-simulation check's limit (item <cell>@<corner>@<kind>): at the
# grid point of the cell's arc in make test's plan (tests/resim.tcl), in a copy of the corner's
# Liberty, checked against the same simulated events (make test's own run, $T/resim); one state of
# the arc fails while the others pass, and the check must name it:
#   up       the table of the fastest simulated state 10.1 % above its simulation (the limit: 10 %)
#   down     the table of the slowest simulated state 10.1 % below its simulation
#   default  the table without a state 2.1 % below the slowest state (the limit: 2 %)
# and the check's slowest state against a planted bug (item minmax@<fwd|rev>): a copy of tests/resim.tcl
# that takes the fastest state for the slowest; on the first arc of the plan whose states differ, with
# the events in their order (fwd) and reversed (rev), the default damage above must be caught by the
# check and missed by the copy (the test fails when min and max change places)
source "$(dirname "$0")/common.sh"
P=$T/resim/plan.txt
CHK=${CHK:-tests/resim.tcl}; SIMDIR=${SIMDIR:-$T/resim}
for it in "${ITEMS[@]}"; do
  item "$it"; IFS=@ read -r c k kind <<< "$DES"
  if [ "$c" = minmax ]; then
    order=$k
    # the first grid line of the plan whose simulated delays differ between states
    read -r c k <<< "$(awk '$3=="arc" && $10=="grid" && $5 ~ /^cell_/ {print $1, $2}' $P | while read -r c k; do
      n=$(grep " arc .* grid [RF]* | " $T/resim/$c.$k/sim.txt 2>/dev/null | awk -F' [|] ' '{split($2, e, " "); print e[12]}' | sort -u | wc -l)
      [ "$n" -ge 2 ] && { echo "$c $k"; break; }; done)"
    [ -n "$k" ] || { fail $DES "no arc of the plan with states of different delays"; continue; }
    # the planted bug, in a copy of the check only
    { echo "# deliberate test bug (tests/damage/liberty_limit.sh): the check takes the fastest state for the slowest"
      sed 's/if {\$sim > \$slow} { set slow \$sim; set slowst \$side }/if {$slow == 0 || $sim < $slow} { set slow $sim; set slowst $side }/' tests/resim.tcl; } > $D/resim_bug.tcl
    grep -q 'sim < \$slow' $D/resim_bug.tcl || { fail $DES "could not plant the bug in a copy of tests/resim.tcl"; continue; }
    mkdir -p $D/sim/$c.$k; cp $T/resim/$c.$k/sim.txt $D/sim/$c.$k/sim.txt
    [ "$order" = rev ] && tac $T/resim/$c.$k/sim.txt > $D/sim/$c.$k/sim.txt
    r1=$(T=$T bash $0 $B $T $c@$k@default 2>&1 | tail -1)
    # the same damage judged by the copy, on the events in this order
    r2=$(SIMDIR=$D/sim CHK=$D/resim_bug.tcl bash $0 $B $T $c@$k@default 2>&1 | tail -1)
    if [[ "$r1" == *"|PASS|"* ]] && [[ "$r2" == *"|FAIL|"* ]]; then pass $DES "$c $k ($order): the check catches the default 2.1 % below the slowest; the copy taking the fastest misses it: ${r2:0:200}"
    else fail $DES "$c $k ($order): check: ${r1:0:200}; copy: ${r2:0:200}"; fi
    continue
  fi
  read -r _ _ _ key table s l i j _ <<< "$(awk -v c=$c -v k=$k '$1==c && $2==k && $3=="arc" && $10=="grid"' $P 2>/dev/null)"
  [ -n "$table" ] || { fail $DES "no arc of $c at $k in $P"; continue; }
  pin=${key%%>*}; out=${key#*>}; [ "$out" = "$key" ] && out=$(gen/pins.sh $c output | cut -d' ' -f1)
  f=$SIMDIR/$c.$k/sim.txt
  # the events of the grid line: <side> <simulated value>, fastest first
  col=12; case $table in *transition) col=13;; esac
  lines=$(grep -F "$c $k arc $key $table $s $l $i $j grid " $f 2>/dev/null)
  ev=$(awk -F' [|] ' -v c=$col '$2 != "none" {split($2, e, " "); print e[9], e[c]}' <<< "$lines" | sort -k2,2g)
  [ -n "$ev" ] && ! grep -q '| none$' <<< "$lines" || { fail $DES "no simulated event of $key $table in $f"; continue; }
  case $kind in
    up) read -r st sim <<< "$(head -1 <<< "$ev")"; v=$(awk -v x=$sim 'BEGIN{printf "%.6g", x*1.101}'); grp=$st
        want="$st: sim";;
    down) read -r st sim <<< "$(tail -1 <<< "$ev")"; v=$(awk -v x=$sim 'BEGIN{printf "%.6g", x*0.899}'); grp=$st
        want="$st: sim";;
    default) read -r st sim <<< "$(tail -1 <<< "$ev")"; v=$(awk -v x=$sim 'BEGIN{printf "%.6g", x*0.979}'); grp=-
        want="below the slowest state";;
    *) fail $DES "unknown kind '$kind'"; continue;;
  esac
  # the group of that state: the one whose `when` holds it, or the one without where the arc has one
  # group only (a single state)
  old=$(python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/damaged.lib $c $pin $out $table $grp $i $j $v 2>&1) \
    || old=$(python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/damaged.lib $c $pin $out $table - $i $j $v 2>&1) \
    || { fail $DES "could not damage the copy: $old"; continue; }
  out=$(tclsh $CHK check $D/damaged.lib $SIMDIR $k $D/check $c 2>&1)
  l=$(grep "^RESIM $c $k " <<< "$out")
  bad=${l#*FAIL: }
  if [[ "$l" == "RESIM $c $k FAIL "* ]] && [[ "$bad" == *"$want"* ]]; then
    pass $DES "$table of $key [$i,$j] in state $grp: $old -> $v (simulated $sim); caught: ${bad:0:300}"
  else fail $DES "$table of $key [$i,$j] in state $grp: $old -> $v (simulated $sim); not caught as '$want': ${l:0:400}"; fi
  rm -f $D/damaged.lib
done
