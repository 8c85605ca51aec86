#!/bin/bash
# tests/case_c07.sh <case folder> <test dir> <outdir> : case c-07 (issue 52), Liberty entries against
# simulations made apart from the characterization bench. Run by stage cases after stage liberty
# (its simulations under <test dir>: sweep, leak, and stage function's samples).
# One line per item, "case_c07|<item>|PASS|FAIL|<why>":
#   unchanged    the committed Liberty of every corner: tests/libcheck.sh passes the cells the case
#                changes
#   <copy>       every row of the table in the case's README.md (| <copy> | <change> | ... |): the
#                change made in a copy of each corner's Liberty (tests/damage/libedit.py), and
#                tests/libcheck.sh must FAIL it at every corner with a line naming the cell, the arc or
#                pin and the entry (below); a row this script does not know is a FAIL
#   values       the case's independent values against this project's own simulations (the sweep of
#                tests/arcsim.tcl, its pin capacitances, tests/func.tcl's samples): the inverters'
#                arcs negative unate at every corner; c2_1 A->Q rise and fall at tt, 0.12 ns, 5.5 fF
#                within entry_rel; or2_1 A->X rise internal energy within power_rel; c2_1 pin B's
#                capacitance (the greatest over its states and edges) within cap_rel; the C-element
#                holding Q for (0,1) and (1,0); each number read from the README's text (a number it
#                no longer states is a FAIL)
F=$1; T=$2; O=$3
r() { echo "case_c07|$1|$2|$(echo "$3" | tr '\n' ' ' | cut -c1-1500)"; }
spec() { tclsh <<< "source tech/spec.tcl; puts [spec $1]"; }
rm -rf "$O"; mkdir -p "$O"
CORNERS="tt_025C_3v30 ss_125C_3v00 ff_n40C_3v60"
[ -s "$F/README.md" ] || { r table FAIL "no $F/README.md"; exit 0; }
I=ovtac_hv__
# the edits of each copy (tests/damage/libedit.py; ; between two), the cells they touch, and the words the failing
# line must hold (a ~ in a word stands for a space)
declare -A EDITS CELLS WORDS
EDITS[sense]="sense|${I}inv_1|Y|A|*|positive_unate;sense|${I}inv_2|Y|A|*|positive_unate;sense|${I}inv_4|Y|A|*|positive_unate"
CELLS[sense]="${I}inv_1 ${I}inv_2 ${I}inv_4"; WORDS[sense]="timing_sense A->Y"
EDITS[edge]="swap|${I}c2_1|Q|A|*|cell_rise|cell_fall"; CELLS[edge]="${I}c2_1"; WORDS[edge]="A->Q cell_rise cell_fall"
EDITS[energy]="scale|${I}or2_1|X|A|*|rise_power|2;scale|${I}or2_1|X|B|*|rise_power|2"; CELLS[energy]="${I}or2_1"; WORDS[energy]="rise_power A->X B->X"
EDITS[leakage]="leakage|${I}inv_1|2"; CELLS[leakage]="${I}inv_1"; WORDS[leakage]="LEAKAGE Liberty"
EDITS[capacitance]="cap|${I}c2_1|A|0.5"; CELLS[capacitance]="${I}c2_1"; WORDS[capacitance]="capacitance pin~A"
EDITS[statetable]="row|${I}c2_1|L H : -|L;row|${I}c2_1|H L : -|L"; CELLS[statetable]="${I}c2_1"; WORDS[statetable]="statetable pin~Q"
# each row's change, as the README says it, must name what the edits do
declare -A SAYS
SAYS[sense]="timing_sense : positive_unate"; SAYS[edge]="cell_rise"; SAYS[energy]="rise_power"
SAYS[leakage]="leakage_power"; SAYS[capacitance]="capacitance"; SAYS[statetable]="L H : - : N"
ALL="${I}inv_1 ${I}inv_2 ${I}inv_4 ${I}c2_1 ${I}or2_1"
# check <item> <folder> <cells>: tests/libcheck.sh on each corner's Liberty in <folder>
check() {
  local k; for k in $CORNERS; do bash tests/libcheck.sh $2/ovtac_hv__$k.lib $k $T $3 > $O/$1.$k.txt 2>&1; done
}
check unchanged lib "$ALL"
bad=""
for k in $CORNERS; do grep -q "^LIBCHECK $k PASS " $O/unchanged.$k.txt || bad+="$k: $(grep ' FAIL \|^LIBCHECK' $O/unchanged.$k.txt | head -3 | tr '\n' ' '); "; done
[ -z "$bad" ] && r unchanged PASS "tests/libcheck.sh passes $ALL at every corner" || r unchanged FAIL "$bad"
rows=$(grep '^| *[a-z]* *|' "$F/README.md" | grep -v '^| *copy *|')
[ -n "$rows" ] || { r table FAIL "no | <copy> | row in $F/README.md"; exit 0; }
while IFS='|' read -r _ copy change _; do
  copy=$(echo $copy)
  if [ -z "${EDITS[$copy]}" ]; then r "$copy" FAIL "a row this script does not know (rows known: ${!EDITS[*]})"; continue; fi
  if [[ "$change" != *"${SAYS[$copy]}"* ]]; then r "$copy" FAIL "the row's change no longer says '${SAYS[$copy]}': $change"; continue; fi
  d=$O/$copy; mkdir -p $d; err=""
  IFS=';' read -r -a ed <<< "${EDITS[$copy]}"
  for k in $CORNERS; do
    python3 tests/damage/libedit.py lib/ovtac_hv__$k.lib $d/ovtac_hv__$k.lib "${ed[@]}" 2> $d/edit_$k.err \
      || err+="$k: $(cat $d/edit_$k.err) "
  done
  [ -z "$err" ] || { r "$copy" FAIL "the copy could not be made: $err"; continue; }
  check $copy $d "${CELLS[$copy]}"
  bad=""; said=""
  for k in $CORNERS; do
    # leakage doubled where every state is under leak_abs (ff: inv_1's 0.36 pW and 0): the change lies
    # within the specification's limit there, and the copy must pass at that corner
    if [ $copy = leakage ]; then
      mx=$(sed -n "/cell (${CELLS[$copy]})/,/[^_]pin (/p" lib/ovtac_hv__$k.lib | sed -n 's/^ *value : \([0-9.eE+-]*\);/\1/p' | sort -g | tail -1)
      if awk -v m="$mx" -v a="$(spec leak_abs)" 'BEGIN {exit !(m < a)}'; then
        grep -q "^LIBCHECK $k PASS " $O/$copy.$k.txt && said+="$k: every state under leak_abs ($mx nW at most), doubled within the limit: passes; " \
          || bad+="$k: every state under leak_abs, yet the copy failed: $(grep ' FAIL ' $O/$copy.$k.txt | head -1); "
        continue
      fi
    fi
    grep -q "^LIBCHECK $k FAIL " $O/$copy.$k.txt || { bad+="$k: the checks passed the copy; "; continue; }
    for c in ${CELLS[$copy]}; do
      l=$(grep " $c $k FAIL " $O/$copy.$k.txt | tr '\n' ' ')
      miss=""
      for w in ${WORDS[$copy]}; do [[ "$l" == *"${w//\~/ }"* ]] || miss+=" '${w//\~/ }'"; done
      [ -n "$l" ] && [ -z "$miss" ] || bad+="$k $c: no FAIL line naming$miss (${l:-none}); "
      [ $k = tt_025C_3v30 ] && [ -n "$l" ] && said+="${l:0:300} "
    done
  done
  [ -z "$bad" ] && r "$copy" PASS "FAIL as the case expects (tt's lines; a corner where the change cannot be seen says so): $said" || r "$copy" FAIL "$bad"
