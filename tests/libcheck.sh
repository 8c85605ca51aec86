#!/bin/bash
# tests/libcheck.sh <liberty> <corner> <test dir> <cells...>
# The checks that read a Liberty's entries against simulations made apart from the characterization
# bench (issue 52), on one file, with the simulations stage liberty and stage function made under
# <test dir> (make test's build/test): every timing and internal-power entry and the limits
# (tests/libentry.py against <test dir>/sweep), pin capacitance (tests/libentry.py against the
# sweep's capacitance files), the header and entries no check reads (tests/libentry.py), function, statetable and state_function (tests/libfunc.py against the samples
# of <test dir>/func and <test dir>/func_tie), leakage per state (tests/libleak.py, tests/leaksim.tcl
# check against <test dir>/leak). Stage liberty runs it on each committed Liberty; case c-07 and the
# damage items liberty_entry on damaged copies. Prints the checks' lines of the cells (ENTRY, LIBFUNC,
# LEAKAGE), each a PASS or FAIL naming the cell, and last
#   LIBCHECK <corner> PASS|FAIL <n> cells, <k> lines failed
# A check that does not run (a missing simulation, a reader's error) is a FAIL line of its own.
cd "$(dirname "$0")/.."
lib="$1" k=$2 T="$3"; shift 3
cells="$*"
PY=$PWD/build/venv/bin/python
[ -n "$OV_PY" ] && PY=$OV_PY
out=$(mktemp -d)
trap 'rm -rf $out' EXIT
# the file cut to the cells (tests/libread.py: its header, those cells, what follows the last cell),
# so each reader parses those alone
if python3 -c "import sys; sys.path.insert(0, 'tests'); from libread import only; open(sys.argv[2], 'w').write(only(open(sys.argv[1]).read(), sys.argv[3:]))" \
    "$lib" $out/cut.lib $cells 2> $out/cut.err; then lib=$out/cut.lib
else echo "LIBCHECK-ERR the Liberty $lib could not be cut to the cells: $(tail -1 $out/cut.err)"; fi
run() {
  [ -x "$PY" ] || echo "LIBCHECK-ERR no Python with liberty-parser ($PY): make build/venv/ok"
  [ -s $T/sweep/limits.txt ] || echo "LIBCHECK-ERR no $T/sweep/limits.txt (stage liberty)"
  $PY tests/libentry.py $lib $k $T/sweep $T/sweep/limits.txt $cells > $out/entry.txt 2>&1 \
    || echo "LIBCHECK-ERR tests/libentry.py: $(tail -1 $out/entry.txt)"
  for c in $cells; do
    grep -q "^ENTRY $c $k " $out/entry.txt && grep "^ENTRY $c $k " $out/entry.txt \
      || echo "ENTRY $c $k FAIL no line of tests/libentry.py for the cell"
  done
  samples=$(ls $T/func/*/func_*_samples.txt $T/func_tie/*/func_*_samples.txt 2>/dev/null)
  [ -n "$samples" ] || echo "LIBCHECK-ERR no samples of tests/func.tcl under $T/func (stage function)"
  $PY tests/libfunc.py $lib $samples > $out/func.txt 2>&1 || echo "LIBCHECK-ERR tests/libfunc.py: $(tail -1 $out/func.txt)"
  for c in $cells; do
    grep -q "^LIBFUNC $c " $out/func.txt && grep "^LIBFUNC $c " $out/func.txt \
      || echo "LIBFUNC $c $k FAIL no line of tests/libfunc.py for the cell"
  done
  $PY tests/libleak.py $lib > $out/leak.dump 2> $out/leak.err \
    || echo "LIBCHECK-ERR tests/libleak.py: $(tr '\n' ' ' < $out/leak.err)"
  tclsh tests/leaksim.tcl check $out/leak.dump $T/leak $k $cells > $out/leak.txt 2>&1
  for c in $cells; do
    grep -q "^LEAKAGE $c $k " $out/leak.txt && grep "^LEAKAGE $c $k " $out/leak.txt \
      || echo "LEAKAGE $c $k FAIL no line of tests/leaksim.tcl check: $(tail -1 $out/leak.txt)"
  done
}
run > $out/all.txt
cat $out/all.txt
n=$(grep -c ' FAIL \|^LIBCHECK-ERR' $out/all.txt)
echo "LIBCHECK $k $([ $n = 0 ] && echo PASS || echo FAIL) $(echo $cells | wc -w) cells, $n lines failed"
