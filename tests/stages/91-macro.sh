#!/bin/bash
# stage: macro rca4, rca8, rca4_x2 (P&R, checks, margins, timing views, Icarus)
# The shuttle macro: make macro BITS=4 and BITS=8 (P&R and every block check, its views, the R+C
# extraction and the relative-timing margins at tt and ss on the codes whose carry propagates through
# every bit, with either carry-in), then 300 random codes with 4-phase handshakes through each routed
# netlist in Icarus; and rca4 built from eofa_2 (rca4_x2), the carry-drive sweep's X2 point
# (docs/rt_sweep.txt), with the same checks. Each block report judged by signoff/block_judge.sh;
# the relative-timing assumption in OpenSTA from full paths; the Liberty models (every arc, never
# below the extracted macro's ngspice delays, at most model_over % above) and block STA (done, the
# slowest sum and carry-out: never below, at most sta_apart % apart) against ngspice, tech/spec.tcl.
source "$(dirname "$0")/common.sh"
# the three macros side by side (each has its own block folder, files and decks; a place-and-route
# runs on one core, so they share the cores better than one after the other), then judged in order
for bd in 4:1 8:1 4:2; do
  bits=${bd%:*}; d=${bd#*:}
  m=rca$bits; [ $d = 1 ] || m=rca${bits}_x$d
  codes="0 15 0 15 0 1"; [ $bits = 8 ] && codes="0 255 0 255 0 1"
  make -s macro BITS=$bits EOFA=$d RT_CODES="$codes" > $T/log/macro_$m.log 2>&1 &
done
wait
for bd in 4:1 8:1 4:2; do
  bits=${bd%:*}; d=${bd#*:}
  m=rca$bits; [ $d = 1 ] || m=rca${bits}_x$d
  R=$B/blocks/$m/report.txt
  if [ -s $R ]; then
    bash signoff/block_judge.sh $R > $T/block_$m.judge
    j() { jget $T/block_$m.judge "$1" 2; }
    jf() { grep -E "^($1)\|FAIL\|" $T/block_$m.judge | cut -d'|' -f3 | tr '\n' ';'; }
    if [ -z "$(jf 'route|drc_[a-z]+')" ] && [ "$(grep -cE '^(route|drc_[a-z]+)\|PASS\|' $T/block_$m.judge)" = 5 ]; then
      rec macro_route_drc $m PASS \
        "$(grep -m1 '^block' $R); $(grep -m1 '^utilisation' $R | cut -d'(' -f1); 0 routing violations;\
 DRC 0/0/0/0 (Magic, mr deck, lydrc, hv_rules)"
    else rec macro_route_drc $m FAIL "$(jf 'route|drc_[a-z]+')"; fi
    [ "$(j lvs)" = PASS ] && rec macro_lvs $m PASS "$(grep -m1 '^lvs' $R | cut -d' ' -f3-)" \
      || rec macro_lvs $m FAIL "$(grep -m1 '^lvs' $R)"
    # STA at tt and ss with the SPEF of Magic's flat R+C extraction (blocks/spef.sh), every path of the
    # SDC timed (no constraint on an internal pin), no OpenROAD warning, every driver annotated
    sl=$(awk '$1 == "sta" {printf "%s %s ns, ", $2, $4}' $R)
    if [ "$(j met:tt_025C_3v30)" = PASS ] && [ "$(j met:ss_125C_3v00)" = PASS ] && [ "$(j warnings)" = PASS ] \
       && [ "$(j annotation:tt_025C_3v30)" = PASS ] && [ "$(j annotation:ss_125C_3v00)" = PASS ] && [ "$(j spef)" = PASS ]; then
      rec macro_sta $m PASS "worst slack ${sl%, } against the SDC's latency budget\
 ($(grep -m1 -o 'set_max_delay [0-9.]*' $B/macro/$m.sdc)); SPEF from Magic's flat R+C extraction; no OpenROAD warning, every driver annotated"
    else rec macro_sta $m FAIL "${sl:-no STA}; $(jf 'met:[^|]*|warnings|annotation:[^|]*|spef')"; fi
  else rec macro_route_drc $m FAIL "no report: $(grep -m2 ERROR $T/log/macro_$m.log | tr '\n' ';')"; fi
  v=$B/macro/$m
  if [ -s $v.lef ] && [ -s ${v}__tt_025C_3v30.lib ] && [ -s ${v}__ss_125C_3v00.lib ] && [ -s $v.routed.v ] \
     && [ -s $v.gds ] \
     && [ "$(grep -c '^  PIN ' $v.lef)" = "$(( 4*bits + 2 + 2*bits + 3 + 2 ))" ]; then
    rec macro_views $m PASS \
      "LEF abstract ($(grep -c '^  PIN ' $v.lef) pins, $(awk '/^  SIZE/{print $2 "x" $4; exit}' $v.lef) um),\
 Liberty models at tt and ss, routed Verilog, GDS in build/macro"
  else rec macro_views $m FAIL "missing or incomplete views in $B/macro ($(grep -m1 ERROR $T/log/macro_$m.log))"; fi
  r=$(tclsh tests/rca_random.tcl $bits $v.routed.v $T/rca 300 $SEED_RCA $m | head -1)
  [[ "$r" == "RCA $m PASS "* ]] && rec macro_random $m PASS "${r#RCA $m PASS }" \
    || rec macro_random $m FAIL "${r:-no result}"
  # the relative-timing assumption in OpenSTA (macro/rt_sta.tcl) against the specification's least
  # margin, and the timing views against ngspice on the extraction (macro/timing_check.tcl)
  for k in tt_025C_3v30 ss_125C_3v00; do
    l=$(grep "^RTSTAMIN $m $k " ${v}_rtsta.txt 2>/dev/null)
    if [ "$(echo "$l" | awk '{print $6}')" = PASS ]; then
      rec macro_rt_sta "$m ${k%%_*}" PASS "OpenSTA, full paths: worst margin $(echo $l | awk '{print $4 " ps (stage " $5 \
"), above the specification'"'"'s least " $8 " ps"}')"
    else rec macro_rt_sta "$m ${k%%_*}" FAIL "${l:-no RTSTAMIN line in ${v}_rtsta.txt}"; fi
  done
  bash tests/timing_verdict.sh docs/unmet.md ${v}_timing.txt $m | while IFS='|' read -r c it vd msg; do rec "$c" "$it" "$vd" "$msg"; done
  for k in tt_025C_3v30 ss_125C_3v00; do
    # STA against ngspice for done and the slowest sum and carry-out, one line each (printed; judged
    # above, with the rest of block STA's lines)
    grep "^STA $m $k " ${v}_timing.txt 2>/dev/null | while read -r _ _ _ from what p e sp st x vd rest; do
      rec macro_sta_vs_spice "$m ${k%%_*} $from $what $e" INFO "$vd: $p: ngspice $sp ps, STA $st ps ($x)"
    done
  done
  for k in tt_025C_3v30 ss_125C_3v00; do
    l=$(grep "^RTMIN ${m}_flat $k " ${v}_rt.txt 2>/dev/null)
    [ -n "$l" ] && rec macro_rt_run "$m ${k%%_*}" PASS \
      "ngspice on the R+C extraction: worst margin $(echo $l | awk '{print $4 " ps (" $5 ", stage " $6 ")"}')" \
      || rec macro_rt_run "$m ${k%%_*}" FAIL "no margin measured (see $T/log/macro_$m.log)"
  done
  # leakage at spacer (issue 48): macro/rt_margin.tcl's figure against tests/leaksim.tcl's own DC
  # operating point at a gmin leak_gmin_drop times lower
  for k in tt_025C_3v30 ss_125C_3v00; do
    p=$(awk -v k=$k '$1 == "RTLEAK" && $3 == k {print $5}' ${v}_rt.txt 2>/dev/null)
    l=$(tclsh tests/leaksim.tcl macro $B/macro/$m.rc.spice $B/macro/$m.v $k $T/macro_leak/$m.$k "${p:-none}" 2>&1 | grep '^MACROLEAK ')
    case "$l" in
      *" $k PASS "*) rec macro_leakage "$m ${k%%_*}" PASS "${l#* $k PASS }";;
      *) rec macro_leakage "$m ${k%%_*}" FAIL "${l:-no result} (RTLEAK: ${p:-none})";;
    esac
  done
