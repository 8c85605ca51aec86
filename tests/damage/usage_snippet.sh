#!/bin/bash
# a README "Using the library" block gone stale (item: the tool): in a copy of README.md, the first
# library path (lib/ovtac_hv... or build/mag) of that tool's block gets a wrong name; tests/usage.sh
# on that copy must fail that tool's line, naming the path (Magic: its new cell left empty), and
# pass the other four
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; tool=$DES
  awk -v m="<!-- usage:$tool -->" '
    index($0, m)==1 {f=1}
    f && !done && match($0, /lib\/ovtac_hv|build\/mag/) {
      $0 = substr($0, 1, RSTART+RLENGTH-1) "_stale" substr($0, RSTART+RLENGTH); done=1; f=0 }
    {print}' README.md > $D/README.md
  broken=$(grep -m1 "_stale" $D/README.md)
  path=$(echo "$broken" | grep -o '[a-z/]*_stale[^ ]*' | head -1)
  out=$(bash tests/usage.sh $B $D/usage $D/README.md)
  line=$(echo "$out" | grep "^usage_$tool|")
  others=$(echo "$out" | grep -v "^usage_$tool|" | grep -c '|PASS|')
  case $tool in magic) why="0 subcells";; *) why=$path;; esac
  if [ -n "$path" ] && [[ "$line" == *"|FAIL|"*"$why"* ]] && [ "$others" = 4 ]; then
    pass "$tool" "'$broken' in a README copy: caught by tests/usage.sh: ${line#*|FAIL|}"
  else fail "$tool" "'${broken:-nothing changed}' in a README copy, tests/usage.sh said: $(echo "$out" | tr '\n' ';')"; fi
done