done <<< "$rows"
# the case's own values against this project's simulations
num() { grep -o "$1" "$F/README.md" | head -1 | sed 's/ ns$//' | grep -o '[0-9][0-9.]*$'; }
bad=""; said=""
rise=$(num 'rise 0\.[0-9]* ns'); rise=${rise%.}; fall=$(num 'fall 0\.[0-9]* ns'); fall=${fall%.}
en=$(num 'rise internal energy 0\.[0-9]*'); cap=$(num 'pin B capacitance [0-9.]*')
[ -n "$rise" ] && [ -n "$fall" ] && [ -n "$en" ] && [ -n "$cap" ] \
  || bad+="the README no longer states the values read here (rise '$rise', fall '$fall', energy '$en', capacitance '$cap'); "
sw=$T/sweep; c2=$sw/${I}c2_1.tt_025C_3v30.txt; o2=$sw/${I}or2_1.tt_025C_3v30.txt
for k in $CORNERS; do for c in inv_1 inv_2 inv_4; do
  f=$sw/$I$c.$k.txt
  if [ ! -s $f ]; then bad+="no sweep of $c at $k; "
  elif awk '$4 == $6 {x=1} END {exit !x}' $f; then bad+="$c at $k: an event moves Y the input's way ($(awk '$4 == $6' $f | head -1)); "; fi
