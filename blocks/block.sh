#!/bin/bash
# blocks/block.sh <verilog> <top> <sdc> : place and route a gate-level netlist with ovtac_hv, then
# merge the GDS (KLayout, blocks/merge_gds.py), DRC (Magic drc(full), the kit KLayout deck sky130A_mr.drc, sky130A.lydrc with FEOL and tests/hv_rules.drc), LVS (netgen against the netlist
# over the cells' CDL) and STA with the block's SPEF at tt and ss. Everything goes to
# build/blocks/<top>/; the summary is build/blocks/<top>/report.txt. Exit 1 on any failure.
set -o pipefail
ver=$1; top=$2; sdc=$3
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
die() { echo "ERROR: $*"; exit 1; }
[ -n "$ver" ] || die "VERILOG is empty: give make block VERILOG=<gate-level netlist> TOP=<its top module> [SDC=<file>]"
[ -n "$top" ] || die "TOP is empty: give make block VERILOG=$ver TOP=<the top module of $ver> [SDC=<file>]"
[ -n "$sdc" ] || die "SDC is empty: give SDC=<file>, or leave SDC out for $(dirname "$ver")/$top.sdc or blocks/default.sdc"
[ -r "$ver" ] || die "netlist '$ver' not found"
[ -r "$sdc" ] || die "constraints '$sdc' not found"
for t in openroad sta magic netgen klayout; do command -v $t >/dev/null || die "tool '$t' not on PATH"; done
# the platform's exported variables, as make reads platform/ovtac_hv/config.mk (paths are absolute)
pc=$root/platform/ovtac_hv/config.mk
pv=$(env -u MAKEFLAGS -u MAKELEVEL make -s --no-print-directory -f "$pc" -f - \
    OVTAC_VARS="$(sed -n 's/^export  *\([A-Z][A-Z0-9_]*\).*/\1/p' "$pc")" <<'MK'
$(foreach v,$(OVTAC_VARS),$(info export $v='$($v)'))
all: ;@:
MK
) || die "cannot read $pc"
eval "$pv"
for f in $TECH_LEF $SC_LEF $LIB_FILES $LIB_FILES_SS $SC_CDL; do [ -r "$f" ] || die "platform file $f missing (run make lib)"; done
ls $GDS_DIR/*.gds >/dev/null 2>&1 || die "no cell GDS in $GDS_DIR (run make)"
out=build/blocks/$top; rm -rf "$out.tmp"; mkdir -p "$out.tmp"
# a run that stops before its report leaves no half-made folder (after P&R the logs go to $out)
trap 'rm -rf "$out.tmp"' EXIT
export OV_TOP=$top OV_VERILOG=$(readlink -f "$ver") OV_SDC=$(readlink -f "$sdc") OV_OUT=$root/$out.tmp
T0=$(date +%s); t=$T0
lap() { local n=$(date +%s); printf "stage %-10s %4d s\n" "$1" $((n - t)) | tee -a $out.tmp/stages.txt; t=$n; }
openroad -exit -no_init blocks/flow.tcl > $out.tmp/openroad.log 2>&1 \
    || { grep -m3 "^ERROR\|\[ERROR" $out.tmp/openroad.log || tail -3 $out.tmp/openroad.log; exit 1; }
lap "pnr"
klayout -b -r blocks/merge_gds.py -rd in_def=$out.tmp/$top.def -rd top=$top -rd lefs="$TECH_LEF $SC_LEF" -rd gdsdir=$GDS_DIR \
    -rd layermap=$GDS_LAYER_MAP -rd out=$out.tmp/$top.gds > $out.tmp/merge.log 2>&1
( cd $out.tmp && [ -s $top.gds ] && magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc $root/blocks/gds_check.tcl \
    $top.gds $top . >> merge.log 2>&1 )
[ -s $out.tmp/$top.gds ] && [ -s $out.tmp/$top.lvs.spice ] || { rm -rf "$out"; mv "$out.tmp" "$out"; die "GDS merge failed (see $out/merge.log)"; }
lap "merge"
bash tests/klayout_drc.sh $out.tmp/$top.gds $top $out.tmp/klayout_drc.lyrdb > $out.tmp/klayout_drc.txt &
bash tests/hv_rules.sh $out.tmp/$top.gds $out.tmp/hv_rules.lyrdb > $out.tmp/hv_rules.txt &
ly=$(bash tests/lydrc.sh $out.tmp/$top.gds $top $out.tmp/lydrc.lyrdb); wait; hv=$(tail -1 $out.tmp/hv_rules.txt); kl=$(tail -1 $out.tmp/klayout_drc.txt); lap "klayout"
lvs=$(bash tests/lvs.sh $out.tmp/$top.lvs.spice $SC_CDL $top $out.tmp/lvs.rpt $out.tmp/$top.pwr.v); lap "lvs"
sta_res=""
for lib in $LIB_FILES $LIB_FILES_SS; do
    k=$(basename $lib .lib); k=${k#*__}
    OV_LIB=$lib OV_NETLIST=$out.tmp/$top.pwr.v OV_SPEF=$(bash blocks/spef.sh $out.tmp $top $k) OV_CORNER=$k \
        sta -exit -no_init blocks/sta.tcl > $out.tmp/sta_$k.log 2>&1
    sta_res+="$(grep '^RESULT' $out.tmp/sta_$k.log || echo "RESULT corner $k failed")"$'\n'
done
lap "sta"
{
  echo "# block $top ($ver), ovtac_hv — written by blocks/block.sh"
  echo "constraints $sdc"
  cat $out.tmp/pnr.rpt
  python3 tests/tap_check.py $out.tmp/$top.def $SC_LEF 2>&1
  echo "openroad warnings $(grep -c '^\[WARNING' $out.tmp/openroad.log)"
  echo "magic drc(full): $(head -1 $out.tmp/magic_drc.rpt)"
  echo "klayout deck: $kl"
  echo "klayout sky130A.lydrc (FEOL): $ly"
  echo "hv rules (tests/hv_rules.drc): $hv"
  echo "$lvs"
  echo "spef OpenRCX $(grep -c '^\*D_NET' $out.tmp/$top.spef) nets ($(basename $RCX_RULES), tt), $(grep -c '^\*D_NET' $out.tmp/$top.max.spef) nets ($(basename $RCX_RULES_MAX), ss)"
  printf "%s" "$sta_res" | sed 's/^RESULT /STA /'
  echo "wall time $(( $(date +%s) - T0 )) s (pnr $(awk '/pnr/{print $3}' $out.tmp/stages.txt) s)"
} > $out.tmp/report.txt
rm -rf "$out"; mv "$out.tmp" "$out"
cat $out/report.txt
grep -q "^detailed-routing violations 0$" $out/report.txt && grep -q "^magic drc(full): 0 errors" $out/report.txt \
  && grep -q "^klayout deck: 0 errors" $out/report.txt \
  && grep -q "^klayout sky130A.lydrc (FEOL): 0 markers$" $out/report.txt \
  && grep -q "^hv rules (tests/hv_rules.drc): 0 markers$" $out/report.txt && grep -q "match uniquely, no property errors" $out/report.txt \
  && ! grep -q "failed\|worst_slack_ns none" $out/report.txt || { echo "ERROR: block $top failed a check (see $out/report.txt)"; exit 1; }
