#!/bin/bash
# tests/usage.sh <build> <out> [README] — runs every block of the README's "Using the library"
# section with its tool, as written, so that the section cannot go stale. A block is the fenced
# code block right after a line "<!-- usage:<tool> -->". Each runs in <out>/<tool>/, where lib/,
# tests/ and build/ are links to the repository's lib/, tests/ and <build>/ (the paths the README
# uses, from the repository root). Prints one line per tool: usage_<tool>|README|PASS or FAIL|why.
# PASS only when the tool exits 0, prints no warning or error, and gives the expected result:
#   openroad  every library cell a master, every instance of tests/cases/usage_top.v linked
#   opensta   a path from a to q through the C-element, slack MET
#   yosys     stat shows only ovtac_hv cells, the C-element instantiated by name among them
#   icarus    the testbench's C-element checks all right ("usage_tb: N checks, 0 errors")
#   magic     the new cell holds the four subcells and drc(full) counts 0 errors
cd "$(dirname "$0")/.."
ROOT=$PWD
B=$(cd "$1" && pwd) || { echo "usage: tests/usage.sh <build> <out> [README]"; exit 2; }
O=$2; README=$(realpath "${3:-README.md}")
rm -rf "$O"; mkdir -p "$O"; O=$(cd "$O" && pwd)
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
NCELLS=$(gen/cells.sh | wc -w)
NINST=$(grep -c '^ *ovtac_hv__' tests/cases/usage_top.v)
# (the whole message: tests/damage/usage_snippet.sh looks for the stale path in it, and a tool's
# message may hold an absolute path of any length before it)
res() { echo "usage_$1|README|$2|$(printf '%s' "$3" | tr '\n' ' ')"; }
# a hang guard only, never a limit: the five blocks ran in 2.0 s together (tests/usage.sh on 52e6a8c);
# the guard is more than ten times that, and a block stopped by it fails with its own message
GUARD=300
hung() { [ "$1" = 124 ] && echo "stopped by the hang guard after $GUARD s; "; }

