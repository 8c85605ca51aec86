#!/bin/bash
# tests/timing_verdict.sh <unmet.md> <macro>_timing.txt <macro> — the verdicts of the macro's timing
# views against ngspice (macro/timing_check.tcl's lines), per corner and term, one line each:
# "macro_arcs|<macro> <tt|ss>|PASS|FAIL|<why>" (every arc), "macro_model|..." (model delays),
# "macro_sta|..." (block STA), "macro_timing_data|..." (only when the check had missing or garbled input).
# A miss of the model's or block STA's delays may stand as a row of <unmet.md> whose key is
# "<macro> <tt|ss> model delays against ngspice" or "... block STA against ngspice"; a row whose lines all
# pass must leave the list. A missing file, or a term without lines, is a FAIL.
U=$1; TM=$2; m=$3
out() { echo "$1|$2|$3|$4"; }
tl=$(tail -1 $TM 2>/dev/null)
for k in tt_025C_3v30 ss_125C_3v00; do
  for t in ARCS MODEL STA TIMINGDATA; do
    n=$(grep -c "^$t $m $k " $TM 2>/dev/null); nf=$(grep "^$t $m $k " $TM 2>/dev/null | grep -c ' FAIL')
    if [ $t = TIMINGDATA ]; then
      [ "$nf" = 0 ] || out macro_timing_data "$m ${k%%_*}" FAIL "$(grep "^$t $m $k " $TM)"; continue
    fi
    what=$(case $t in ARCS) echo "model arcs: the port pairs the block joins";; MODEL) echo "model delays against ngspice";;
      STA) echo "block STA against ngspice";; esac)
    # a miss of the model's or block STA's delays may stand as a row of $U (key "<macro>
    # <tt|ss> <what>"); a row whose lines all pass must leave the list
    key="$m ${k%%_*} ${what#*: }"; row=""; [ $t != ARCS ] && row=$(grep -F "| $key |" $U)
    bad="$(grep "^$t $m $k " $TM 2>/dev/null | grep ' FAIL' | head -3 | cut -d' ' -f4- | tr '\n' ';')"
    if [ "${n:-0}" -gt 0 ] && [ "$nf" = 0 ] && [[ "$tl" == "TIMING $m "* ]]; then
      ok="$n of $n within the specification"; [ $t = ARCS ] && ok="$(grep "^ARCS $m $k " $TM | cut -d' ' -f5-)"
      [ -z "$row" ] && out macro_$(echo $t | tr A-Z a-z) "$m ${k%%_*}" PASS "$what: $ok" \
        || out macro_$(echo $t | tr A-Z a-z) "$m ${k%%_*}" FAIL "$what: $n of $n within the specification, but\
 '$key' is still listed in $U: remove the row"
    elif [ "${n:-0}" -gt 0 ] && [[ "$tl" == "TIMING $m "* ]] && [ -n "$row" ]; then
      out macro_$(echo $t | tr A-Z a-z) "$m ${k%%_*}" PASS "$what: $nf of $n out, listed in $U ('$key'): $bad"
    else out macro_$(echo $t | tr A-Z a-z) "$m ${k%%_*}" FAIL "$what: $nf of ${n:-0} out$([ $t != ARCS ] \
      && echo " and '$key' not listed in $U"): $bad${tl:+ ($tl)}"; fi
  done
done
