#!/bin/bash
# stage: one ngspice thread a run (strace)
# Every ngspice bench runs its decks on one thread: each bench on a small cell, then its decks again in
# ngspice under strace, counting the threads it creates (tests/threads.sh; rt_margin on
# build/macro/rca4.rc.spice from the macro stage).
source "$(dirname "$0")/common.sh"
bash tests/threads.sh $B $T/threads > $T/threads.txt 2>&1
for b in cellchar func eofa tie drive c2perf rt_margin resim leaksim; do
  grep "^threads|$b|" $T/threads.txt >> $RES || rec threads $b FAIL "no result: $(tail -2 $T/threads.txt | tr '\n' ' ')"
done
exit 0
