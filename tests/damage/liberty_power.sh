#!/bin/bash
# batch
# internal power against simulation (issue 49), on damaged copies; each check reads its copy with
# liberty-parser (tests/libpower.tcl; one Python process dumps every copy, tests/libpower.py --each):
#   <cell>@<corner>@up|down      the rise_power or fall_power entry at the grid point of the cell's arc
#       in make test's plan (tests/resim.tcl), in the group of that point's simulated event of least
#       (up) or greatest (down) internal energy, set one step past the limit (1.01 times the larger of
#       power_rel % of it and power_supply_rel % of its supply energy, tech/spec.tcl) above (below)
#       that event's value, in a copy of the
#       corner's Liberty: tests/resim.tcl power on make test's own simulations ($T/resim) must fail the
#       cell on that event's edge and state
#   <cell>@<corner>@inup|indown  the same at 0.99 times the limit: the cell passes
#   <cell>@<corner>@worstfwd|worstrev  inup, with the cell's simulated events in their order and
#       reversed: the worst the check reports (0.98 to 1 of the limit) names that event, in both orders
#   <cell>@<corner>@swap         the arc's rise_power and fall_power tables change places: must fail
#   <cell>@<corner>@removed      every internal_power group of the cell removed: must fail
#   <cell>@<corner>@garbled      one entry of the arc's rise_power not a number: must fail
#   <cell>@<corner>@nosim        the cell's simulation removed: must fail
#   c03@<n>@up|down|inup|indown  case c-03, ci_rows.csv row n: the row's group at the row's point in a
#       copy of the corner's Liberty 1.01 (0.99) times the limit above (below) the row's internal energy:
#       tests/powercase.tcl check must fail that row and pass every other (pass every row)
#   c03@rows@garbled|removed     the rows file with one value garbled, or removed: the check must fail
#   c03@bench@window             a planted bug in a copy of char/cellchar.tcl: the side inputs fall
#       inside the rise's energy window, as before issue 49; c2_1 characterized by it at row 1's point
#       must be outside the limit of row 1 (A->Q rise at tt), the product's bench inside it
source "$(dirname "$0")/common.sh"
P=$T/resim/plan.txt
F=tests/fixtures/c-03
read -r REL SREL <<< "$(tclsh <<'T'
source tech/spec.tcl; puts "[spec power_rel] [spec power_supply_rel]"
T
)"
vdd() { tclsh <<T
source gen/env.tcl; source char/corners.tcl; puts [lindex [dict get \$::OV_CORNERS $1] 2]
T
}
declare -A V
for k in $(tclsh <<< 'source gen/env.tcl; source char/corners.tcl; puts [dict keys $::OV_CORNERS]'); do V[$k]=$(vdd $k); done
# value past or inside the limit: <sim internal> <sim supply energy per output> <factor of the limit, signed>
past() { awk -v x=$1 -v e=$2 -v f=$3 -v r=$REL -v s=$SREL 'BEGIN{l = r/100*(x<0?-x:x); m = s/100*(e<0?-e:e); if (m > l) l = m; printf "%.6g", x + f*l}'; }
# the copy of lib/ with one corner's Liberty replaced by $D/damaged.lib
libcopy() { rm -rf $D/lib; mkdir -p $D/lib; cp lib/ovtac_hv__*.lib $D/lib/; [ -n "$1" ] && cp $D/damaged.lib $D/lib/ovtac_hv__$1.lib; }
mkdir -p $DC; : > $DC/each.txt
declare -A WHAT CHK
# ---- phase 1: every damaged copy, and what its check is
for it in "${ITEMS[@]}"; do
  item "$it"; IFS=@ read -r c k kind <<< "$DES"
  if [ "$c" = c03 ]; then
    n=$k
    case $kind in
      up|down|inup|indown)
        row=$(awk -F, -v n=$n 'NR == n+1' $F/ci_rows.csv)
        IFS=, read -r cell pin out edge cor s l _ sup int _ <<< "$row"
        [ -n "$int" ] || { WHAT[$it]="no row $n in $F/ci_rows.csv"; continue; }
        lk=""; for x in "${!V[@]}"; do [ "${x%%_*}" = "$cor" ] && lk=$x; done
        [ -n "$lk" ] || { WHAT[$it]="row $n: no corner of model section '$cor'"; continue; }
        f=$(case $kind in up) echo 1.01;; down) echo -1.01;; inup) echo 0.99;; indown) echo -0.99;; esac)
        v=$(past $int $sup $f)
        ij=$(tclsh <<T
source gen/env.tcl; source char/corners.tcl
puts "[lsearch -exact [char_slews] $s] [lsearch -exact [lmap x [char_loads [regsub {^.*_} [ov_short $cell] ""]] { format %g \$x }] [format %g $l]]"
T
)
        read -r i j <<< "$ij"
        { [ "${i:--1}" -ge 0 ] && [ "${j:--1}" -ge 0 ]; } || { WHAT[$it]="row $n: slew $s, load $l not on the table's grid ($ij)"; continue; }
        # the row's state: every other input high at a rise after "rose"; the group without a
        # condition where the arc has one (the C-elements' A->Q and B->Q)
        old=$(python3 tests/damage/libset.py lib/ovtac_hv__$lk.lib $D/damaged.lib $cell $pin $out ${edge}_power - $i $j $v 2>&1) \
          || { WHAT[$it]="no ${edge}_power group of $pin->$out of $cell: $old"; continue; }
        libcopy $lk
        echo "$D/lib/ovtac_hv__$lk.lib $(awk -F, 'NR > 1 {print $1}' $F/ci_rows.csv | sort -u | tr '\n' ' ')" >> $DC/each.txt
        WHAT[$it]="row $n ($cell $pin->$out $edge $cor, internal $int pJ): ${edge}_power [$i,$j] $old -> $v"
        CHK[$it]="rows $F/ci_rows.csv $n $kind";;
      garbled|removed)
        mkdir -p $D/csv; cp $F/ci_rows.csv $D/csv/ci_rows.csv
        if [ $kind = garbled ]; then sed -i '3s/,0\.[0-9]*,\([^,]*\)$/,x.y,\1/' $D/csv/ci_rows.csv; cmp -s $D/csv/ci_rows.csv $F/ci_rows.csv && { WHAT[$it]="could not garble row 2"; continue; }
        else rm $D/csv/ci_rows.csv; fi
        libcopy ""
        echo "$D/lib/ovtac_hv__tt_025C_3v30.lib $(awk -F, 'NR > 1 {print $1}' $F/ci_rows.csv | sort -u | tr '\n' ' ')" >> $DC/each.txt
        WHAT[$it]="the rows file $kind"
        CHK[$it]="rows $D/csv/ci_rows.csv 0 $kind";;
      window)
        mkdir -p $D/src; cp -r tech gen char leaves topologies $D/src/
        # the bench as it was before issue 49: the side inputs fall at t1 + 0.75 span, inside the
        # rise's energy window, the input at t1 + span, and no copy is checked before its input falls
        { echo "# deliberate test bug (tests/damage/liberty_power.sh): the side inputs fall at t1 + 0.75 span, inside the rise's energy window, and the input at t1 + span, as before issue 49"
          sed -e 's/^    set t2 \[expr {$q ? $tq + $sp_ : $tq}\]$/    set t2 [expr {$::t1 + $sp_}]; set tq [expr {$::t1 + 0.75*$sp_}]/' \
              -e 's/^    foreach {q v1 v2} $side { if {$v1 \&\& !$v2} { set hasq($k) 1 } }$/    # (no copy marked as changing its side inputs)/' char/cellchar.tcl; } > $D/src/char/cellchar.tcl
        grep -q 'set tq \[expr {$::t1 + 0.75\*$sp_}\]' $D/src/char/cellchar.tcl && grep -q '(no copy marked as changing its side inputs)' $D/src/char/cellchar.tcl \
          || { WHAT[$it]="could not plant the bug in a copy of char/cellchar.tcl"; continue; }
        WHAT[$it]="char/cellchar.tcl with the side change inside the rise's window"
        CHK[$it]="bench";;
      *) WHAT[$it]="unknown kind '$kind'";;
    esac
    continue
  fi
  read -r _ _ _ key table s l i j _ <<< "$(awk -v c=$c -v k=$k '$1==c && $2==k && $3=="arc" && $10=="grid"' $P 2>/dev/null)"
  [ -n "$table" ] || { WHAT[$it]="no arc of $c at $k in $P"; continue; }
  pin=${key%%>*}; out=${key#*>}; [ "$out" = "$key" ] && out=$(gen/pins.sh $c output | cut -d' ' -f1)
  edge=rise; case $table in *fall*) edge=fall;; esac
  f=$T/resim/$c.$k/sim.txt
  # the grid line's events: <side> <internal energy>, least first
  ev=$(grep -F "$c $k arc $key $table $s $l $i $j grid " $f 2>/dev/null | awk -F' [|] ' -v ld=$l -v V=${V[$k]} \
       '$2 != "none" {split($2, e, " "); printf "%s %.9g %.9g\n", e[9], (e[14] - e[15]*0.5*ld*V*V)/e[15], e[14]/e[15]}' | sort -k2,2g)
  [ -n "$ev" ] || { WHAT[$it]="no simulated event of $key $table at $k in $f"; continue; }
  case $kind in
    up|inup|down|indown|worstfwd|worstrev)
      case $kind in
        worst*) read -r st sim sup <<< "$(head -1 <<< "$ev")"; v=$(past $sim $sup 0.99);;
        up) read -r st sim sup <<< "$(head -1 <<< "$ev")"; v=$(past $sim $sup 1.01);;
        inup) read -r st sim sup <<< "$(head -1 <<< "$ev")"; v=$(past $sim $sup 0.99);;
        down) read -r st sim sup <<< "$(tail -1 <<< "$ev")"; v=$(past $sim $sup -1.01);;
        indown) read -r st sim sup <<< "$(tail -1 <<< "$ev")"; v=$(past $sim $sup -0.99);;
      esac
      # the group of that state: the one whose `when` holds it, else the one without
      old=$(python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/damaged.lib $c $pin $out ${edge}_power $st $i $j $v 2>&1) \
        || old=$(python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/damaged.lib $c $pin $out ${edge}_power - $i $j $v 2>&1) \
        || { WHAT[$it]="no ${edge}_power group of $key in state $st: $old"; continue; }
      WHAT[$it]="${edge}_power of $key [$i,$j] in state $st: $old -> $v (simulated $sim pJ)"
      CHK[$it]="cell $c $k $kind ${edge}_power $st"
      # the worst reported over the events in their order and reversed: that event, whatever the order
      if [[ $kind == worst* ]]; then
        mkdir -p $D/sim; cp -r $T/resim/*.$k $D/sim/
        [ $kind = worstrev ] && tac $T/resim/$c.$k/sim.txt > $D/sim/$c.$k/sim.txt
      fi;;
    swap|removed|garbled)
      w=$(python3 tests/damage/libpow.py lib/ovtac_hv__$k.lib $D/damaged.lib $c $kind $pin 2>&1) || { WHAT[$it]="$w"; continue; }
      WHAT[$it]="$w"
      CHK[$it]="cell $c $k $kind $pin";;
    nosim)
      cp lib/ovtac_hv__$k.lib $D/damaged.lib
      mkdir -p $D/sim; cp -r $T/resim/*.$k $D/sim/; rm -f $D/sim/$c.$k/sim.txt
      WHAT[$it]="the simulation of $c at $k removed"
      CHK[$it]="cell $c $k $kind";;
    *) WHAT[$it]="unknown kind '$kind'"; continue;;
  esac
  echo "$D/damaged.lib $c" >> $DC/each.txt
done
# ---- phase 2: one Python process reads every copy
$B/venv/bin/python tests/libpower.py --each $DC/each.txt > $DC/each.log 2>&1
export OV_PDUMP=1
# ---- phase 3: each check
for it in "${ITEMS[@]}"; do
  item_des=${it%%:*}
  D=$T/damage/$CASE/$(printf '%s' "$it" | tr ':[]$ ' '_____')
  [ -n "${CHK[$it]}" ] || { fail $item_des "${WHAT[$it]}"; continue; }
  read -r what a1 a2 a3 a4 a5 <<< "${CHK[$it]}"
  case $what in
    cell)
      c=$a1; k=$a2; kind=$a3
      sd=$T/resim; [[ $kind == nosim || $kind == worst* ]] && sd=$D/sim
      l=$(tclsh tests/resim.tcl power $D/damaged.lib $sd $k $D/check $c 2>&1 | grep -m1 "^RPOWER $c \|^RPOWERR ")
      case $kind in
        inup|indown)
          if [[ "$l" == "RPOWER $c $k PASS "* ]]; then pass $item_des "${WHAT[$it]}: inside the limit, passes: ${l#RPOWER $c $k PASS }"
          else fail $item_des "${WHAT[$it]}: inside the limit, yet: ${l:0:300}"; fi;;
        worstfwd|worstrev)
          w=$(sed -n 's/.* worst \([0-9.]*\) of the limit (\(.*\)$/\1 \2/p' <<< "$l")
          if [[ "$l" == "RPOWER $c $k PASS "* ]] && awk -v w="${w%% *}" 'BEGIN{exit !(w >= 0.98 && w <= 1)}' && [[ "$w" == *"$a5: sim"* ]]; then
            pass $item_des "${WHAT[$it]}: the worst reported is that event's, events in ${kind#worst} order: $w"
          else fail $item_des "${WHAT[$it]}: events in ${kind#worst} order, the worst reported is not that event's: ${l:0:300}"; fi;;
        up|down)
          if [[ "$l" == "RPOWER $c $k FAIL "* ]] && [[ "$l" == *"$a5: $a4 sim"* ]]; then pass $item_des "${WHAT[$it]}: caught: ${l:0:300}"
          else fail $item_des "${WHAT[$it]}: not caught on that event: ${l:0:300}"; fi;;
        *)
          # the failure that damage must give
          case $kind in
            swap) want="RPOWER $c $k FAIL *$a4 * -> *_power sim *";;
            removed) want="RPOWERR $k FAIL no internal_power table in *";;
            garbled) want="RPOWERR $k FAIL liberty-parser could not read *";;
            nosim) want="RPOWER $c $k FAIL no simulation *";;
          esac
          if [[ "$l" == $want ]]; then pass $item_des "${WHAT[$it]}: caught: ${l:0:300}"
          else fail $item_des "${WHAT[$it]}: not caught as '$want': ${l:0:300}"; fi;;
      esac;;
    rows)
      csv=$a1; n=$a2; kind=$a3
      out=$(tclsh tests/powercase.tcl check $csv $D/lib $D/check 2>&1)
      l=$(grep '^POWROWS ' <<< "$out")
      case $kind in
        up|down)
          others=$(grep '^POWROW ' <<< "$out" | grep -v "^POWROW $n " | grep -c ' FAIL ')
          if grep -q "^POWROW $n FAIL " <<< "$out" && [ "$others" = 0 ] && [[ "$l" == "POWROWS FAIL "* ]]; then pass $item_des "${WHAT[$it]}: row $n fails, every other passes"
          else fail $item_des "${WHAT[$it]}: row $n: $(grep "^POWROW $n " <<< "$out" | cut -c1-200); $others other rows failed; $l"; fi;;
        inup|indown)
          if [[ "$l" == "POWROWS PASS "* ]]; then pass $item_des "${WHAT[$it]}: inside the limit, every row passes"
          else fail $item_des "${WHAT[$it]}: inside the limit, yet: ${l:-no result} $(grep -m1 ' FAIL ' <<< "$out" | cut -c1-200)"; fi;;
        *)
          if [[ "$l" == "POWROWS FAIL "* ]]; then pass $item_des "${WHAT[$it]}: caught: ${l:0:200}"
          else fail $item_des "${WHAT[$it]}: not caught: ${l:-no result}"; fi;;
      esac;;
    bench)
      row=$(awk -F, 'NR == 2' $F/ci_rows.csv); IFS=, read -r cell pin out edge cor s l _ sup int _ <<< "$row"
      r=""
      # each bench's value of the row's arc: "<bench> <pJ> in|out", or "<bench> none -" where it wrote none
      for b in bug ok; do
        src=$D/src; [ $b = ok ] && src=.
        OV_CHAR_POINTS="$s $l" tclsh $src/char/cellchar.tcl $B/ext $D/$b tt_025C_3v30 $cell > $D/$b.log 2>&1
        r+=$(tclsh <<T
source tech/spec.tcl
if {[catch {set fh [open $D/$b/$cell.tt_025C_3v30.char]; set ch [read \$fh]; close \$fh; set v [lindex [dict get \$ch arcs $pin ${edge}_power] 0 0]}]} { puts -nonewline "$b none - "; exit }
set lim [expr {max([spec power_rel] / 100.0 * abs($int), [spec power_supply_rel] / 100.0 * abs($sup))}]
puts -nonewline "$b [format %.4f \$v] [expr {abs(\$v - $int) <= \$lim ? "in" : "out"}] "
T
)
      done
      read -r _ vb jb _ vo jo <<< "$r"
      if [ "$jb" = out ] && [ "$jo" = in ]; then pass $item_des "${WHAT[$it]}: $cell $pin->$out $edge at $s ns, $l pF: the copy writes $vb pJ, outside the limit of the row's $int; the product $vo, inside"
      else fail $item_des "${WHAT[$it]}: the copy $vb ($jb), the product $vo ($jo), the row $int (see $D/bug.log, $D/ok.log)"; fi;;
  esac
done
