#!/bin/bash
# stage: bad input
# Bad input to make cell, make tools, make block and make macro: one clear ERROR line naming the thing,
# a non-zero exit, nothing left behind.
source "$(dirname "$0")/common.sh"
for bad in ovtac_hv__inv_3:drive ovtac_hv__nand9_1:cell; do
  c=${bad%%:*}; what=${bad##*:}
  out=$(make -s cell CELL=$c 2>&1); rc=$?
  if [ $rc != 0 ] && echo "$out" | grep -q "^ERROR: unknown $what .*$c" && [ ! -e $B/mag/$c.mag ]; then
    rec bad_input "CELL=$c" PASS "$(echo "$out" | grep -m1 ERROR | cut -c1-90)"
  else rec bad_input "CELL=$c" FAIL "rc=$rc: $out"; fi
done
out=$(PATH=/usr/bin:/bin make -s tools 2>&1); rc=$?
if [ $rc != 0 ] && echo "$out" | grep -q "^ERROR: tool '.*' not on PATH"; then
  rec bad_input missing_tool PASS "$out"
else rec bad_input missing_tool FAIL "rc=$rc: $out"; fi
# one_error <item> <want> <path>... : the make run's output $out and status $rc: one ERROR line matching
# <want>, a non-zero status, none of <path> left behind
one_error() {
  local it=$1 want=$2 p left=""; shift 2
  for p in "$@"; do [ -e "$p" ] && left+=" $p"; done
  if [ $rc != 0 ] && [ "$(echo "$out" | grep -c '^ERROR')" = 1 ] && echo "$out" | grep -q "^ERROR: .*$want" \
     && [ -z "$left" ]; then
    rec bad_input "$it" PASS "$(echo "$out" | grep -m1 ERROR | cut -c1-110)"
  else rec bad_input "$it" FAIL "rc=$rc: $(echo "$out" | tail -3 | tr '\n' ' ')${left:+; left behind:$left}"; fi
}
for bad in unknown_cell:bad_cell:nand9_1 missing_pin:bad_pin:"input pin B of instance u1" \
           wrong_pin:wrong_pin:"pin Z"; do
  IFS=: read -r f top want <<< "$bad"
  out=$(make -s block VERILOG=tests/cases/block_$f.v TOP=$top 2>&1); rc=$?
  one_error "block $f" "$want" $B/blocks/$top $B/blocks/$top.tmp
done
# a TOP that is a path: refused before anything is removed (make block clears build/blocks/<top>)
mkdir -p $B/probe_top; touch $B/probe_top/keep
out=$(make -s block VERILOG=blocks/allcells/allcells.v TOP=../probe_top 2>&1); rc=$?
one_error "block TOP=../probe_top" "TOP '../probe_top' is not a module name"
[ -e $B/probe_top/keep ] || rec bad_input "block TOP=../probe_top kept" FAIL "make block removed $B/probe_top"
rm -rf $B/probe_top
out=$(make -s macro BITS=0 2>&1); rc=$?
one_error "macro BITS=0" "BITS='0'" $B/macro/rca0.v $B/blocks/rca0
out=$(make -s macro BITS=4 EOFA=3 2>&1); rc=$?
one_error "macro EOFA=3" "EOFA='3'" $B/macro/rca4_x3.v $B/blocks/rca4_x3
exit 0
