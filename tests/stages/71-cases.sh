#!/bin/bash
# stage: cases the issues name (tests/fixtures/c-NN)
# c-01 (issue 46): an AND-OR arc's delay in every side-input state, simulated apart from the project
# (tests/fixtures/c-01/README.md says how). This project's own bench (tests/arcsim.tcl, not the
# characterization bench) must reproduce ci_rows.csv within 1 %; the committed Liberty, as OpenSTA
# reads it with each row's state set (tests/libsta.tcl), must hold each row of ci_rows.csv and of
# side_states.csv within 10 % in its state's table, and its table without a state must not be below
# the slowest state by more than 2 % (tests/sidestates.tcl). The Liberty writer's greatest value over
# the states (tabmax, char/corners.tcl) is checked on unequal tables in both orders.
# c-04 (issue 47): the case's own arrangements (each adder alone between two taps, one row, and the
# same mirrored) placed from its table, apart from the gate's plan, in Magic drc(full) and the kit
# deck (tests/case_c04.sh): 0 errors, or in Magic the count docs/unmet.md lists for that cell.
source "$(dirname "$0")/common.sh"
mkdir -p $T/cases
MAGIC="$MAGIC" bash tests/case_c04.sh tests/fixtures/c-04/README.md $B/mag $B/gds docs/unmet.md $T/cases/c04 > $T/cases/c04.txt 2>&1
grep -q '^case_c04|' $T/cases/c04.txt || rec case_c04 all FAIL "no result (see $T/cases/c04.txt)"
grep '^case_c04|' $T/cases/c04.txt >> $RES
F=tests/fixtures/c-01
tclsh tests/sidestates.tcl sim $F/ci_rows.csv $B/ext $T/cases/c01_sim > $T/cases/c01_sim.txt 2>&1
l=$(grep '^SIDESIMS ' $T/cases/c01_sim.txt)
case "$l" in
  "SIDESIMS PASS "*) rec case_c01 "ci_rows bench" PASS "tests/arcsim.tcl reproduces the case: ${l#SIDESIMS PASS }";;
  *) rec case_c01 "ci_rows bench" FAIL "${l:-no result: $(tail -2 $T/cases/c01_sim.txt | tr '\n' ' ')} (see $T/cases/c01_sim.txt)";;
esac
for rows in ci_rows side_states; do
  tclsh tests/sidestates.tcl check $F/$rows.csv lib $T/cases/c01_$rows > $T/cases/c01_$rows.txt 2>&1
  l=$(grep '^SIDES ' $T/cases/c01_$rows.txt)
  case "$l" in
    "SIDES PASS "*) rec case_c01 "$rows Liberty" PASS "${l#SIDES PASS }";;
    *) rec case_c01 "$rows Liberty" FAIL "${l:-no result} $(grep -m2 ' FAIL ' $T/cases/c01_$rows.txt | tr '\n' ' ') (see $T/cases/c01_$rows.txt)";;
  esac
done
# the writer's greatest value: unequal tables, each greater somewhere, in both orders
r=$(tclsh <<'T' 2>&1
source char/corners.tcl
set a {{1 5} {2 0.5}}; set b {{3 2} {2 0.7}}; set want {{3 5} {2 0.7}}
puts "[expr {[tabmax [list $a $b]] eq $want && [tabmax [list $b $a]] eq $want && [tabmax [list $a $b $a]] eq $want}] [tabmax [list $a $b]] [tabmax [list $b $a]]"
T
)
[ "${r%% *}" = 1 ] && rec liberty_default tabmax PASS "the greatest of unequal tables in either order: ${r#* }" \
  || rec liberty_default tabmax FAIL "not the greatest of unequal tables in both orders: $r"
exit 0
