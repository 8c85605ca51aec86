#!/bin/bash
# stage: macro rca4, rca8, rca4_x2 (P&R, checks, margins, Icarus)
# The shuttle macro: make macro BITS=4 and BITS=8 (P&R and every block check, its views, the R+C
# extraction and the relative-timing margins at tt and ss on the codes whose carry propagates through
# every bit, with either carry-in), then 300 random codes with 4-phase handshakes through each routed
# netlist in Icarus; and rca4 built from eofa_2 (rca4_x2), the carry-drive sweep's X2 point
# (docs/rt_sweep.txt), with the same checks. Each block report judged by signoff/block_judge.sh.
source "$(dirname "$0")/common.sh"
for bd in 4:1 8:1 4:2; do
  bits=${bd%:*}; d=${bd#*:}
  m=rca$bits; [ $d = 1 ] || m=rca${bits}_x$d
  R=$B/blocks/$m/report.txt
  codes="0 15 0 15 0 1"; [ $bits = 8 ] && codes="0 255 0 255 0 1"
  make -s macro BITS=$bits EOFA=$d RT_CODES="$codes" > $T/log/macro_$m.log 2>&1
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
    # STA with the OpenRCX SPEF at tt and ss; the only warnings the carry pins' set_max_delay
    # (STA-1551/1554: an internal pin is not a port, the constraint applies pin to pin)
    sl=$(awk '$1 == "sta" {printf "%s %s ns, ", $2, $4}' $R)
    if [ "$(j met:tt_025C_3v30)" = PASS ] && [ "$(j met:ss_125C_3v00)" = PASS ] && [ "$(j warnings_other)" = PASS ] \
       && [ "$(j spef)" = PASS ]; then
      rec macro_sta $m PASS "worst slack ${sl%, } (the carry nets' set_max_delay 0.1 ns met); SPEF from OpenRCX;\
 no OpenROAD warning but the carry pins' STA-1551/1554"
    else rec macro_sta $m FAIL "${sl:-no STA}; $(jf 'met:[^|]*|warnings_other|spef')"; fi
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
  for k in tt_025C_3v30 ss_125C_3v00; do
    l=$(grep "^RTMIN ${m}_flat $k " ${v}_rt.txt 2>/dev/null)
    [ -n "$l" ] && rec macro_rt_run "$m ${k%%_*}" PASS \
      "ngspice on the R+C extraction: worst margin $(echo $l | awk '{print $4 " ps (" $5 ", stage " $6 ")"}')" \
      || rec macro_rt_run "$m ${k%%_*}" FAIL "no margin measured (see $T/log/macro_$m.log)"
  done
done
cat $B/macro/rca4_rt.txt $B/macro/rca8_rt.txt $B/macro/rca4_x2_rt.txt > $T/rt_margins.txt 2>/dev/null
bash tests/unmet_check.sh docs/unmet.md - - - $T/rt_margins.txt \
  | while IFS='|' read -r k r m; do rec unmet_list "$k" "$r" "$m"; done
# the committed sweep report (docs/rt_sweep.txt) holds the margins this run measured
bash tests/rt_report.sh docs/rt_sweep.txt $T/rt_margins.txt \
  | while IFS='|' read -r k r m; do rec rt_sweep_report "$k" "$r" "$m"; done
exit 0
