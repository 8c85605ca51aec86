# tests/damage/common.sh — sourced by each damage case: tests/damage/<case>.sh <build> <testdir> <item>...
# An item is <design>[:<arg>...] (tests/damage/faults.tcl: the fixed list make test runs; make score
# draws its own). A case builds each damaged copy under <testdir>/damage/<case>/<item>/ (never the
# real sources), runs the check named for it and prints one line per item,
# "damage_<case>|<design>|PASS|<why>" when that check fails for the right reason, FAIL otherwise.
# A case whose first lines hold "# batch" gets all its items in one call (it shares one check run
# between them); any other gets one item a call (tests/damage/run.sh runs the calls in parallel).
B=$1; T=$2; shift 2; ITEMS=("$@")
CASE=$(basename "$0" .sh)
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
ALL=($(gen/cells.sh))
TAP=$(printf '%s\n' "${ALL[@]}" | grep '__tap_')
pass() { echo "damage_$CASE|$1|PASS|$2"; }
fail() { echo "damage_$CASE|$1|FAIL|$2"; }
# item <item>: DES (its design), A1, A2 (its args) and D (its own empty folder)
item() {
  local f; IFS=: read -r -a f <<< "$1"
  DES=${f[0]}; A1=${f[1]}; A2=${f[2]}
  # (a folder name without the characters a Tcl tool would read in a path: a net b[1])
  D=$T/damage/$CASE/$(printf '%s' "$1" | tr ':[]$ ' '_____'); rm -rf "$D"; mkdir -p "$D"
}
# the folder of the whole case (a batch case)
DC=$T/damage/$CASE/_batch

# a cell rebuilt by the generator from a copy of the sources under $D/src whose gen/cells.tcl ends
# with <patch> (Tcl that alters the cell's definition), extracted for LVS and with parasitics into
# $D; sets LV/LRC (LVS against the library's CDL); returns 0 when both extractions exist
rebuild() {
  local c=$1 patch=$2
  mkdir -p $D/src; cp -r tech gen leaves topologies $D/src/
  { echo "# deliberate test bug (tests/damage/$CASE.sh), applied to this copy only:"; printf '%s\n' "$patch"; } >> $D/src/gen/cells.tcl
  (cd $D/src && $MAGIC gen/build.tcl $c $D) > $D/build.log 2>&1
  bash gen/extract.sh $D/mag $D/ext lvs $c > $D/ext.log 2>&1
  bash gen/extract.sh $D/mag $D/ext pex $c >> $D/ext.log 2>&1
  LV=$(bash signoff/lvs.sh $D/ext/$c.lvs.spice $B/lib/ovtac_hv.cdl $c $D/lvs.txt 2>&1); LRC=$?
  [ -s $D/ext/$c.lvs.spice ] && [ -s $D/ext/$c.pex.spice ]
}
# the function check of a rebuilt cell: the adder's bench for the adders (every valid code, early
# reset), tests/func.tcl for every other cell; sets FN and returns 0 when it FAILs the copy
func_fails() {
  local c=$1
  case $c in
    *__eofa_*) FN=$(tclsh tests/eofa.tcl $D/ext $D/eofa tt $c 2>&1); [[ "$FN" == "EOFA $c tt FAIL "* ]];;
    *) FN=$(tclsh tests/func.tcl $D/ext $D/func tt $c 2>&1); [[ "$FN" == "FUNC $c FAIL "* ]];;
  esac
}
