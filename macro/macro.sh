#!/bin/bash
# macro/macro.sh <bits> <eofa drive> <core utilisation %> "<rt codes>" — make macro: the shuttle macro
# rca<bits> (module rca<bits>_x<drive> when the drive is not 1) in build/macro/, in named steps:
#   netlist   its netlist and constraints (macro/rca.tcl)
#   block     placed and routed with every block check (blocks/block.sh, build/blocks/<module>/)
#   abstract  its LEF abstract (macro/views.tcl)
#   models    its Liberty timing models at tt and ss (macro/model.tcl, the SPEF blocks/spef.sh chooses)
#   rt_sta    the relative-timing assumption in OpenSTA from full paths at tt and ss (macro/rt_sta.tcl),
#             against the specification's least margin (tech/spec.tcl rt_margin_min)
#   copies    the routed Verilog and the GDS
#   rc        the routed layout's Magic R+C extraction (macro/rc_extract.tcl, run by blocks/block.sh)
#   margins   the relative-timing margins at tt and ss at once, each corner in its own folder
#             build/macro/rt/<macro>/<corner>/ (macro/rt_margin.tcl; "<rt codes>": "a b cin" triples, empty
#             for its own set)
#   timing    block STA and the Liberty models against the margins step's ngspice delays, at tt and ss
#             (macro/arcs.tcl at the bench's slew and load, macro/timing_check.tcl: every model arc
#             there, never below ngspice and at most model_over % above; block STA never below and at
#             most sta_apart % above, tech/spec.tcl)
#   datasheet its one-page datasheet (macro/datasheet.tcl)
# Any step that cannot run prints one ERROR line and exits 1; a check that fails (rt_sta, timing) is
# reported by its step, the later steps still run, and make macro then exits 1 naming it.
set -o pipefail
bits=$1; d=${2:-1}; util=${3:-60}; codes=$4
root=$(cd "$(dirname "$0")/.." && pwd); cd "$root"
B=$root/build; MB=$B/macro; LIB=ovtac_hv
# Magic and our Tcl runner as the Makefile defines them (make macro exports both)
: "${MAGIC:?run through make macro}" "${TCL:?run through make macro}"
MN=rca$bits; [ "$d" = 1 ] || MN=rca${bits}_x$d
CORNERS="tt_025C_3v30 ss_125C_3v00"
die() { echo "ERROR: $*"; exit 1; }
mkdir -p $MB
# netlist
$TCL macro/rca.tcl "$bits" $MB/$MN.v $MB/$MN.sdc "$d" || exit 1
# block
CORE_UTILIZATION=$util bash blocks/block.sh $MB/$MN.v $MN $MB/$MN.sdc || exit 1
# abstract
OV_ODB=$B/blocks/$MN/$MN.odb OV_LEF=$MB/$MN.lef openroad -exit -no_init macro/views.tcl > $MB/$MN.views.log 2>&1 \
  || { tail -3 $MB/$MN.views.log; die "LEF abstract of $MN failed (see $MB/$MN.views.log)"; }
# models
for k in $CORNERS; do
  OV_LIB=lib/${LIB}__$k.lib OV_TOP=$MN OV_NETLIST=$B/blocks/$MN/$MN.pwr.v OV_SDC=$MB/$MN.sdc \
    OV_SPEF=$(bash blocks/spef.sh $B/blocks/$MN $MN $k) OV_OUT=$MB/${MN}__$k.lib OV_CORNER=$k \
    sta -exit -no_init macro/model.tcl > $MB/${MN}_$k.model.log 2>&1 \
    || { tail -3 $MB/${MN}_$k.model.log; die "timing model of $MN at $k failed"; }
done
# rt_sta
for k in $CORNERS; do
  OV_LIB=lib/${LIB}__$k.lib OV_TOP=$MN OV_NETLIST=$B/blocks/$MN/$MN.pwr.v OV_SDC=$MB/$MN.sdc \
    OV_SPEF=$(bash blocks/spef.sh $B/blocks/$MN $MN $k) OV_CORNER=$k \
    sta -exit -no_init macro/rt_sta.tcl > $MB/${MN}_rtsta_$k.log 2>&1
  grep -q "^RTSTAMIN $MN $k " $MB/${MN}_rtsta_$k.log \
    || { grep -m2 'ERROR\|Error' $MB/${MN}_rtsta_$k.log; die "relative-timing STA of $MN at $k failed"; }
