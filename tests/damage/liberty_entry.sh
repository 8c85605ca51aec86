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
#   input@<nocap|capgarbled>: a cell's pin-capacitance file removed, a line of it cut: must FAIL
#   input@<caprev|capbug>: the greatest capacitance of unequal states, in either order: the committed
#     Liberty against ao21_1's capacitances in reverse order must PASS; a copy of tests/libentry.py
#     taking the least for the greatest (a planted bug) must fail it (its pins' states differ by more
#     than cap_rel: B1 2.9 to 4.5 fF at tt)
#   input@<minrev|minbug>: the greatest of unequal events, in either order: ao21_1's minmax copy at tt
#     (its table without a when made the least state's) against the sweep with the cell's events in
#     reverse order must FAIL; and a copy of tests/libentry.py taking the least event for the greatest
#     (a planted bug) must fail the committed Liberty's ao21_1 (its states differ: B1->X fall 0.23 to
#     0.29 ns at tt) while the check passes it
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
  x=${it#input@}; d=$DC/in/$x; rm -rf $d; mkdir -p $d; c=ovtac_hv__inv_1
  cp -r $T/sweep $d/sweep 2>/dev/null; rm -rf $d/sweep/run
  lib=lib/ovtac_hv__$k.lib; smp="$SAMPLES"
  case $x in
    nosim) rm -f $d/sweep/$c.$k.txt;;
    simgarbled) f=$d/sweep/$c.$k.txt; head -c $(( $(head -1 $f | wc -c) / 2 )) $f > $f.cut; mv $f.cut $f;;
    nolimits) rm -f $d/sweep/limits.txt;;
    libgarbled) head -c $(( $(grep -b -m1 "cell ($c)" $lib | cut -d: -f1) + 400 )) $lib > $d/cut.lib; lib=$d/cut.lib;;
    nosamples) smp="";;
    nocap) rm -f $d/sweep/$c.$k.cap.txt;;
    capgarbled) f=$d/sweep/$c.$k.cap.txt; head -c $(( $(head -1 $f | wc -c) / 2 )) $f > $f.cut; mv $f.cut $f;;
    caprev|capbug)
      c=ovtac_hv__ao21_1
      if [ $x = caprev ]; then tac $T/sweep/$c.$k.cap.txt > $d/sweep/$c.$k.cap.txt
      else
        { echo "# deliberate test bug (tests/damage/liberty_entry.sh): the least simulated capacitance taken for the greatest"
          sed 's/^        top = max(mine, key=lambda x: x\[.c.\])$/        top = min(mine, key=lambda x: x["c"])/' tests/libentry.py; } > $d/libentry.py
        cp tests/libexpr.py tests/libread.py $d/
        grep -q 'top = min(mine, key=lambda x: x\["c"\])' $d/libentry.py || { fail $it "could not plant the bug in a copy of tests/libentry.py"; continue; }
        lb=$($PY $d/libentry.py $lib $k $d/sweep $d/sweep/limits.txt $c 2>&1 | grep "^ENTRY $c ")
      fi;;
    minrev|minbug)
      c=ovtac_hv__ao21_1; m=$c@$k@minmax
      if [ $x = minrev ]; then
        $PY tests/damage/entryset.py $T $d $m > $d/entryset.log 2>&1
        [ -s $d/$m.lib ] || { fail $it "the minmax copy could not be made: $(cat $d/$m.err $d/entryset.log 2>/dev/null | head -2)"; continue; }
        lib=$d/$m.lib
        tac $T/sweep/$c.$k.txt > $d/sweep/$c.$k.txt
      else
        { echo "# deliberate test bug (tests/damage/liberty_entry.sh): the least simulated event taken for the greatest"
          sed 's/^                        top = max(eo, key=lambda e: e\[key\])$/                        top = min(eo, key=lambda e: e[key])/' tests/libentry.py; } > $d/libentry.py
        cp tests/libexpr.py tests/libread.py $d/
        grep -q 'top = min(eo, key=lambda e: e\[key\])' $d/libentry.py || { fail $it "could not plant the bug in a copy of tests/libentry.py"; continue; }
        lb=$($PY $d/libentry.py $lib $k $d/sweep $d/sweep/limits.txt $c 2>&1 | grep "^ENTRY $c ")
      fi;;
    samplegarbled) smp=""; n=0; for s in $SAMPLES; do n=$((n+1)); sed "/ $c /s/Y=[01]/Y=/" $s > $d/s$n.txt; smp+=" $d/s$n.txt"; done;;
    *) fail $it "unknown input item"; continue;;
  esac
  case $x in
    nosamples|samplegarbled) l=$($PY tests/libfunc.py $lib $smp 2>&1); rc=$?; l=$(grep "^LIBFUNC $c " <<< "$l" || echo "$l" | tail -1);;
    *) l=$($PY tests/libentry.py $lib $k $d/sweep $d/sweep/limits.txt $c 2>&1); rc=$?; l=$(grep "^ENTRY $c " <<< "$l" || echo "$l" | tail -1);;
  esac
  if [ $x = capbug ]; then
    if [[ "$l" == *" PASS "* ]] && [[ "$lb" == *" FAIL "*capacitance* ]]; then pass $it "the check passes the committed capacitances; the copy taking the least fails them: ${lb:0:300}"
    else fail $it "the check: ${l:0:300}; the copy taking the least: ${lb:0:300}"; fi
    continue
  fi
  if [ $x = caprev ]; then
    [[ "$l" == *" PASS "* ]] && pass $it "the committed capacitances pass with the simulated states in reverse order: ${l:0:300}" || fail $it "with the states reversed: ${l:0:400}"
    continue
  fi
  if [ $x = minbug ]; then
    if [[ "$l" == *" PASS "* ]] && [[ "$lb" == *" FAIL "*cell_* ]]; then pass $it "the check passes the committed tables (the greatest state's); the copy taking the least event fails them: ${lb:0:300}"
    else fail $it "the check: ${l:0:300}; the copy taking the least event: ${lb:0:300}"; fi
    continue
  fi
  if [ $x = minrev ]; then
    [[ "$l" == *" FAIL "*cell_* ]] && pass $it "the least state's table fails with the events reversed: ${l:0:400}" \
      || fail $it "with the events reversed: ${l:0:400}"
    continue
  fi
  if [[ "$l" == *" FAIL "* ]] || { [ $rc != 0 ] && [ -n "$l" ]; }; then pass $it "refused (exit $rc): ${l:0:400}"
  else fail $it "the check did not refuse its damaged input (exit $rc): ${l:0:400}"; fi
done
