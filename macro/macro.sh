#!/bin/bash
# macro/macro.sh <bits> <eofa drive> <core utilisation %> "<rt codes>" — make macro: the shuttle macro
# rca<bits> (module rca<bits>_x<drive> when the drive is not 1) in build/macro/, in named steps:
#   netlist   its netlist and constraints (macro/rca.tcl)
#   block     placed and routed with every block check (blocks/block.sh, build/blocks/<module>/)
#   abstract  its LEF abstract (macro/views.tcl)
#   models    its Liberty timing models at tt and ss (macro/model.tcl, the block's SPEF)
#   copies    the routed Verilog and the GDS
#   rc        the routed layout's Magic R+C extraction (macro/rc_extract.tcl)
#   margins   the relative-timing margins at tt and ss at once, each corner in its own folder
#             build/macro/rt/<corner>/ (macro/rt_margin.tcl; "<rt codes>": "a b cin" triples, empty
#             for its own set)
#   datasheet its one-page datasheet (macro/datasheet.tcl)
# Any step that fails prints one ERROR line and exits 1.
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
# copies
cp $B/blocks/$MN/$MN.pwr.v $MB/$MN.routed.v; cp $B/blocks/$MN/$MN.gds $MB/$MN.gds
# rc
mkdir -p $MB/rt
(cd $MB/rt && $MAGIC $root/macro/rc_extract.tcl $B/blocks/$MN/$MN.def $MN $B/gds $root/lib/${LIB}_tech.tlef \
  $MB/$MN.rc.spice > rt_ext_$MN.log 2>&1)
[ -s $MB/$MN.rc.spice ] || die "R+C extraction of $MN failed (see $MB/rt/rt_ext_$MN.log)"
# margins
for k in $CORNERS; do
  OMP_NUM_THREADS=1 $TCL macro/rt_margin.tcl $MB/$MN.rc.spice $bits $MB/rt $k "$codes" > $MB/${MN}_rt_$k.txt &
done
wait
cat $(for k in $CORNERS; do echo $MB/${MN}_rt_$k.txt; done) > $MB/${MN}_rt.txt
grep '^RTMIN' $MB/${MN}_rt.txt || die "no relative-timing margin measured (see $MB/${MN}_rt.txt)"
# datasheet
$TCL macro/datasheet.tcl $bits $MB $B/blocks/$MN $MB/$MN.md $MN || exit 1
echo "macro $MN: $MB/$MN.{v,sdc,lef,routed.v,gds,md}, $MB/${MN}__{tt_025C_3v30,ss_125C_3v00}.lib," \
  "relative-timing margins $MB/${MN}_rt.txt; checks in $B/blocks/$MN/report.txt"
