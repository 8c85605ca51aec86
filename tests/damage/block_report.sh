#!/bin/bash
# batch
# signoff/block_judge.sh on damaged copies of a block's report (build/blocks/<block>/report.txt, as
# this run's blocks/block.sh wrote it). Item <block>: for every line the judge reads, two copies,
#   missing   the line taken out
#   garbled   its value made a non-number ("x" in its place: a count, a number, PASS, the slack, the
#             unannotated count)
# and for each corner's worst slack, two more: past (-0.001 ns, one step below met's limit of 0: that
# corner's met term alone must FAIL) and limit (0.000: every term keeps its verdict)
# each of which must turn that line's terms (route, util, taps, warnings, drc_magic, drc_kit,
# drc_lydrc, drc_hv, lvs, spef, spef_magic; sta, met and annotation of each corner) to FAIL while every
# other term keeps the verdict it has on the undamaged copy; and two of the whole report,
#   no_report   the report removed: the judge prints report|FAIL and exits 1
#   truncated   the report cut after its lvs line: every term of a line cut off FAILs
# The item PASSes when every copy is caught; its message counts them and names any not caught.
source "$(dirname "$0")/common.sh"
# judge <report>: "<term> <verdict>" lines (the least utilisation 0, so the util term is judged too)
judge() { bash signoff/block_judge.sh "$1" 0 2>&1 | awk -F'|' '{print $1, $2}'; }
for it in "${ITEMS[@]}"; do
  item "$it"; r=$B/blocks/$DES/report.txt
  [ -s $r ] || { fail $DES "no report $r (make test builds it)"; continue; }
  base=$(judge $r)
  nb=$(echo "$base" | grep -c ' PASS$')
  if [ "$nb" != "$(echo "$base" | wc -l)" ] || [ "$nb" -lt 16 ]; then
    fail $DES "the undamaged report does not pass every term: $(echo "$base" | grep -v ' PASS$' | tr '\n' ';')"; continue
  fi
  ks=$(echo "$base" | sed -n 's/^sta:\([^ ]*\) .*/\1/p')
  # the copies: "<name> <terms that must FAIL> | <awk program over the report>"
  cases=()
  for key in route_violations:route utilisation:util taps:taps openroad_warnings:warnings drc_magic:drc_magic \
             drc_kit:drc_kit drc_lydrc:drc_lydrc drc_hv:drc_hv lvs:lvs spef:spef spef_magic:spef_magic; do
    l=${key%%:*}; t=${key#*:}
    cases+=("${l}_missing|$t|\$1 == \"$l\" {next} {print}")
    if [ $l = spef ]; then cases+=("${l}_garbled|$t|\$1 == \"$l\" {\$3 = \"x\"} {print}")
    else cases+=("${l}_garbled|$t|\$1 == \"$l\" {\$2 = \"x\"} {print}"); fi
  done
  for k in $ks; do
    cases+=("sta_${k}_missing|sta:$k met:$k annotation:$k|\$1 == \"sta\" && \$2 == \"$k\" {next} {print}")
    cases+=("slack_${k}_garbled|sta:$k met:$k|\$1 == \"sta\" && \$2 == \"$k\" {\$4 = \"x\"} {print}")
    # the limit of met:<corner>, a worst slack not below 0: one step (1 ps, as blocks/sta.tcl prints
    # it) below it, that corner alone (must FAIL), and at it (must keep every verdict)
    cases+=("slack_${k}_past|met:$k|\$1 == \"sta\" && \$2 == \"$k\" {\$4 = \"-0.001\"} {print}")
    cases+=("slack_${k}_limit||\$1 == \"sta\" && \$2 == \"$k\" {\$4 = \"0.000\"} {print}")
    cases+=("unannotated_${k}_garbled|annotation:$k|\$1 == \"sta\" && \$2 == \"$k\" {for (i = 3; i < NF; i++) if (\$i == \"unannotated\") \$(i + 1) = \"x\"} {print}")
  done
  ok=0; bad=""
  for c in "${cases[@]}"; do
    name=${c%%|*}; rest=${c#*|}; want=${rest%%|*}; prog=${rest#*|}
    awk "$prog" $r > $D/$name.txt
    if cmp -s $r $D/$name.txt; then bad+=" $name (the copy is unchanged)"; continue; fi
    got=$(judge $D/$name.txt)
    # every term: FAIL when it is one of <want>, else its undamaged verdict
    exp=$(echo "$base" | awk -v w=" $want " 'index(w, " " $1 " ") {print $1, "FAIL"; next} {print}')
    [ "$got" = "$exp" ] && ok=$((ok + 1)) || bad+=" $name ($(diff <(echo "$exp") <(echo "$got") | grep '^>' | cut -c3- | tr '\n' ',' | cut -c1-80))"
  done
  # the whole report
  o=$(bash signoff/block_judge.sh $D/none.txt 0 2>&1); rc=$?
  [ $rc = 1 ] && [[ "$o" == "report|FAIL|"* ]] && ok=$((ok + 1)) || bad+=" no_report (exit $rc: $o)"
  awk '{print} $1 == "lvs" {exit}' $r > $D/truncated.txt
  got=$(judge $D/truncated.txt)
  cut=$(awk '$1 == "lvs" {f = 1; next} f {print $1}' $r | sort -u | tr '\n' ' ')
  exp=$(echo "$base" | awk '$1 ~ /^(spef|spef_magic|sta:.*|met:.*|annotation:.*)$/ {print $1, "FAIL"; next} {print}')
  [ "$got" = "$exp" ] && ok=$((ok + 1)) || bad+=" truncated"
  n=$(( ${#cases[@]} + 2 ))
  if [ -z "$bad" ]; then
    pass $DES "$ok of $n damaged reports judged as required: each line the judge reads missing and garbled, each corner's slack one step past met's limit and at it (${#cases[@]}), the report removed, the report cut after lvs (${cut% })"
  else fail $DES "$ok of $n damaged reports judged as required; not:$bad"; fi
done
