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
# c-02 (issue 48): leakage per state. The committed Liberty (tests/libleak.py) and this project's own
# simulation at a gmin 1000 times below the bench's (tests/leaksim.tcl) must each be within 5 % or
# 0.001 nW (tech/spec.tcl leak_rel, leak_abs) of every row of ci_rows.csv; the Liberty likewise of
# every row of leakage.csv.
# c-03 (issue 49): the internal energy of each arc's own event. This project's own bench
# (tests/arcsim.tcl) must reproduce ci_rows.csv (c2_1 and c3_1 at tt) within 2 %; the committed Liberty,
# read by liberty-parser (tests/libpower.tcl), must hold every row of ci_rows.csv and of
# internal_power.csv within tech/spec.tcl's power_rel (or power_supply_rel of the row's supply energy
# where larger; tests/powercase.tcl).
# c-08 (issue 50): make block on two outputs shorted on one net and on an input of a net nothing drives
# (each refused before placement with one ERROR line naming the net), on a block that misses its
# constraints (a non-zero exit naming each corner's negative slack), on the control, and on the
# control's clock period 0.4 ps each side of its slowest arrival, and the worst slack over two path
# groups in either order (tests/case_c08.sh).
# c-05 (issue 51): LVS of ao21_1's own extraction (into the case's folder) against the case's CDL files:
# the unchanged cell passes, two ports exchanged in the .SUBCKT line fail naming both, a device's W
# or L just past the kit's tolerance fails naming the device and the property, just inside passes
# (tests/case_c05.sh; the verdicts and what each change names come from the case's README table).
# c-07 (issue 52): six changes to copies of the committed Liberty (every corner), each of which the
# Liberty checks of stage liberty (tests/libcheck.sh, against that stage's simulations) must fail
# naming the cell, the arc or pin and the entry, the unchanged Liberty passing; the case's own values
# against this project's simulations (tests/case_c07.sh; its rows come from the case's README table).
source "$(dirname "$0")/common.sh"
mkdir -p $T/cases
bash tests/case_c07.sh tests/fixtures/c-07 $T $T/cases/c07 > $T/cases/c07.txt 2>&1
for f in unchanged sense edge energy leakage capacitance statetable values; do
  grep -q "^case_c07|$f|" $T/cases/c07.txt || rec case_c07 $f FAIL "no result (see $T/cases/c07.txt)"
done
grep '^case_c07|' $T/cases/c07.txt >> $RES
D=$T/cases/c05; rm -rf $D; mkdir -p $D
bash gen/extract.sh $B/mag $D/ext lvs ovtac_hv__ao21_1 > $D/ext.log 2>&1
bash tests/case_c05.sh tests/fixtures/c-05 $D/ext/ovtac_hv__ao21_1.lvs.spice $D/lvs > $T/cases/c05.txt 2>&1
for f in ao21_1 port_swap w_past l_past w_inside; do
  grep -q "^case_c05|$f.cdl|" $T/cases/c05.txt || rec case_c05 $f.cdl FAIL "no result (see $T/cases/c05.txt, $D/ext.log)"
done
grep '^case_c05|' $T/cases/c05.txt >> $RES
F=tests/fixtures/c-03; D=$T/cases/c03
rm -rf $D; mkdir -p $D
tclsh tests/powercase.tcl sim $F/ci_rows.csv $B/ext $D/sim > $D/sim.txt 2>&1
l=$(grep '^POWSIMS ' $D/sim.txt)
case "$l" in
  "POWSIMS PASS "*) rec case_c03 "ci_rows bench" PASS "tests/arcsim.tcl reproduces the case: ${l#POWSIMS PASS }";;
  *) rec case_c03 "ci_rows bench" FAIL "${l:-no result: $(tail -2 $D/sim.txt | tr '\n' ' ')} $(grep -m2 ' FAIL ' $D/sim.txt | tr '\n' ' ') (see $D/sim.txt)";;
esac
for rows in ci_rows internal_power; do
  tclsh tests/powercase.tcl check $F/$rows.csv lib $D/$rows > $D/$rows.txt 2>&1
  l=$(grep '^POWROWS ' $D/$rows.txt)
  case "$l" in
    "POWROWS PASS "*) rec case_c03 "$rows Liberty" PASS "${l#POWROWS PASS }";;
    *) rec case_c03 "$rows Liberty" FAIL "${l:-no result: $(tail -2 $D/$rows.txt | tr '\n' ' ')} $(grep -m2 ' FAIL ' $D/$rows.txt | tr '\n' ' ') (see $D/$rows.txt)";;
  esac
done
F=tests/fixtures/c-02; D=$T/cases/c02
rm -rf $D; mkdir -p $D
for k in tt_025C_3v30 ss_125C_3v00; do
  $B/venv/bin/python tests/libleak.py lib/ovtac_hv__$k.lib > $D/dump_$k.txt 2> $D/dump_$k.err || : > $D/dump_$k.txt
  for c in $(awk -F, -v k=${k%%_*} 'NR > 1 && $2 == k {print $1}' $F/ci_rows.csv | sort -u); do
    tclsh tests/leaksim.tcl sim $D/dump_$k.txt $B/ext $D $k $c >> $D/sim.log 2>&1
  done
done
for rows in ci_rows leakage; do
  sd=$D; [ $rows = leakage ] && sd=""
  tclsh tests/leaksim.tcl case $F/$rows.csv $D $sd > $D/$rows.txt 2>&1
  l=$(grep '^CASE ' $D/$rows.txt)
  case "$l" in
    "CASE PASS "*) rec case_c02 $rows PASS "${l#CASE PASS }";;
    *) rec case_c02 $rows FAIL "${l:-no result: $(tail -2 $D/$rows.txt | tr '\n' ' ')} $(grep -m2 'FAIL' $D/$rows.txt | tr '\n' ' ') (see $D/$rows.txt, $D/sim.log)";;
  esac
done
MAGIC="$MAGIC" bash tests/case_c04.sh tests/fixtures/c-04/README.md $B/mag $B/gds docs/unmet.md $T/cases/c04 > $T/cases/c04.txt 2>&1
grep -q '^case_c04|' $T/cases/c04.txt || rec case_c04 all FAIL "no result (see $T/cases/c04.txt)"
grep '^case_c04|' $T/cases/c04.txt >> $RES
bash tests/case_c08.sh tests/fixtures/c-08 $T/cases/c08 > $T/cases/c08.txt 2>&1
for n in twodrv undriven tight control past inside groups_fwd groups_rev; do
  grep -q "^case_c08|$n|" $T/cases/c08.txt || rec case_c08 $n FAIL "no result (see $T/cases/c08.txt)"
done
grep '^case_c08|' $T/cases/c08.txt >> $RES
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
