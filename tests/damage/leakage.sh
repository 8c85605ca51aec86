#!/bin/bash
# batch
# Leakage (issue 48), against make test's own simulations (stage liberty: $T/leak; cases: $T/cases/c02;
# macro: $T/macro_leak and the macros' reports). Items:
#   <cell>@<corner>@<max|min|mean>@<up|down|inup|indown>: in a copy of the corner's Liberty cut to
#     that cell (tests/damage/libleakset.py), the state the simulation gives most leakage (max) or
#     least (min), or cell_leakage_power (mean, against the mean of the simulated states), set to
#     the 3-significant-digit number just past the check's limit above (up) or below (down): the
#     leakage check (tests/leaksim.tcl check) must FAIL the cell; or just inside it (inup, indown):
#     it must PASS. The limit: the larger of leak_rel % and leak_abs nW of the simulation (tech/spec.tcl)
#   <cell>@<corner>@<x2|swap|removed|twice|garbled|unit|nosim|gmin>: every leakage value doubled; the
#     largest and least simulated states' values exchanged; the largest state's group taken out,
#     written twice, its number made unreadable; leakage_power_unit "1pW"; the cell's simulation
#     removed; and a copy of char/leakage.tcl without its gmin (a planted bug: ngspice's default,
#     1e-12 S) characterizes the cell's leakage again, its values written into the copy. Each must FAIL
#   c02@<garbled|norows|liberty>: case c-02 (tests/fixtures/c-02/ci_rows.csv) with one row's number
#     cut, with its header alone, and against a Liberty reading whose inv_1 !A at tt is just past the
#     limit of its row: the case's check must FAIL
#   <macro>@<corner>@<up|down|doc|readme>: the macro's leakage figure (macro/rt_margin.tcl's RTLEAK)
#     just past the limit of tests/leaksim.tcl's own operating point above and below (its check must
#     FAIL); the datasheet's figure and the README's table row one digit off (the docs check must FAIL)
source "$(dirname "$0")/common.sh"
mkdir -p $DC
PY=$B/venv/bin/python
spec() { tclsh <<< "source tech/spec.tcl; puts [spec $1]"; }
REL=$(spec leak_rel); ABS=$(spec leak_abs)
# past|inside <up|down> <value>: the 3-significant-digit number just past (or just inside) the limit
# of <value> above or below it ("none" where there is none: below 0)
edge() {
  python3 - "$1" "$2" "$3" "$REL" "$ABS" <<'PY'
import sys
from decimal import Decimal as D, ROUND_FLOOR
kind, side, v, rel, ab = sys.argv[1], sys.argv[2], D(sys.argv[3]), D(sys.argv[4]), D(sys.argv[5])
x = v + max(rel / 100 * abs(v), ab) if side == 'up' else v - max(rel / 100 * abs(v), ab)
if x <= 0:
    print('none'); sys.exit()
step = D(1).scaleb(x.adjusted() - 2)
below = (x / step).to_integral_value(ROUND_FLOOR) * step
if below == x:
    below -= step
above = below + step
if above == x:
    above += step
# strictly past or strictly inside the limit x: never on it
r = (above if side == 'up' else below) if kind == 'past' else (below if side == 'up' else above)
print(format(r.normalize(), 'f'))
PY
}
# the check on one cell's Liberty copy (its dump <lib>.dump): sets CK (its LEAKAGE line)
check_copy() {
  local lib=$1 c=$2 k=$3 simdir=${4:-$T/leak}
  # (a copy liberty-parser does not read fails as the stage does: leakage_read, and no cell checked)
  [ -s $lib.dump ] || { CK="LEAKAGE $c $k FAIL the copy does not read: $(cat $lib.err 2>/dev/null || echo 'no reading')"; return; }
  CK=$(tclsh tests/leaksim.tcl check $lib.dump $simdir $k $c 2>&1)
  grep -q "^LEAKAGE $c " <<< "$CK" && CK=$(grep "^LEAKAGE $c " <<< "$CK") || CK="no result: $(tail -1 <<< "$CK")"
}
# the simulated states of a cell: "<when> <nW>" lines
sims() { sed -n 's/^SIM \([^ ]*\) \([0-9.eE+-]*\) gmin .*/\1 \2/p' $T/leak/$1.$2/sim.txt 2>/dev/null; }
# the Liberty items in three passes (one Python process edits every copy, one reads them all:
# importing liberty-parser takes 0.5 s): the plan (JOBS: the edits; PLAN: item, folder, cell, corner,
# verdict wanted, what), the copies and their readings, the checks
JOBS=$DC/jobs.txt; PLAN=$DC/plan.txt; : > $JOBS; : > $PLAN
for it in "${ITEMS[@]}"; do
  item "$it"
  IFS=@ read -r c k a b <<< "$DES"
  case $c in
    c02)
      F=tests/fixtures/c-02/ci_rows.csv; S=$T/cases/c02
      [ -s $S/dump_tt_025C_3v30.txt ] || { fail $DES "no case run in $S (stage cases)"; continue; }
      mkdir -p $D/dumps; cp $S/dump_*.txt $D/dumps/
      case $k in
        garbled) awk -F, 'NR == 3 {sub(/[0-9]$/, "", $4); $4 = $4 "x"} {print}' OFS=, $F > $D/rows.csv;;
        norows) head -1 $F > $D/rows.csv;;
        liberty)
          cp $F $D/rows.csv
          r=$(awk -F, '$1 == "ovtac_hv__inv_1" && $2 == "tt" && $3 == "!A" {print $4}' $F)
          x=$(edge past up $r)
          awk -v x=$x '$1 == "STATE" && $2 == "ovtac_hv__inv_1" && $3 == "!A" {$4 = x} {print}' $S/dump_tt_025C_3v30.txt > $D/dumps/dump_tt_025C_3v30.txt;;
        *) fail $DES "unknown item"; continue;;
      esac
      l=$(tclsh tests/leaksim.tcl case $D/rows.csv $D/dumps $([ $k = liberty ] || echo $S) 2>&1 | grep '^CASE ')
      [[ "$l" == "CASE FAIL "* ]] && pass $DES "$k: caught: ${l#CASE FAIL }" || fail $DES "$k: not caught: ${l:-no result}"
      continue;;
    rca*)
      rt=$B/macro/${c}_rt.txt
      p=$(awk -v k=$k '$1 == "RTLEAK" && $3 == k {print $5}' $rt 2>/dev/null)
      [ -n "$p" ] || { fail $DES "no RTLEAK of $c at $k in $rt"; continue; }
      case $a in
        up|down)
          s=$(tclsh tests/leaksim.tcl macro $B/macro/$c.rc.spice $B/macro/$c.v $k $D/sim 2>&1 | awk '$1 == "MACROLEAK" {print $4}')
          x=$(edge past $a "$s")
          l=$(tclsh tests/leaksim.tcl macro $B/macro/$c.rc.spice $B/macro/$c.v $k $D/sim "$x" 2>&1 | grep '^MACROLEAK ')
          [[ "$l" == *" $k FAIL figure $x "* ]] && pass $DES "figure $x nW (simulation $s): caught: $l" || fail $DES "figure $x nW: not caught: ${l:-no result}";;
        doc|readme)
          cp docs/macro/rca4.md docs/macro/rca8.md README.md $D/
          # one digit off: the last digit of the figure up by one
          y=$(python3 -c "from decimal import Decimal as D; v=D('$p'); print(v + D(1).scaleb(v.as_tuple().exponent))")
          if [ $a = doc ]; then sed -i "s/^\*\*Leakage, $k:\*\* $p nW /**Leakage, $k:** $y nW /" $D/$c.md; cmp -s $D/$c.md docs/macro/$c.md && { fail $DES "could not plant: no figure $p in docs/macro/$c.md"; continue; }
          else sed -i "/^| leakage at spacer, tt \/ ss |/s/ $p / $y /" $D/README.md; cmp -s $D/README.md README.md && { fail $DES "could not plant: no $p in the README's table"; continue; }; fi
          l=$(tclsh tests/leaksim.tcl docs $D/README.md $B/macro/rca4_rt.txt $B/macro/rca8_rt.txt $D/rca4.md $D/rca8.md 2>&1 | grep ' FAIL ')
          [ -n "$l" ] && pass $DES "$p -> $y: caught: $l" || fail $DES "$p -> $y: not caught";;
        *) fail $DES "unknown item";;
      esac
      continue;;
  esac
  lib=lib/ovtac_hv__$k.lib
  S=$(sims $c $k)
  [ -n "$S" ] || { fail $DES "no simulation of $c at $k in $T/leak"; continue; }
  maxw=$(echo "$S" | sort -k2,2g | tail -1 | cut -d' ' -f1); maxv=$(echo "$S" | sort -k2,2g | tail -1 | cut -d' ' -f2)
  minw=$(echo "$S" | sort -k2,2g | head -1 | cut -d' ' -f1); minv=$(echo "$S" | sort -k2,2g | head -1 | cut -d' ' -f2)
  mean=$(echo "$S" | awk '{s += $2; n++} END {printf "%.10g", s / n}')
  want=FAIL; simdir=$T/leak
  case $a in
    max|min|mean)
      w=$maxw; v=$maxv; [ $a = min ] && { w=$minw; v=$minv; }; [ $a = mean ] && { w=-; v=$mean; }
      side=${b#in}; kind=past; [ "$b" != "$side" ] && { kind=inside; want=PASS; }
      x=$(edge $kind $side $v)
      [ "$x" = none ] && { fail $DES "could not plant: no value $side of $v nW past its limit"; continue; }
      op=state; [ $a = mean ] && op=mean
      echo "$lib $D/one.lib $c $op $w $x" >> $JOBS
      what="$a state $w -> $x nW (simulation $v nW, $kind the limit $side)";;
    x2) echo "$lib $D/one.lib $c scale 2" >> $JOBS; what="every value doubled";;
    swap) echo "$lib $D/one.lib $c swap $maxw $minw" >> $JOBS; what="$maxw and $minw exchanged";;
    removed) echo "$lib $D/one.lib $c remove $maxw" >> $JOBS; what="$maxw removed";;
    twice) echo "$lib $D/one.lib $c twice $maxw" >> $JOBS; what="$maxw written twice";;
    garbled) echo "$lib $D/one.lib $c garble $maxw" >> $JOBS; what="$maxw garbled";;
    unit) echo "$lib $D/one.lib $c unit 1pW" >> $JOBS; what="leakage_power_unit 1pW";;
    nosim) echo "$lib $D/one.lib $c none" >> $JOBS; mkdir -p $D/sims; simdir=$D/sims; what="the simulation removed";;
    gmin)
      # the planted bug: char/leakage.tcl without its gmin, in a copy of the sources
      mkdir -p $D/src; cp -r char gen tech $D/src/
      { echo "# deliberate test bug (tests/damage/leakage.sh): the leakage operating point at ngspice's default gmin"
        sed 's/ itl1=1000 gmin=\$g\\nop/ itl1=1000\\nop/' char/leakage.tcl; } > $D/src/char/leakage.tcl
      cmp -s <(tail -n +2 $D/src/char/leakage.tcl) char/leakage.tcl && { fail $DES "could not plant: no gmin in char/leakage.tcl's operating point"; continue; }
      tclsh $D/src/char/leakage.tcl $B/ext $D/run $k $c > $D/bug.txt 2> $D/bug.err || { fail $DES "the copy did not run: $(tail -1 $D/bug.err)"; continue; }
      # its values, written as the Liberty writes them, into one copy (a chain of edits)
      src=$lib
      while read -r _ w p; do
        x=$(python3 -c "print(0 if abs($p) < 1e-4 else float('%.3g' % $p))")
        echo "$src $D/one.lib $c state $w $x" >> $JOBS; src=$D/one.lib
      done < $D/bug.txt
      what="leakage characterized at the default gmin ($(head -1 $D/bug.txt | cut -d' ' -f2-) ...)";;
    *) fail $DES "unknown item"; continue;;
  esac
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$DES" "$D" "$c" "$k" "$want" "$simdir" "$what" >> $PLAN
done
# the copies, then their readings
python3 tests/damage/libleakset.py --jobs $JOBS > $DC/jobs.out 2>&1
$PY tests/libleak.py --each $(cut -f2 $PLAN | sed 's|$|/one.lib|' | while read -r f; do [ -s $f ] && echo $f; done) 2> $DC/dump.err
while IFS=$'\t' read -r des d c k want simdir what; do
  e=$(grep "^ERR $d/one.lib " $DC/jobs.out | head -1)
  [ -z "$e" ] || { fail $des "could not plant: ${e#ERR $d/one.lib }"; continue; }
  [ -s $d/one.lib ] || { fail $des "no copy made (see $DC/jobs.out)"; continue; }
  check_copy $d/one.lib $c $k $simdir
  if [ $want = FAIL ]; then
    [[ "$CK" == "LEAKAGE $c $k FAIL "* ]] && pass $des "$what: caught: ${CK#LEAKAGE $c $k FAIL }" || fail $des "$what: not caught: $CK"
  else
    [[ "$CK" == "LEAKAGE $c $k PASS "* ]] && pass $des "$what: passes, as a value inside the limit must: $CK" || fail $des "$what: refused inside the limit: $CK"
  fi
done < $PLAN
