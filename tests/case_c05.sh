#!/bin/bash
# tests/case_c05.sh <case folder> <ao21_1 extraction for LVS> <outdir> : case c-05 (issue 51), LVS of
# ao21_1's extraction (signoff/lvs.sh) against the case's CDL files. One line per file,
# "case_c05|<file>|PASS|FAIL|<why>":
#   ao21_1.cdl   the committed CDL's ao21_1, unchanged: LVS passes
#   every row of the table in the case's README.md (| `<file>` | <change> | <verdict> |): LVS passes
#   when the verdict says PASS; when it says FAIL, LVS exits non-zero and its line names what the
#   change names: two ports "<a> and <b> exchanged" -> "ports <a> and <b> swapped" (either order);
#   a device's "X<name> W" or "L" -> a property error on <name> and that property
F=$1; EXT=$2; O=$3
r() { echo "case_c05|$1|$2|$(echo "$3" | tr '\n' ' ')"; }
rm -rf "$O"; mkdir -p "$O"
cell=ovtac_hv__ao21_1
rows=$(grep '^| `[^`]*\.cdl` |' "$F/README.md")
[ -n "$rows" ] || { r table FAIL "no | \`<file>.cdl\` | row in $F/README.md"; exit 0; }
# lvs <file> <want PASS|FAIL> <word>...
lvs() {
  local f=$1 want=$2 w miss="" m rc; shift 2
  m=$(bash signoff/lvs.sh "$EXT" "$F/$f" $cell "$O/${f%.cdl}.txt" 2>&1); rc=$?
  for w in "$@"; do [[ "$m" == *"$w"* ]] || { [[ "$w" =~ ^ports\ (.*)\ and\ (.*)\ swapped$ ]] &&
      [[ "$m" == *"ports ${BASH_REMATCH[2]} and ${BASH_REMATCH[1]} swapped"* ]]; } || miss+=" '$w'"; done
  if [ $want = PASS ] && [ $rc = 0 ] && [[ "$m" == "LVS $cell: match uniquely"* ]]; then r $f PASS "as the case expects: $m"
  elif [ $want = FAIL ] && [ $rc != 0 ] && [[ "$m" == "LVS $cell: "* ]] && [ -z "$miss" ]; then r $f PASS "FAIL as the case expects: $m"
  else r $f FAIL "the case expects $want${miss:+ naming$miss}; LVS said (exit $rc): $m"; fi
}
lvs ao21_1.cdl PASS
while IFS='|' read -r _ file change verdict _; do
  file=$(echo "$file" | tr -d '` '); verdict=$(echo $verdict)
  words=()
  if [[ "$change" =~ ([A-Za-z0-9_]+)\ and\ ([A-Za-z0-9_]+)\ exchanged ]]; then
    words=("ports ${BASH_REMATCH[1]} and ${BASH_REMATCH[2]} swapped")
  elif [[ "$change" =~ X([A-Za-z0-9_]+)\ ([WL])\  ]]; then
    p=${BASH_REMATCH[2],,}; words=(":${BASH_REMATCH[1]}:" " $p circuit1:")
  fi
  case $verdict in
    PASS*) lvs "$file" PASS;;
    FAIL*) if [ ${#words[@]} = 0 ]; then r "$file" FAIL "cannot read what the change names: $change"
           else lvs "$file" FAIL "${words[@]}"; fi;;
    *) r "$file" FAIL "no verdict in the row: $verdict";;
  esac
done <<< "$rows"
exit 0
