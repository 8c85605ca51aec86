#!/bin/bash
# blocks/block.sh <verilog> <top> <sdc> : place and route a gate-level netlist with ovtac_hv, then merge
# the GDS (KLayout, blocks/merge_gds.py), DRC (Magic drc(full), the kit's KLayout decks sky130A_mr.drc
# and sky130A.lydrc with FEOL, signoff/hv_rules.drc), LVS (netgen against the netlist over the cells'
# CDL), Magic's flat R+C extraction (macro/rc_extract.tcl) and STA at tt and ss with the SPEF built from
# it (blocks/spef.sh). Everything goes to build/blocks/<top>/; the summary is
# build/blocks/<top>/report.txt, judged by signoff/block_judge.sh. Exit 1 on any failure.
set -o pipefail
ver=$1; top=$2; sdc=$3
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
die() { echo "ERROR: $*"; exit 1; }
[ -n "$ver" ] || die "VERILOG is empty: give make block VERILOG=<gate-level netlist> TOP=<its top module> [SDC=<file>]"
[ -n "$top" ] || die "TOP is empty: give make block VERILOG=$ver TOP=<the top module of $ver> [SDC=<file>]"
[ -n "$sdc" ] \
  || die "SDC is empty: give SDC=<file>, or leave SDC out for $(dirname "$ver")/$top.sdc or blocks/default.sdc"
# TOP names the block's folder build/blocks/<top>, removed below: a Verilog module name only
[[ "$top" =~ ^[A-Za-z_][A-Za-z0-9_\$]*$ ]] || die "TOP '$top' is not a module name (letters, digits, _ and \$, not first a digit)"
# a run removes the report of an earlier run of the same top when it starts (a refused run leaves none;
# $out.tmp becomes $out whole below)
out=build/blocks/$top; rm -rf "$out" "$out.tmp"
[ -r "$ver" ] || die "netlist '$ver' not found"
[ -r "$sdc" ] || die "constraints '$sdc' not found"
for t in openroad sta magic netgen klayout; do command -v $t >/dev/null || die "tool '$t' not on PATH"; done
# the platform's exported variables, as make reads platform/ovtac_hv/config.mk (paths are absolute)
pv=$(bash blocks/platform_vars.sh) || die "cannot read platform/ovtac_hv/config.mk"
eval "$pv"
for f in $TECH_LEF $SC_LEF $LIB_FILES $LIB_FILES_SS $SC_CDL; do
  [ -r "$f" ] || die "platform file $f missing (run make lib)"