done
grep -h '^RTSTA' $(for k in $CORNERS; do echo $MB/${MN}_rtsta_$k.log; done) > $MB/${MN}_rtsta.txt
failed=$(awk '$1 == "RTSTAMIN" && $6 != "PASS" {printf "relative-timing margin %s ps at %s (STA, stage %s) not above %s ps; ", $4, $3, $5, $8}' $MB/${MN}_rtsta.txt)
# copies
cp $B/blocks/$MN/$MN.pwr.v $MB/$MN.routed.v; cp $B/blocks/$MN/$MN.gds $MB/$MN.gds
# rc: the one blocks/block.sh made of the routed block for the SPEF its STA, the models and the timing
# step read (macro/rc_extract.tcl on the routed DEF), so ngspice and STA see one extraction
mkdir -p $MB/rt/$MN
cp $B/blocks/$MN/$MN.rc.spice $MB/$MN.rc.spice 2>/dev/null \
  || die "no R+C extraction of $MN in $B/blocks/$MN (blocks/block.sh makes it)"
# margins
for k in $CORNERS; do
  OMP_NUM_THREADS=1 $TCL macro/rt_margin.tcl $MB/$MN.rc.spice $bits $MB/rt/$MN $k "$codes" > $MB/${MN}_rt_$k.txt &
done
wait
cat $(for k in $CORNERS; do echo $MB/${MN}_rt_$k.txt; done) > $MB/${MN}_rt.txt
grep '^RTMIN' $MB/${MN}_rt.txt || die "no relative-timing margin measured (see $MB/${MN}_rt.txt)"
for k in $CORNERS; do
  grep -q "^RTLEAK $MN[^ ]* $k spacer_nW [0-9]" $MB/${MN}_rt_$k.txt \
    || die "no leakage at spacer at $k: $(grep '^RTLEAK' $MB/${MN}_rt_$k.txt || echo 'no RTLEAK line') (see $MB/${MN}_rt_$k.txt)"
done
# timing
mkdir -p $MB/timing/$MN
ramp=$(awk '$1 == "RTBENCH" {print $5; exit}' $MB/${MN}_rt.txt); load=$(awk '$1 == "RTBENCH" {print $7; exit}' $MB/${MN}_rt.txt)
for k in $CORNERS; do
  lib=lib/${LIB}__$k.lib
  # the bench's 0-100 % ramp in the Liberty's slew thresholds
  slew=$(awk -v r="$ramp" '/slew_lower_threshold_pct_rise/ {lo=$3+0} /slew_upper_threshold_pct_rise/ {hi=$3+0}
    END {if (r != "" && hi > lo) printf "%.4f", r * (hi - lo) / 100}' $lib)
  [ -n "$slew" ] && [ -n "$load" ] || die "no bench ramp and load in $MB/${MN}_rt.txt or no slew thresholds in $lib"
  # the models were written at the SDC's input transition: it must be the bench's
  awk -v s=$slew -v l=$load '$1 == "set_input_transition" {t = $2} $1 == "set_load" {c = $2}
    END {exit !(t != "" && c != "" && t + 0 == s + 0 && c + 0 == l + 0)}' $MB/$MN.sdc \
    || die "the SDC's input transition and load ($MB/$MN.sdc) are not the bench's ($slew ns, $load pF)"
  OV_LIB=$lib OV_TOP=$MN OV_NETLIST=$B/blocks/$MN/$MN.pwr.v OV_SDC=$MB/$MN.sdc OV_SLEW=$slew OV_LOAD=$load \
    OV_SPEF=$(bash blocks/spef.sh $B/blocks/$MN $MN $k) sta -exit -no_init macro/arcs.tcl \
    > $MB/timing/$MN/arcs_block_$k.txt 2>&1 || die "block arrivals of $MN at $k failed (see $MB/timing/$MN/arcs_block_$k.txt)"
  OV_LIB=$MB/${MN}__$k.lib OV_MODEL=$MN OV_TOP=${MN}_model OV_NETLIST=$MB/timing/$MN/model.v OV_SLEW=$slew \
    OV_LOAD=$load sta -exit -no_init macro/arcs.tcl > $MB/timing/$MN/arcs_model_$k.txt 2>&1 \
    || die "model arrivals of $MN at $k failed (see $MB/timing/$MN/arcs_model_$k.txt)"
done
$TCL macro/timing_check.tcl $MN $MB/${MN}_rt.txt $MB/timing/$MN $CORNERS > $MB/${MN}_timing.txt || exit 1
grep -q "^TIMING $MN PASS" $MB/${MN}_timing.txt \
  || failed+="timing views against ngspice: $(tail -1 $MB/${MN}_timing.txt) (see $MB/${MN}_timing.txt); "
# datasheet
$TCL macro/datasheet.tcl $bits $MB $B/blocks/$MN $MB/$MN.md $MN || exit 1
echo "macro $MN: $MB/$MN.{v,sdc,lef,routed.v,gds,md}, $MB/${MN}__{tt_025C_3v30,ss_125C_3v00}.lib," \
  "relative-timing margins $MB/${MN}_rt.txt and $MB/${MN}_rtsta.txt, timing views against ngspice" \
  "$MB/${MN}_timing.txt; checks in $B/blocks/$MN/report.txt"
[ -z "$failed" ] || die "$MN failed: ${failed%; }"