# the block after the marker, without its fences; empty when there is none
block() { awk -v m="<!-- usage:$1 -->" '
  f==0 && index($0, m)==1 {f=1; next}
  f==1 { if ($0 ~ /^```/) {f=2; next} else exit }
  f==2 { if ($0 ~ /^```/) exit; print }' "$README"; }

for tool in openroad opensta yosys icarus magic; do
  W=$O/$tool; mkdir -p $W
  ln -s $ROOT/lib $W/lib; ln -s $ROOT/tests $W/tests; ln -s $B $W/build
  block $tool > $W/snippet
  if [ ! -s $W/snippet ]; then res $tool FAIL "no fenced block after <!-- usage:$tool --> in $README"; continue; fi
  L=$W/log
  case $tool in
  openroad)
    # the snippet, then a probe of what it loaded
    { cat $W/snippet; cat <<'TCL'
set n 0; foreach l [[ord::get_db] getLibs] { incr n [llength [$l getMasters]] }
set blk [ord::get_db_block]
puts "USAGE masters $n instances [expr {$blk eq "NULL" ? 0 : [llength [$blk getInsts]]}]"
TCL
    } > $W/usage.tcl
    (cd $W && timeout $GUARD openroad -no_init -exit usage.tcl) > $L 2>&1; rc=$?
    got=$(grep -m1 '^USAGE masters' $L)
    bad=$(grep -m3 '\[WARNING\|\[ERROR\|^Error\|^ERROR' $L)
    if [ $rc = 0 ] && [ -z "$bad" ] && [ "$got" = "USAGE masters $NCELLS instances $NINST" ]; then
      res $tool PASS "OpenROAD: $NCELLS masters, $NINST instances linked, no warning"
    else res $tool FAIL "$(hung $rc)rc $rc, ${got:-no probe output}, want $NCELLS masters $NINST instances: ${bad:-$(tail -2 $L)}"; fi ;;
  opensta)
    cp $W/snippet $W/usage.tcl
    (cd $W && timeout $GUARD sta -no_init -exit usage.tcl) > $L 2>&1; rc=$?
    bad=$(grep -m3 -i 'warning\|error' $L)
    sl=$(grep -m1 'slack (' $L | awk '{print $1, $3}')
    if [ $rc = 0 ] && [ -z "$bad" ] && grep -q '^Startpoint: a ' $L && grep -q '^Endpoint: q ' $L \
       && grep -q 'u_c2/Q (ovtac_hv__c2_1)' $L && [[ "$sl" == *"(MET)" ]]; then
      res $tool PASS "OpenSTA: path a -> u_c2/Q (ovtac_hv__c2_1) -> q, $(grep -m1 '^Corner:' $L), $(grep -m1 'data arrival time' $L | awk '{print $1}') ns, slack $sl, no warning"
    else res $tool FAIL "$(hung $rc)rc $rc, ${sl:-no path reported}: ${bad:-$(tail -2 $L)}"; fi ;;
  yosys)
    cp $W/snippet $W/usage.ys
    (cd $W && timeout $GUARD yosys -s usage.ys) > $L 2>&1; rc=$?
    # ABC's own notes ("ABC: Warning: The network is combinational") are not Yosys warnings
    bad=$(grep -v '^ABC:' $L | grep -m3 -i 'warning\|error')
    # the cell lines of the last stat: "<count> <area> <cell>"
    st=$(awk '/Printing statistics/{s=""} {s=s $0 "\n"} END{printf "%s", s}' $L | awk '$NF ~ /^(ovtac_hv__|\$)/ && $1 ~ /^[0-9]+$/ {print $1" "$NF}')
    ours=$(echo "$st" | grep -c ' ovtac_hv__'); other=$(echo "$st" | grep -c ' \$')
    if [ $rc = 0 ] && [ -z "$bad" ] && [ "$ours" -ge 2 ] && [ "$other" = 0 ] && echo "$st" | grep -q ' ovtac_hv__c2_1$'; then
      res $tool PASS "Yosys: stat shows only ovtac_hv cells ($(echo "$st" | awk '{printf "%s%s x %s", (NR>1?", ":""), $1, substr($2,11)}')), no warning"
    else res $tool FAIL "$(hung $rc)rc $rc, stat cells: $(echo $st): ${bad:-$(grep -m2 ERROR $L)}"; fi ;;
  icarus)
    cp $W/snippet $W/usage.sh
    (cd $W && timeout $GUARD bash -e usage.sh) > $L 2>&1; rc=$?
    bad=$(grep -m3 -i 'warning\|error:' $L)
    got=$(grep -m1 '^usage_tb:' $L)
    if [ $rc = 0 ] && [ -z "$bad" ] && [[ "$got" =~ ^usage_tb:\ [1-9][0-9]*\ checks,\ 0\ errors$ ]]; then
      res $tool PASS "Icarus: ${got#usage_tb: } (C-element follow, hold and reset), no warning"
    else
      why=$(grep 'want' $L | grep -v ' q=\(.\) qr=\(.\) (want \1 \2)' | head -2)   # wrong outputs
      res $tool FAIL "$(hung $rc)rc $rc, ${got:-no testbench summary}: ${bad:-${why:-$(grep -v '^a=\|^usage_tb:\|finish called' $L | head -2)}}"
    fi ;;
  magic)
    cp $W/snippet $W/usage.tcl
    (cd $W && timeout $GUARD $MAGIC usage.tcl) > $L 2>&1; rc=$?
    got=$(grep -m1 'DRC errors$' $L)
    nuse=$(grep -c '^use ' $W/usage_row.mag 2>/dev/null)
    if [ $rc = 0 ] && [ "$nuse" = 4 ] && [[ "$got" == *": 0 DRC errors" ]]; then
      res $tool PASS "Magic: $nuse subcells abutted in a new cell, drc(full) $got"
    else res $tool FAIL "$(hung $rc)rc $rc, ${nuse:-0} subcells in the new cell, ${got:-no DRC count}: $(grep -m2 -i "error\|couldn't\|not found\|can't" $L)"; fi ;;
  esac
done
