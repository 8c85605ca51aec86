#!/bin/bash
# stage: README usage blocks
# The README's "Using the library" blocks, run as written with each tool (tests/usage.sh).
source "$(dirname "$0")/common.sh"
bash tests/usage.sh $B $T/usage > $T/log/usage.log 2>&1
for k in openroad opensta yosys icarus magic; do
  l=$(grep "^usage_$k|" $T/log/usage.log)
  [ -n "$l" ] && echo "$l" >> $RES || rec usage_$k README FAIL "no result: $(tail -2 $T/log/usage.log)"
done
exit 0
