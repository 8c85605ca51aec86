#!/bin/bash
# tests/wirecap/sta_vs_spice.sh <build> <bits> <workdir> — docs/wirecap.md's STA against ngspice: the arrival of
# done's rise (and of the slowest sum and of cout0/cout1) from the operands in OpenSTA, with the macro's SDC less
# its set_max_delay lines (they cut the carry paths), 0.1 ns 0-100 % input ramps as the Liberty's 20-80 % slew
# (0.06 ns), set_load 0.01 and the inputs at 0.05 ns (the ramp's 50 % point, so that arrivals count from the
# ramp's start as macro/rt_margin.tcl's done_rise_ps does); once with OpenRCX's SPEF (nom at tt, max at ss) and
# once with the SPEF blocks/spef.sh chooses; against the worst RTLAT done_rise_ps of <build>/macro/rca<bits>_rt.txt.
root=$(cd "$(dirname "$0")/../.." && pwd)
B=$1; n=$2; w=$3; mkdir -p $w
sdc=$w/rca$n.nocut.sdc
grep -v '^set_max_delay\|^set_input_transition\|^set_load\|^set_input_delay' $B/macro/rca$n.sdc > $sdc
printf 'set_input_delay 0.05 -clock vclk [all_inputs]\nset_input_transition 0.06 [all_inputs]\nset_load 0.01 [all_outputs]\n' >> $sdc
for k in tt_025C_3v30 ss_125C_3v00; do
  ng=$(grep "^RTLAT rca${n}_flat $k" $B/macro/rca${n}_rt.txt | awk '{print $6}' | sort -n | tail -1)
  for s in openrcx chosen; do
    if [ $s = openrcx ]; then case $k in ss_*) sp=$B/blocks/rca$n/rca$n.max.spef;; *) sp=$B/blocks/rca$n/rca$n.spef;; esac
    else sp=$(bash $root/blocks/spef.sh $B/blocks/rca$n rca$n $k); fi
    LIB=$root/lib/ovtac_hv__$k.lib NET=$B/blocks/rca$n/rca$n.pwr.v TOP=rca$n SDC=$sdc SPEF=$sp BITS=$n \
      sta -exit -no_init $root/tests/wirecap/sta_arrival.tcl > $w/sta_${s}_rca${n}_$k.log 2>&1
    l=$w/sta_${s}_rca${n}_$k.log
    d=$(awk '/^ARR done_rise_from_ops/{print $3}' $l)
    python3 -c "d=$d; ng=$ng/1000; print(f'rca$n $k $s ($(basename $sp)): done {d:.3f} ns, ngspice {ng:.3f} ns, {100*(d-ng)/ng:+.1f} %;'
      f' slowest sum $(awk '/^ARR sum_rise_worst/{print $5, $3}' $l) ns; cout0 $(awk '/^ARR cout0_rise/{print $3}' $l), cout1 $(awk '/^ARR cout1_rise/{print $3}' $l) ns')"
  done
done