done; done
said+="inverters: every simulated event moves Y against A (negative unate) at every corner; "
if [ -z "$bad" ]; then
  read -r sr sf <<< "$(awk '$3 == "A" && $5 == "Q" && $7 == 0.12 && $8 == 0.0055 {if ($6 == "rise" && $12 > r) r = $12; if ($6 == "fall" && $12 > f) f = $12} END {print r, f}' $c2)"
  se=$(awk -v v=3.3 '$3 == "A" && $5 == "X" && $6 == "rise" && $7 == 0.12 && $8 == 0.0055 {e = ($14 - $15 * 0.5 * $8 * v * v) / $15; if (e > m) m = e} END {print m}' $o2)
  sc=$(awk '$3 == "B" {print $10}' $sw/${I}c2_1.tt_025C_3v30.cap.txt 2>/dev/null | sort -g | tail -1)
  ER=$(spec entry_rel); PR=$(spec power_rel); CR=$(spec cap_rel)
  for x in "c2_1 A->Q rise (ns)|$rise|$sr|$ER" "c2_1 A->Q fall (ns)|$fall|$sf|$ER" "or2_1 A->X rise energy (pJ)|$en|$se|$PR" "c2_1 pin B capacitance (fF)|$cap|$sc|$CR"; do
    IFS='|' read -r what theirs ours tol <<< "$x"
    if [ -z "$ours" ] || ! awk -v a="$theirs" -v b="$ours" -v t="$tol" 'BEGIN {exit !(b > 0 && (a - b) / b <= t / 100 && (b - a) / b <= t / 100)}'; then
      bad+="$what: the case $theirs, this project's simulation ${ours:-none} (limit $tol %); "
    else said+="$what: the case $theirs, here $ours; "; fi
  done
fi
# the C-element holds Q: (0,1) after (0,0) keeps 0, (1,0) after (1,1) keeps 1, in every samples file
for s in $T/func/*/func_*_samples.txt; do
  h=$(awk -v c=${I}c2_1 '$2 == c {print $5, $6}' $s | awk '{v[NR] = $1; q[NR] = $2} END {
      for (i = 2; i <= NR; i++) {
        if (v[i-1] == "A=0,B=0" && v[i] ~ /^A=(0,B=1|1,B=0)$/ && q[i] != "Q=0") print "Q after " v[i-1] " then " v[i] ": " q[i];
        if (v[i-1] == "A=1,B=1" && v[i] ~ /^A=(0,B=1|1,B=0)$/ && q[i] != "Q=1") print "Q after " v[i-1] " then " v[i] ": " q[i];
        if (v[i-1] ~ /^A=(0,B=0|1,B=1)$/ && v[i] ~ /^A=(0,B=1|1,B=0)$/) n++ }
      print "n", n + 0 }')
  n=$(sed -n 's/^n //p' <<< "$h")
  [ "${n:-0}" -ge 2 ] || bad+="$s: no hold vector of c2_1 after (0,0) or (1,1); "
  grep -v '^n ' <<< "$h" | grep -q . && bad+="$s: $(grep -v '^n ' <<< "$h" | head -2 | tr '\n' ' '); "
done
ls $T/func/*/func_*_samples.txt > /dev/null 2>&1 || bad+="no samples of tests/func.tcl; "
said+="c2_1 holds Q for (0,1) and (1,0) in tests/func.tcl's samples"
[ -z "$bad" ] && r values PASS "$said" || r values FAIL "$bad"
exit 0
