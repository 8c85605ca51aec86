#!/bin/bash
# tests/orfs.sh <build dir> <out dir> : the platform platform/ovtac_hv as shipped, in
# OpenROAD-flow-scripts ($FLOW_HOME, default /opt/orfs/flow): the RTL tests/cases/orfs_add4.v
# (config tests/cases/orfs_add4/config.mk) from synthesis to the final GDS, the cell GDS taken from
# <build dir>/gds. Then the checks of our own block flow on ORFS's final GDS: Magic drc(full), the
# kit deck sky130A_mr.drc through ORFS's `make drc` (the platform's KLAYOUT_DRC_FILE),
# sky130A.lydrc with FEOL, signoff/hv_rules.drc, and netgen LVS of a Magic extraction of the GDS
# against ORFS's final netlist (written from 6_final.odb with supplies) over lib/ovtac_hv.cdl.
# Everything is written under <out dir> (ORFS's WORK_HOME is <out dir>/work; make runs there).
# Prints one line per check, "name|design|PASS or FAIL|message", and exits 0.
root=$(cd "$(dirname "$0")/.." && pwd)
B=$(readlink -f "$1"); O=$2
d=orfs_add4
rec() { echo "$1|$d|$2|$(echo "$3" | tr '\n' ' ' | sed 's/ *$//')"; }
[ -n "$1" ] && [ -n "$O" ] || { echo "usage: tests/orfs.sh <build dir> <out dir>" >&2; exit 0; }
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A}
export OMP_WAIT_POLICY=passive
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}; export FLOW_HOME
mkdir -p "$O"; O=$(readlink -f "$O")
W=$O/work; rm -rf "$W" "$O/chk"; mkdir -p "$W" "$O/chk" "$O/xdg"; chmod 700 "$O/xdg"
export XDG_RUNTIME_DIR=$O/xdg
[ -r "$FLOW_HOME/Makefile" ] || { rec orfs_flow FAIL "no OpenROAD-flow-scripts at FLOW_HOME=$FLOW_HOME"; exit 0; }
ls "$B"/gds/*.gds > /dev/null 2>&1 || { rec orfs_flow FAIL "no cell GDS in $B/gds (run make)"; exit 0; }
P=$root/platform/ovtac_hv
cfg=$root/tests/cases/$d/config.mk
# the documented call: ORFS's Makefile, the platform folder and the design config by absolute path
orfs() { ( cd "$W" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
  make -f "$FLOW_HOME/Makefile" PLATFORM_DIR="$P" DESIGN_CONFIG="$cfg" WORK_HOME="$W" \
    OVTAC_GDS_DIR="$B/gds" "$@" ); }
R=$W/results/ovtac_hv/$d/base; L=$W/logs/ovtac_hv/$d/base; RP=$W/reports/ovtac_hv/$d/base
T0=$(date +%s)
orfs > "$O/flow.log" 2>&1; rc=$?
T1=$(date +%s)
if [ $rc != 0 ] || [ ! -s "$R/6_final.gds" ]; then
    rec orfs_flow FAIL "make (synth to finish) exit $rc after $((T1 - T0)) s: $(grep -m3 'ERROR\|Error' "$O/flow.log")"
    exit 0
fi
ncell=$(grep -c '^ *ovtac_hv__' "$R/6_final.v")
slow=$(awk '/^Log +Elapsed/ {delete t; n=0} $1 ~ /^[0-9]_/ && $2 ~ /^[0-9]+$/ {t[$1]=$2}
             END {for (k in t) print t[k], k}' \
  "$O/flow.log" | sort -rn | head -3 | awk '{printf "%s %s s, ", $2, $1}' | sed 's/, $//')
rec orfs_flow PASS "make (synth to finish, 6_final.gds) in $((T1 - T0)) s: $ncell cells in 6_final.v;\
 slowest steps: $slow"

# routing: ORFS's metric after detailed routing
nv=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
  "$L/5_2_route.json" 2>/dev/null)
[ "$nv" = 0 ] && rec orfs_route PASS "0 detailed-routing violations" \
  || rec orfs_route FAIL "detailed-routing violations: ${nv:-no metric in $L/5_2_route.json}"

# taps: the platform's tapcell.tcl (row ends; a row's own taps with those of the row above, and
# with those of the row below, at most tap_max apart: signoff/tap_check.py)
msg=$(python3 "$root/signoff/tap_check.py" "$R/6_final.def" "$root/lib/ovtac_hv.lef" 2>&1) && v=PASS || v=FAIL
rec orfs_taps $v "${msg:-the tap check did not run on $R/6_final.def}"

# RCX: 6_final.spef from OpenRCX with the kit's rules (the platform's RCX_RULES)
rules=$(grep -o 'Reading extraction model file [^ ]*' "$L/6_report.log" | awk '{print $5}')
nn=$(grep -c '^\*D_NET' "$R/6_final.spef" 2>/dev/null)
if [ -n "$rules" ] && [ "${nn:-0}" -gt 0 ]; then
  rec orfs_rcx PASS "6_final.spef: $nn nets extracted by OpenRCX with $(basename "$rules")"
else rec orfs_rcx FAIL "no OpenRCX SPEF (rules '${rules}', ${nn:-0} nets; see $L/6_report.log)"; fi

# the checks on the final GDS, two at a time
gds=$R/6_final.gds
( cd "$O/chk" && magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
    "$root/signoff/gds_check.tcl" "$gds" $d . > magic.log 2>&1 ) &
orfs drc > "$O/drc.log" 2>&1 &
wait
# (each wrapper exits 0 only on 0 markers; the status is kept beside its output)
( bash "$root/signoff/lydrc.sh" "$gds" $d "$O/chk/lydrc.lyrdb" > "$O/chk/lydrc.txt" 2>&1
  echo $? > "$O/chk/lydrc.rc" ) &
( bash "$root/signoff/hv_rules.sh" "$gds" "$O/chk/hv_rules.lyrdb" > "$O/chk/hv_rules.txt" 2>&1
  echo $? > "$O/chk/hv_rules.rc" ) &
cat > "$O/chk/pwr_v.tcl" <<EOF
read_db $R/6_final.odb
write_verilog -include_pwr_gnd \
  -remove_cells {ovtac_hv__tap_1 ovtac_hv__fill_1 ovtac_hv__fill_2 ovtac_hv__fill_3 ovtac_hv__fill_4} $O/chk/$d.pwr.v
EOF
openroad -exit -no_init "$O/chk/pwr_v.tcl" > "$O/chk/pwr_v.log" 2>&1
lvs=$(bash "$root/signoff/lvs.sh" "$O/chk/$d.lvs.spice" "$root/lib/ovtac_hv.cdl" $d "$O/chk/lvs.rpt" "$O/chk/$d.pwr.v")
lvsrc=$?
wait

m=$(head -1 "$O/chk/magic_drc.rpt" 2>/dev/null)
# the report's first line: "<n> errors"
if [ "$(echo "$m" | awk '$2 == "errors" {print $1}')" = 0 ]; then
  rec orfs_drc_magic PASS "Magic drc(full) on 6_final.gds: 0 errors"
else rec orfs_drc_magic FAIL \
  "Magic drc(full): ${m:-no report (see $O/chk/magic.log)}; $(sed -n 2,4p "$O/chk/magic_drc.rpt" 2>/dev/null)"
fi
k=$(python3 - "$RP/6_drc.lyrdb" <<'PY' 2>&1
import re, sys, collections
s = open(sys.argv[1]).read()
if "<categories>" not in s: sys.exit("no report")
cats = re.findall(r'<item>.*?<category>\'?([^<\']*)\'?</category>', s, re.S)
c = collections.Counter(cats)
print("%d errors%s" % (len(cats), (": " + ", ".join("%s x%d" % kv for kv in c.most_common(5))) if cats else ""))
PY
)
if [ "$(echo "$k" | awk '$2 ~ /^errors:?$/ {print $1}')" = 0 ] && grep -q "sky130A_mr.drc" "$O/drc.log" \
   && grep -q "FEOL section" "$O/drc.log"; then
    rec orfs_drc_klayout PASS "ORFS make drc (KLAYOUT_DRC_FILE: kit sky130A_mr.drc, feol/beol/offgrid): 0 errors"
else rec orfs_drc_klayout FAIL "ORFS make drc: ${k:-no report} (see $O/drc.log)"; fi
l=$(tail -1 "$O/chk/lydrc.txt")
[ "$(cat "$O/chk/lydrc.rc")" = 0 ] && rec orfs_drc_lydrc PASS "sky130A.lydrc (FEOL) on 6_final.gds: 0 markers" \
  || rec orfs_drc_lydrc FAIL "sky130A.lydrc (FEOL): $l"
h=$(tail -1 "$O/chk/hv_rules.txt")
[ "$(cat "$O/chk/hv_rules.rc")" = 0 ] && rec orfs_hv_rules PASS "signoff/hv_rules.drc on 6_final.gds: 0 markers" \
  || rec orfs_hv_rules FAIL "signoff/hv_rules.drc: $h"
[ "$lvsrc" = 0 ] \
  && rec orfs_lvs PASS "$lvs (Magic extraction of 6_final.gds vs 6_final.odb netlist + lib/ovtac_hv.cdl)" \
  || rec orfs_lvs FAIL "${lvs:-netgen did not run} (see $O/chk/lvs.rpt)"
T2=$(date +%s)
# (information, not a check: no verdict reads a time)
rec orfs_time INFO "$((T2 - T0)) s on $(nproc) cores (flow $((T1 - T0)) s, checks $((T2 - T1)) s)"
exit 0