done
# the datasheets' leakage figures (docs/macro/rca4.md, rca8.md) and the README's table row are this run's
tclsh tests/leaksim.tcl docs README.md $B/macro/rca4_rt.txt $B/macro/rca8_rt.txt docs/macro/rca4.md docs/macro/rca8.md \
  > $T/macro_leak_docs.txt 2>&1
for w in rca4.tt_025C_3v30 rca4.ss_125C_3v00 rca8.tt_025C_3v30 rca8.ss_125C_3v00 README; do
  l=$(grep "^DOCLEAK $w " $T/macro_leak_docs.txt)
  case "$l" in
    "DOCLEAK $w PASS "*) rec macro_leakage_doc "$w" PASS "${l#DOCLEAK $w PASS }";;
    *) rec macro_leakage_doc "$w" FAIL "${l:-no result: $(tail -1 $T/macro_leak_docs.txt)}";;
  esac
done
cat $B/macro/rca4_rt.txt $B/macro/rca8_rt.txt $B/macro/rca4_x2_rt.txt > $T/rt_margins.txt 2>/dev/null
bash tests/unmet_check.sh docs/unmet.md - - - $T/rt_margins.txt \
  | while IFS='|' read -r k r m; do rec unmet_list "$k" "$r" "$m"; done
# the committed sweep report (docs/rt_sweep.txt) holds the margins this run measured
bash tests/rt_report.sh docs/rt_sweep.txt $T/rt_margins.txt \
  | while IFS='|' read -r k r m; do rec rt_sweep_report "$k" "$r" "$m"; done
exit 0
