#!/bin/bash
# blocks/eofa_cmp/run.sh [out.txt] — issue 12's delays of ovtac_hv__eofa_1 and eofa_2 against the same adder
# composed of Release 1 cells (eofa_comp.v: 3 or2_1, 2 ao22_1, 2 ao21_1, 2 c2_1): both placed and
# routed by the block flow (make block: DRC, LVS, the SPEF of Magic's flat R+C extraction), then OpenSTA on
# each at tt and ss with the SPEF blocks/spef.sh chooses and eofa.sdc (0.1 ns inputs, 10 fF outputs): the worst path of
# each figure (delays.tcl). Writes <out.txt> (default docs/eofa_delays.txt).
set -e
root=$(cd "$(dirname "$0")/../.." && pwd); cd "$root"
out=${1:-docs/eofa_delays.txt}
d=blocks/eofa_cmp
for top in eofa_comp eofa_cell eofa_cell2; do
  make -s block VERILOG=$d/$top.v TOP=$top SDC=$d/eofa.sdc > build/eofa_cmp_$top.log 2>&1 \
    || { tail -3 build/eofa_cmp_$top.log; echo "ERROR: block $top failed (see build/eofa_cmp_$top.log)"; exit 1; }
done
res=""
for k in tt_025C_3v30 ss_125C_3v00; do
  for top in eofa_comp eofa_cell eofa_cell2; do
    b=build/blocks/$top
    res+=$(OV_LIB=lib/ovtac_hv__$k.lib OV_TOP=$top OV_NETLIST=$b/$top.pwr.v OV_SPEF=$(bash blocks/spef.sh $b $top $k) OV_SDC=$d/eofa.sdc OV_CORNER=$k \
      sta -exit -no_init $d/delays.tcl 2>&1 | grep '^DELAY')$'\n'
  done
done
{
  echo "# ovtac_hv__eofa_1 and eofa_2 against the Release 1 composition (blocks/eofa_cmp/run.sh): each routed by the block flow,"
  echo "# OpenSTA with the SPEF blocks/spef.sh chooses (Magic's flat R+C extraction, docs/wirecap.md), 0.1 ns inputs,"
  echo "# 10 fF outputs; worst path, ns."
  echo "# The paper's figures (32/28 nm library, for comparison only): E->SUM early reset 0.238, E(i)->SUM(i+1) through"
  echo "# the carry 0.301, their difference 0.063."
  printf "%-13s %-13s %10s %10s %7s %10s %7s  %s\n" corner figure composition eofa_1 ratio eofa_2 ratio "paths (composition | eofa_1 | eofa_2)"
  for k in tt_025C_3v30 ss_125C_3v00; do
    for f in e_sum_rise e_sum_fall e_cout_fall cin_sum_rise; do
      a=$(echo "$res" | awk -v k=$k -v f=$f '$2=="eofa_comp" && $3==k && $4==f {print $5, $6}')
      b=$(echo "$res" | awk -v k=$k -v f=$f '$2=="eofa_cell" && $3==k && $4==f {print $5, $6}')
      c=$(echo "$res" | awk -v k=$k -v f=$f '$2=="eofa_cell2" && $3==k && $4==f {print $5, $6}')
      [ -n "$a" ] && [ -n "$b" ] && [ -n "$c" ] || { echo "ERROR: no $f at $k"; exit 1; }
      printf "%-13s %-13s %10s %10s %7.2f %10s %7.2f  %s | %s | %s\n" $k $f ${a% *} ${b% *} $(echo "${b% *} / ${a% *}" | bc -l) \
        ${c% *} $(echo "${c% *} / ${a% *}" | bc -l) ${a#* } ${b#* } ${c#* }
    done
  done
} > $out.tmp
mv $out.tmp $out
cat $out
