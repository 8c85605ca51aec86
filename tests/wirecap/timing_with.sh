#!/bin/bash
# tests/wirecap/timing_with.sh <MN> <openrcx|chosen> <outdir> — make macro's timing step (macro/model.tcl,
# macro/arcs.tcl, macro/timing_check.tcl; block STA and the Liberty model against ngspice, tech/spec.tcl) again
# on the current build's routed macro and ngspice figures, with the SPEF blocks/spef.sh chooses (chosen) or
# with OpenRCX's (openrcx: nom at tt, max at ss), in <outdir> (docs/wirecap.md: before and after on one build).
root=$(cd "$(dirname "$0")/../.." && pwd); cd "$root"
MN=$1; mode=$2; out=$3; B=$root/build; MB=$B/macro; LIB=ovtac_hv; CORNERS="tt_025C_3v30 ss_125C_3v00"
mkdir -p $out
spef() { if [ $mode = openrcx ]; then case $1 in ss_*) echo $B/blocks/$MN/$MN.max.spef;; *) echo $B/blocks/$MN/$MN.spef;; esac
         else bash blocks/spef.sh $B/blocks/$MN $MN $1; fi; }
ramp=$(awk '$1 == "RTBENCH" {print $5; exit}' $MB/${MN}_rt.txt); load=$(awk '$1 == "RTBENCH" {print $7; exit}' $MB/${MN}_rt.txt)
for k in $CORNERS; do
  lib=lib/${LIB}__$k.lib
  slew=$(awk -v r="$ramp" '/slew_lower_threshold_pct_rise/ {lo=$3+0} /slew_upper_threshold_pct_rise/ {hi=$3+0}
    END {if (r != "" && hi > lo) printf "%.4f", r * (hi - lo) / 100}' $lib)
  OV_LIB=$lib OV_TOP=$MN OV_NETLIST=$B/blocks/$MN/$MN.pwr.v OV_SDC=$MB/$MN.sdc OV_SPEF=$(spef $k) OV_OUT=$out/${MN}__$k.lib \
    OV_CORNER=$k sta -exit -no_init macro/model.tcl > $out/model_$k.log 2>&1
  OV_LIB=$lib OV_TOP=$MN OV_NETLIST=$B/blocks/$MN/$MN.pwr.v OV_SDC=$MB/$MN.sdc OV_SLEW=$slew OV_LOAD=$load \
    OV_SPEF=$(spef $k) sta -exit -no_init macro/arcs.tcl > $out/arcs_block_$k.txt 2>&1
  OV_LIB=$out/${MN}__$k.lib OV_MODEL=$MN OV_TOP=${MN}_model OV_NETLIST=$out/model.v OV_SLEW=$slew \
    OV_LOAD=$load sta -exit -no_init macro/arcs.tcl > $out/arcs_model_$k.txt 2>&1
done
tclsh gen/run.tcl macro/timing_check.tcl $MN $MB/${MN}_rt.txt $out $CORNERS > $out/${MN}_timing.txt
tail -1 $out/${MN}_timing.txt
