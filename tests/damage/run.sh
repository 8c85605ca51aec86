#!/bin/bash
# tests/damage/run.sh <build> <testdir> <seed> "<logic cells>" <jobs> — every damage case, <jobs>
# at a time; prints the cases' result lines in a fixed order
here=$(dirname "$0")
mkdir -p $2/damage
CASES=$(ls $here/*.sh | grep -v '/common.sh$\|/run.sh$' | sort)
for f in $CASES; do
  while [ "$(jobs -rp | wc -l)" -ge "${5:-1}" ]; do wait -n; done
  OMP_NUM_THREADS=1 bash $f "$1" "$2" "$3" "$4" > "$2/damage/$(basename $f .sh).res" 2>&1 &
done
wait
for f in $CASES; do
  n=$(basename $f .sh); r=$2/damage/$n.res
  grep "^damage_$n|" $r 2>/dev/null || echo "damage_$n|-|FAIL|case produced no result: $(tail -2 $r 2>/dev/null | tr '\n' ' ')"
done
