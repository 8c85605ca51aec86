#!/bin/bash
# tests/rt_report.sh <docs/rt_sweep.txt> <rt margins of this run> : the committed sweep report holds
# the worst margins this run measured (its RTMIN lines: macro, corner, ps). One line
# "<macro corner>|PASS|FAIL|<why>" per margin measured; a report without a line for it fails.
rep=$1; run=$2
n=0
while read -r _ top corner v _; do
  n=$((n + 1))
  r=$(awk -v t=$top -v k=$corner '$1=="RTMIN" && $2==t && $3==k {print $4; exit}' "$rep" 2>/dev/null)
  if [ "$r" = "$v" ]; then echo "${top%_flat} ${corner%%_*}|PASS|$v ps in $rep as measured"
  else echo "${top%_flat} ${corner%%_*}|FAIL|measured $v ps, $rep says ${r:-nothing}: update it from this run"; fi
done < <(grep '^RTMIN' "$run" 2>/dev/null)
[ $n -gt 0 ] || echo "rt_sweep|FAIL|no margin measured in $run"