done
ls $GDS_DIR/*.gds >/dev/null 2>&1 || die "no cell GDS in $GDS_DIR (run make)"
mkdir -p "$out.tmp"
# a run that stops before its report leaves no half-made folder (after P&R the logs go to $out)
trap 'rm -rf "$out.tmp"' EXIT
export OV_TOP=$top OV_VERILOG=$(readlink -f "$ver") OV_SDC=$(readlink -f "$sdc") OV_OUT=$root/$out.tmp
T0=$(date +%s); t=$T0
lap() { local n=$(date +%s); printf "stage %-10s %4d s\n" "$1" $((n - t)) | tee -a $out.tmp/stages.txt; t=$n; }
openroad -exit -no_init blocks/flow.tcl > $out.tmp/openroad.log 2>&1 \
    || { grep -m3 "^ERROR\|\[ERROR" $out.tmp/openroad.log || tail -3 $out.tmp/openroad.log; exit 1; }
lap "pnr"
klayout -b -r blocks/merge_gds.py -rd in_def=$out.tmp/$top.def -rd top=$top -rd lefs="$TECH_LEF $SC_LEF" \
    -rd gdsdir=$GDS_DIR \
    -rd layermap=$GDS_LAYER_MAP -rd out=$out.tmp/$top.gds > $out.tmp/merge.log 2>&1
( cd $out.tmp && [ -s $top.gds ] \
    && magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc $root/signoff/gds_check.tcl \
    $top.gds $top . >> merge.log 2>&1 )
[ -s $out.tmp/$top.gds ] && [ -s $out.tmp/$top.lvs.spice ] \
  || { mv "$out.tmp" "$out"; die "GDS merge failed (see $out/merge.log)"; }
lap "merge"
bash signoff/klayout_drc.sh $out.tmp/$top.gds $top $out.tmp/klayout_drc.lyrdb > $out.tmp/klayout_drc.txt &
bash signoff/hv_rules.sh $out.tmp/$top.gds $out.tmp/hv_rules.lyrdb > $out.tmp/hv_rules.txt &
ly=$(bash signoff/lydrc.sh $out.tmp/$top.gds $top $out.tmp/lydrc.lyrdb); wait
hv=$(tail -1 $out.tmp/hv_rules.txt); kl=$(tail -1 $out.tmp/klayout_drc.txt); lap "klayout"
lvs=$(bash signoff/lvs.sh $out.tmp/$top.lvs.spice $SC_CDL $top $out.tmp/lvs.rpt $out.tmp/$top.pwr.v); lvsrc=$?
lap "lvs"
# the SPEF STA reads (blocks/spef.sh): Magic's flat R+C extraction of the routed block (macro/rc_extract.tcl,
# in its own folder; the netlist ngspice runs for the macro's figures), less the cells' own R+C extractions
# of each net's pins, spread over OpenRCX's nodes (blocks/spef_magic.py; docs/wirecap.md: OpenRCX sees
# no cell geometry under the routes)
mkdir -p $out.tmp/rc
( cd $out.tmp/rc && ${MAGIC:-setarch $(uname -m) -R magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc} \
    $root/macro/rc_extract.tcl $root/$out.tmp/$top.def $top $GDS_DIR $TECH_LEF $root/$out.tmp/$top.rc.spice > rc_extract.log 2>&1 )
[ -s $out.tmp/$top.rc.spice ] || { mv "$out.tmp" "$out"; die "R+C extraction of $top failed (see $out/rc/rc_extract.log)"; }
sm=$(python3 blocks/spef_magic.py $out.tmp/$top.spef $out.tmp/$top.def $out.tmp/$top.rc.spice $root/build/ext \
    $out.tmp/$top.magic.spef $out.tmp/spef_magic.txt) \
  || { echo "$sm"; mv "$out.tmp" "$out"; die "SPEF from the R+C extraction of $top failed (see $out/spef_magic.txt)"; }
lap "rc"
# STA per corner: worst slack, nets annotated, signal drivers without parasitics (the supplies have
# none), warnings
sta_res=""
for lib in $LIB_FILES $LIB_FILES_SS; do
    k=$(basename $lib .lib); k=${k#*__}
    OV_LIB=$lib OV_NETLIST=$out.tmp/$top.pwr.v OV_SPEF=$(bash blocks/spef.sh $out.tmp $top $k) OV_CORNER=$k \
        sta -exit -no_init blocks/sta.tcl > $out.tmp/sta_$k.log 2>&1
    r=$(grep -m1 '^RESULT corner' $out.tmp/sta_$k.log | awk '{print $4, $5, $6, $7}')
    un=$(awk '$1 == "UNANNOTATED" {print $2; exit}' $out.tmp/sta_$k.log); un=${un:-none}
    w=$(grep -c Warning $out.tmp/sta_$k.log)
    sta_res+="sta $k ${r:-worst_slack_ns failed annotated -} unannotated $un warnings $w"$'\n'
done
lap "sta"
# the report: one line per figure or check, "<key> <value> ..." (signoff/block_judge.sh reads the
# values: a count, a number or PASS/FAIL)
wn=$(grep -c '^\[WARNING' $out.tmp/openroad.log)
tp=$(python3 signoff/tap_check.py $out.tmp/$top.def $SC_LEF 2>&1) && tp="PASS $tp" || tp="FAIL $tp"
{
  echo "# block $top ($ver), ovtac_hv — written by blocks/block.sh"
  echo "constraints $sdc"
  cat $out.tmp/pnr.rpt
  echo "taps $tp"
  echo "openroad_warnings $wn"
  echo "drc_magic $(head -1 $out.tmp/magic_drc.rpt) (Magic drc(full), merged GDS)"
  echo "drc_kit $kl (KLayout sky130A_mr.drc)"
  echo "drc_lydrc $ly (KLayout sky130A.lydrc, FEOL)"
  echo "drc_hv $hv (signoff/hv_rules.drc)"
  [ $lvsrc = 0 ] && echo "lvs PASS $lvs" || echo "lvs FAIL $lvs"
  echo "spef $(grep -c '^\*D_NET' $out.tmp/$top.spef) $(grep -c '^\*D_NET' $out.tmp/$top.max.spef) nets at tt and ss," \
    "OpenRCX ($(basename $RCX_RULES), $(basename $RCX_RULES_MAX))"
  echo "$sm: the capacitance STA reads at every corner, from Magic's flat R+C extraction (blocks/spef_magic.py)"
  printf "%s" "$sta_res"
  echo "wall_time $(( $(date +%s) - T0 )) s (pnr $(awk '/pnr/{print $3}' $out.tmp/stages.txt) s)"
} > $out.tmp/report.txt
mv "$out.tmp" "$out"
cat $out/report.txt
# make block fails on every term signoff/block_judge.sh fails (routing, taps, the four DRC runs, LVS,
# either SPEF, a corner without a worst slack or with a negative one, a report or platform it cannot
# read) but the OpenROAD warnings and the annotation (make test judges those of its blocks), and when
# the judge cannot run
j=$(bash signoff/block_judge.sh $out/report.txt); jrc=$?
f=$(echo "$j" | grep '|FAIL|' | grep -vE '^(warnings|annotation:[^|]*)\|')
[ $jrc = 0 ] && [ -n "$j" ] || f+="${f:+$'\n'}judge|FAIL|signoff/block_judge.sh exited $jrc$([ -n "$j" ] || echo ', no verdict')"
[ -z "$f" ] || { echo "$f"; echo "ERROR: block $top failed $(echo "$f" | cut -d'|' -f1 | tr '\n' ' ')(see $out/report.txt)"; exit 1; }
