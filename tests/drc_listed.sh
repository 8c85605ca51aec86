#!/bin/bash
# tests/drc_listed.sh <unmet.md> <report> <cell> : the verdict on one cell's Magic drc(full) between
# two taps (signoff/drc.tcl tapped: "<cell> <n>", then "  unflipped <n>[: <rule> x<k>, ...]" and
# "  mirrored <n>[: ...]"). Prints one line "PASS|<why>" or "FAIL|<why>".
#   0 errors in both orientations: PASS, unless <unmet.md> still has the cell's row (then FAIL:
#     remove the row)
#   errors: a listed miss (PASS) only when <unmet.md> has the row keyed
#     "<cell without the library prefix> Magic drc(full) alone between two taps" and that row holds
#     both orientations' lines exactly, each in backquotes (`unflipped 5: LU.2 x3, LU.3 x2`): one
#     error more or less, or of another rule, is not the miss the list names; FAIL otherwise
#   a report without the cell's three lines, or with a count that does not add up: FAIL
U=$1; R=$2; c=$3
short=${c#*__}; key="$short Magic drc(full) alone between two taps"
[ -s "$U" ] || { echo "FAIL|no list of misses $U"; exit 0; }
[ -s "$R" ] || { echo "FAIL|no DRC report $R"; exit 0; }
n=$(awk -v c=$c '$1==c && NF==2 && $2 ~ /^[0-9]+$/ {print $2}' "$R")
blk=$(awk -v c=$c '$1 ~ /__/ {f = ($1 == c); next} f' "$R")
u=$(printf '%s\n' "$blk" | sed -n 's/^  \(unflipped [0-9][0-9]*\(: .*\)\{0,1\}\)$/\1/p')
m=$(printf '%s\n' "$blk" | sed -n 's/^  \(mirrored [0-9][0-9]*\(: .*\)\{0,1\}\)$/\1/p')
if [ -z "$n" ] || [ "$(printf '%s\n' "$u" | grep -c .)" != 1 ] || [ "$(printf '%s\n' "$m" | grep -c .)" != 1 ]; then
  echo "FAIL|the report does not give $c's count and both orientations' lines: $(head -c 200 "$R" | tr '\n' ';')"; exit 0
fi
nu=$(echo "$u" | awk '{print $2+0}'); nm=$(echo "$m" | awk '{print $2+0}')
[ $((nu + nm)) = "$n" ] || { echo "FAIL|$c: $n errors in all, but $u and $m"; exit 0; }
row=$(grep -F "| $key |" "$U")
if [ "$n" = 0 ]; then
  [ -z "$row" ] && echo "PASS|0 errors (TAP|cell|TAP, unflipped and mirrored)" \
    || echo "FAIL|0 errors (TAP|cell|TAP, unflipped and mirrored), but '$key' is still listed in $U: remove the row"
elif [ -z "$row" ]; then
  echo "FAIL|$n errors (TAP|cell|TAP): $u; $m; not listed in $U (no row '$key')"
elif [[ "$row" == *"\`$u\`"* && "$row" == *"\`$m\`"* ]]; then
  echo "PASS|$n errors (TAP|cell|TAP): $u; $m; a listed miss ($U, '$key')"
else
  echo "FAIL|$n errors (TAP|cell|TAP): $u; $m; the row '$key' of $U lists others: the row names what the run gives, or the layout changed"
fi
