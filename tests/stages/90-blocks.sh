#!/bin/bash
# stage: block (allcells P&R, DRC, LVS, STA)
# The allcells netlist placed and routed with the platform (blocks/block.sh), its report judged by
# signoff/block_judge.sh term by term; a larger netlist (six allcells, 180 instances) and a netlist
# synthesized by Yosys/ABC onto the library (bus ports, tie cells) must pass make block.
source "$(dirname "$0")/common.sh"
bash blocks/block.sh blocks/allcells/allcells.v allcells blocks/allcells/allcells.sdc > $T/log/block.log 2>&1
R=$B/blocks/allcells/report.txt
bl() { grep -m1 "$1" $R 2>/dev/null; }
if [ -s $R ]; then
  bash signoff/block_judge.sh $R 70 > $T/block_allcells.judge
  j() { jget $T/block_allcells.judge "$1" 2; }
  jm() { jget $T/block_allcells.judge "$1" 3; }
  # rec_term <check> <term> <message when it passes>
  rec_term() { [ "$(j $2)" = PASS ] && rec $1 allcells PASS "$3" || rec $1 allcells FAIL "$(jm $2)"; }
  rec_term block_route route "$(bl '^wirelength'); 0 detailed-routing violations"
  rec_term block_util util "$(jm util)"
  rec_term block_taps taps "$(jm taps)"
  [ "$(j drc_magic)" = PASS ] && rec block_drc_magic allcells PASS "merged GDS: 0 errors" \
    || rec block_drc_magic allcells FAIL \
      "$(jm drc_magic); $(sed -n 2,4p $B/blocks/allcells/magic_drc.rpt | tr '\n' ';')"
  rec_term block_drc_klayout drc_kit "merged GDS: 0 errors"
  rec_term block_drc_lydrc drc_lydrc "merged GDS: sky130A.lydrc 0 markers"
  rec_term block_hv_rules drc_hv "merged GDS: signoff/hv_rules.drc 0 markers"
  rec_term block_lvs lvs "$(jm lvs) (extraction vs Verilog + CDL)"
  for k in tt_025C_3v30 ss_125C_3v00; do
    if [ "$(j sta:$k)" = PASS ] && [ "$(j annotation:$k)" = PASS ] && [ "$(j spef)" = PASS ]; then
      rec block_sta "allcells $k" PASS \
        "SPEF from Magic's flat R+C extraction of the routed block (OpenRCX's nodes; $(jm spef)), every signal net annotated,\
 worst slack $(awk -v k=$k '$1 == "sta" && $2 == k {print $4}' $R) ns"
    else rec block_sta "allcells $k" FAIL "$(jm sta:$k); $(jm spef) (see $B/blocks/allcells/sta_$k.log)"; fi
  done
  if [ "$(j warnings)" = PASS ]; then
    rec block_warnings allcells PASS "OpenROAD: no warning from reading the platform to writing the SPEF"
  else rec block_warnings allcells FAIL \
    "$(jm warnings): $(grep -m3 '^\[WARNING' $B/blocks/allcells/openroad.log | tr '\n' ';')"
  fi
  # (information, not a check: no verdict reads a time)
  rec block_time allcells INFO "$(bl '^wall_time') on $NP cores"
else
  rec block_route allcells FAIL "no report: $(grep -m2 ERROR $T/log/block.log | tr '\n' ';')"
fi
# block_pass <check> <verilog> <top> <prefix> : make block on another netlist; block.sh exits 1 on any
# routing violation, tap spacing, DRC error, LVS mismatch, missing SPEF or STA failure
block_pass() {
  local R=$B/blocks/$3/report.txt
  if bash blocks/block.sh $2 $3 blocks/default.sdc > $T/log/block_$3.log 2>&1; then
    rec $1 $3 PASS "$4$(grep -m1 '^block' $R); $(grep -m1 '^route_violations' $R);\
 DRC 0/0/0/0 (Magic, mr deck, lydrc, hv_rules); $(grep -m1 '^lvs' $R | cut -d: -f2)"
  else rec $1 $3 FAIL "$(grep -h -m6 'ERROR\||FAIL|' $T/log/block_$3.log 2>/dev/null | tr '\n' ';')"; fi
}
block_pass block_x6 tests/cases/allcells_x6.v allcells_x6 ""
rm -f $T/add4_net.v
yosys -q -p "read_verilog tests/cases/add4.v; synth -top add4 -flatten;\
 abc -liberty lib/ovtac_hv__tt_025C_3v30.lib; opt_clean;\
 hilomap -hicell ovtac_hv__tiehi_1 HI -locell ovtac_hv__tielo_1 LO; write_verilog -noattr -noexpr $T/add4_net.v" \
  > $T/log/yosys_add4.log 2>&1 || rec block_yosys add4 FAIL "Yosys: $(tail -2 $T/log/yosys_add4.log | tr '\n' ';')"
[ -s $T/add4_net.v ] \
  && block_pass block_yosys $T/add4_net.v add4 "$(grep -c ovtac_hv__ $T/add4_net.v) cells from Yosys/ABC; "
exit 0
