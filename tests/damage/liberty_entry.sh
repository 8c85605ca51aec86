#!/bin/bash
# batch
# Every Liberty entry against simulations made apart from the characterization bench (issue 52), on
# make test's own simulations (stage liberty: $T/sweep; stage function: the samples of tests/func.tcl).
# Items:
#   <cell>@<corner>@<kind>[@<side>]: a copy of the corner's Liberty cut to the cell, one entry changed
#     as tests/damage/entryset.py says for <kind> (timing and internal-power values just past the
#     check's limit above and below, and just inside it; timing_sense, timing_type, an edge's tables
#     exchanged, when, sdf_cond, the least state written for the greatest, an arc's timing or
#     internal_power groups taken out, max_capacitance, default_max_transition, function, a statetable
#     row). tests/libentry.py (tests/libfunc.py for function and row) must FAIL the cell with a line
#     naming the arc or pin and the entry; an inside item must PASS
#   input@<nosim|simgarbled|nolimits|libgarbled|nosamples|samplegarbled>: the check's inputs removed or
#     cut: a cell's sweep file, a line of it, the limits file, the Liberty (cut inside a group), the
#     samples files, a samples line: the check must FAIL (not pass, not skip)
source "$(dirname "$0")/common.sh"
PY=$B/venv/bin/python
mkdir -p $DC; rm -rf $DC/copies $DC/in; mkdir -p $DC/copies $DC/in
SAMPLES=$(ls $T/func/*/func_*_samples.txt $T/func_tie/*/func_*_samples.txt 2>/dev/null)
EITEMS=(); IITEMS=()
for it in "${ITEMS[@]}"; do case $it in input@*) IITEMS+=("$it");; *) EITEMS+=("$it");; esac; done
# the copies, in one process
[ ${#EITEMS[@]} = 0 ] || $PY tests/damage/entryset.py $T $DC/copies "${EITEMS[@]}" > $DC/entryset.log 2>&1
: > $DC/each.txt
for it in "${EITEMS[@]}"; do
  IFS=@ read -r c k kind side <<< "$it"
  case $kind in function|row) continue;; esac
  [ -s $DC/copies/$it.lib ] && echo "$DC/copies/$it.lib $k $T/sweep $T/sweep/limits.txt $DC/copies/$it.out $c" >> $DC/each.txt
done
[ -s $DC/each.txt ] && $PY tests/libentry.py --each $DC/each.txt > $DC/each.log 2>&1
for it in "${EITEMS[@]}"; do
  IFS=@ read -r c k kind side <<< "$it"
  if [ -s $DC/copies/$it.err ]; then fail $it "could not be planted: $(cat $DC/copies/$it.err)"; continue; fi
  [ -s $DC/copies/$it.what ] || { fail $it "no copy made (see $DC/entryset.log: $(tail -1 $DC/entryset.log))"; continue; }
  IFS=$'\t' read -r -a W < $DC/copies/$it.what
  what=${W[0]}; words=("${W[@]:1}")
  case $kind in
    function|row) l=$($PY tests/libfunc.py $DC/copies/$it.lib $SAMPLES 2>&1 | grep "^LIBFUNC $c ");;
    *) l=$(grep "^ENTRY $c $k " $DC/copies/$it.out 2>/dev/null);;
  esac
  [ -n "$l" ] || { fail $it "$what: no line of the check for $c ($(tail -1 $DC/copies/$it.out 2>/dev/null))"; continue; }
  if [ "${words[0]}" = inside ]; then
    [[ "$l" == *" $c $k PASS "* ]] && pass $it "$what: passed as it must" || fail $it "$what: inside the limit, yet: ${l:0:600}"
    continue
  fi
  miss=""; for w in "${words[@]}"; do [[ "$l" == *"$w"* ]] || miss+=" '$w'"; done
  if [[ "$l" == *" $c $k FAIL "* ]] && [ -z "$miss" ]; then pass $it "$what: caught: ${l#* FAIL }"
  else fail $it "$what: not caught naming${miss:- the change}: ${l:0:600}"; fi
done
# the check's inputs removed or cut: each must FAIL (a check that cannot run never passes)
k=tt_025C_3v30; c=ovtac_hv__inv_1
for it in "${IITEMS[@]}"; do
  x=${it#input@}; d=$DC/in/$x; rm -rf $d; mkdir -p $d
  cp -r $T/sweep $d/sweep 2>/dev/null; rm -rf $d/sweep/run
  lib=lib/ovtac_hv__$k.lib; smp="$SAMPLES"
  case $x in
    nosim) rm -f $d/sweep/$c.$k.txt;;
    simgarbled) f=$d/sweep/$c.$k.txt; head -c $(( $(head -1 $f | wc -c) / 2 )) $f > $f.cut; mv $f.cut $f;;
    nolimits) rm -f $d/sweep/limits.txt;;
    libgarbled) head -c $(( $(grep -b -m1 "cell ($c)" $lib | cut -d: -f1) + 400 )) $lib > $d/cut.lib; lib=$d/cut.lib;;
    nosamples) smp="";;
    samplegarbled) smp=""; for s in $SAMPLES; do sed "/ $c /s/Y=[01]/Y=/" $s > $d/$(basename $s); smp+=" $d/$(basename $s)"; done;;
    *) fail $it "unknown input item"; continue;;
  esac
  case $x in
    nosamples|samplegarbled) l=$($PY tests/libfunc.py $lib $smp 2>&1); rc=$?; l=$(grep "^LIBFUNC $c " <<< "$l" || echo "$l" | tail -1);;
    *) l=$($PY tests/libentry.py $lib $k $d/sweep $d/sweep/limits.txt $c 2>&1); rc=$?; l=$(grep "^ENTRY $c " <<< "$l" || echo "$l" | tail -1);;
  esac
  if [[ "$l" == *" FAIL "* ]] || { [ $rc != 0 ] && [ -n "$l" ]; }; then pass $it "refused (exit $rc): ${l:0:400}"
  else fail $it "the check did not refuse its damaged input (exit $rc): ${l:0:400}"; fi
done
