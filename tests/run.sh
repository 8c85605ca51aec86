#!/bin/bash
# tests/run.sh — every check of the library; last line "N passed, N failed".
# Every draw uses a committed seed (tests/seeds.sh, printed below) and the damage cases are the
# fixed list tests/damage/faults.txt: two runs on one commit decide alike (make score draws anew).
cd "$(dirname "$0")/.."
B=$PWD/build; T=$B/test
unset SEED
source tests/seeds.sh
NP=$(nproc)
MAGIC="setarch $(uname -m) -R magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# ngspice evaluates devices with OpenMP; with busy-waiting threads, several ngspice processes on
# 2 cores ran 20 times slower (measured). Passive waiting keeps them at full speed.
export OMP_WAIT_POLICY=passive
T0=$(date +%s.%N)
ST=$T0
stage() { local now=$(date +%s.%N); printf '== stage %-28s %6.1f s\n' "$1" "$(echo "$now - $ST" | bc)"; ST=$now; }
rec() { echo "$1|$2|$3|$(echo "$4" | tr '\n' ' ')" >> $T/res/global.res; }

echo "OVTAC test run, $NP cores; seeds (tests/seeds.sh): resim arcs $SEED_RESIM, table points $SEED_POINTS, macro codes $SEED_RCA, extraction pad $SEED_REP_PAD"
rm -rf build && make -s all >/tmp/ovtac_build.$$ 2>&1 || { cat /tmp/ovtac_build.$$; echo "build failed"; echo "0 passed, 1 failed"; exit 1; }
rm -f /tmp/ovtac_build.$$
mkdir -p $T/res $T/log $T/drc $T/damage
stage "build (all cells, views)"
CELLS=$(gen/cells.sh)
LOGIC=$(for c in $CELLS; do case $c in *__tap_*|*__fill_*) ;; *) echo $c;; esac; done)
TAP=$(for c in $CELLS; do case $c in *__tap_*) echo $c;; esac; done)

# ---- per-cell: Magic DRC between taps, KLayout deck, LVS
printf '%s\n' $CELLS | xargs -P $NP -I{} bash tests/cell_checks.sh {} $B $T
# ---- cells drawn but not yet in the library's views (gen/cells.sh pending): the same DRC and LVS
#      (against their own CDL)
PENDING=$(gen/cells.sh pending)
for c in $PENDING; do bash tests/cell_checks.sh $c $B $T $B/pending/ovtac_hv_pending.cdl & done; wait
# ---- the adder cells (EOFA): the adder's function bench on the extraction with parasitics at tt and
#      ss: every valid code, E before CIN and CIN before E, early reset, one product term of
#      equations (1)-(4) per code (tests/eofa.tcl)
ADDERS=$(printf '%s\n' $CELLS $PENDING | grep '__eofa_' | tr '\n' ' ')
if [ -n "$ADDERS" ]; then
  bash gen/extract.sh $B/mag $B/ext pex $ADDERS > $T/log/pex_adders.log 2>&1
  tclsh tests/eofa.tcl $B/ext $T/eofa tt $ADDERS > $T/eofa_tt.txt 2>&1 &
  tclsh tests/eofa.tcl $B/ext $T/eofa ss $ADDERS > $T/eofa_ss.txt 2>&1
  wait
  for c in $ADDERS; do
    a=$(grep "^EOFA $c tt " $T/eofa_tt.txt); b=$(grep "^EOFA $c ss " $T/eofa_ss.txt)
    if [[ "$a" == *" PASS "* && "$b" == *" PASS "* ]]; then rec adder_function $c PASS "tt: ${a#EOFA $c tt PASS }; ss: ${b#EOFA $c ss PASS }"
    else rec adder_function $c FAIL "tt: ${a:-no result (see $T/eofa_tt.txt)} | ss: ${b:-no result (see $T/eofa_ss.txt)}"; fi
  done
fi
stage "per-cell DRC, KLayout, LVS"

# ---- abutment array: Magic (from .mag) and KLayout (assembled from the per-cell GDS)
$MAGIC gen/drc.tcl $B/mag $T/drc/array.magic.txt array $CELLS > $T/log/array.drc.log 2>&1 &
# an inner row's tap with every logic cell across its VGND edge at every offset (Magic's HVNTM)
$MAGIC tests/cases/tap_hvntm_sweep.tcl $B/mag $T/drc/tap_hvntm_sweep.txt $LOGIC > $T/log/tap_hvntm_sweep.log 2>&1 &
klayout -b -r gen/array_gds.py -rd gdsdir=$B/gds -rd "cells=$CELLS" -rd out=$T/array.gds > $T/log/array_gds.log 2>&1 \
  && bash tests/klayout_drc.sh $T/array.gds ovtac_array $T/drc/array.lyrdb > $T/log/array.kl.log 2>&1
klrc=$?
wait
n=$(awk '$1=="array"{print $2}' $T/drc/array.magic.txt 2>/dev/null)
[ "$n" = 0 ] && rec magic_drc_array all PASS "0 errors, 3 rows, middle flipped" || rec magic_drc_array all FAIL "${n:-no report} errors: $(sed -n 2,4p $T/drc/array.magic.txt 2>/dev/null | tr '\n' ';')"
r=$(tail -1 $T/drc/tap_hvntm_sweep.txt 2>/dev/null)
[[ "$r" =~ ^hvntm\ 0\ of\ [1-9] ]] && rec tap_hvntm_sweep $TAP PASS "Magic drc(full): $r configurations with hvntm errors (tests/cases/tap_hvntm_sweep.tcl)" \
  || rec tap_hvntm_sweep $TAP FAIL "${r:-no report (see $T/log/tap_hvntm_sweep.log)}: $(head -2 $T/drc/tap_hvntm_sweep.txt 2>/dev/null | tr '\n' ';')"
[ $klrc = 0 ] && rec klayout_drc_array all PASS "$(tail -1 $T/log/array.kl.log)" || rec klayout_drc_array all FAIL "$(tail -1 $T/log/array.kl.log)"
# ---- sky130A.lydrc with front-end checks (hvdifftap.*, hvntm.*, hvpoly.*) and tests/hv_rules.drc
#      (the thick-oxide rules no kit deck checks, docs/drc_coverage.md): the array, and every cell
#      alone between two taps (one row per cell; markers are attributed to the cell by row)
# (the pending cells too, in rows after the library's)
klayout -b -r gen/array_gds.py -rd gdsdir=$B/gds -rd "cells=$CELLS $PENDING" -rd mode=tapped -rd out=$T/tapped.gds > $T/log/tapped_gds.log 2>&1
bash tests/lydrc.sh $T/array.gds ovtac_array $T/drc/array.ly.lyrdb > $T/log/array.ly.log 2>&1 &
bash tests/hv_rules.sh $T/array.gds $T/drc/array.hv.lyrdb > $T/log/array.hv.log 2>&1 &
bash tests/hv_rules.sh $T/tapped.gds $T/drc/tapped.hv.lyrdb > $T/log/tapped.hv.log 2>&1 &
bash tests/lydrc.sh $T/tapped.gds ovtac_array $T/drc/tapped.ly.lyrdb > $T/log/tapped.ly.log 2>&1
wait
H=$(tclsh <<<'source tech/template.tcl; puts [tpl cell_h]')
for k in ly:lydrc:"sky130A.lydrc (FEOL)" hv:hv_rules:"tests/hv_rules.drc"; do
  IFS=: read -r x chk what <<< "$k"
  l=$(tail -1 $T/log/array.$x.log)
  [ "$l" = "0 markers" ] && rec ${chk}_array all PASS "$what: 0 markers" || rec ${chk}_array all FAIL "$what: $l"
  i=0
  for c in $CELLS $PENDING; do
    case $c in *__tap_*) continue;; esac
    m=$(awk -v i=$i -v h=$H '$3 != "?" && $3 >= (4*i-0.5)*h && $3 < (4*i+3.5)*h {print $1}' $T/drc/tapped.$x.lyrdb.markers 2>/dev/null | sort | uniq -c | awk '{printf "%s x%d, ", $2, $1}')
    if [ ! -s $T/drc/tapped.$x.lyrdb ]; then rec $chk $c FAIL "$what did not run: $(tail -1 $T/log/tapped.$x.log)"
    elif [ -z "$m" ]; then rec $chk $c PASS "$what, TAP|cell|TAP: 0 markers"
    else rec $chk $c FAIL "$what, TAP|cell|TAP: ${m%, }"; fi
    i=$((i+1))
  done
  u=$(awk '$3=="?"' $T/drc/tapped.$x.lyrdb.markers 2>/dev/null | wc -l)
  [ "$u" = 0 ] || rec $chk unattributed FAIL "$u markers without a position in $T/drc/tapped.$x.lyrdb"
done
stage "abutment array DRC"

# ---- XOR against every kit cell
# (the hd library is in every install; the hvl cells from the PDK when it has them, else from
# $SHARED: gen/hvl_gds.sh. Without either, xor_kit fails naming where gen/hvl_gds.sh looked)
if HVL=$(bash gen/hvl_gds.sh 2> $T/log/hvl_gds.err); then rec xor_kit sky130_fd_sc_hvl PASS "$(echo "$HVL" | wc -l) GDS file(s) in $(dirname "$(echo "$HVL" | head -1)")"
else HVL=""; rec xor_kit sky130_fd_sc_hvl FAIL "the kit's hvl cells are missing: $(cat $T/log/hvl_gds.err)"; fi
KIT="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(echo $HVL)"
klayout -b -r gen/xor_check.py -rd "ours=$(for c in $CELLS; do echo -n "$B/gds/$c.gds "; done)" -rd "kit=$KIT" -rd report=$T/xor.txt > $T/log/xor.log 2>&1
for c in $CELLS; do
  l=$(grep " $c " $T/xor.txt; grep " $c\$" $T/xor.txt)
  case "$l" in differs*) rec xor $c PASS "$l";; *) rec xor $c FAIL "${l:-no XOR result}";; esac
done
stage "XOR against kit cells"

# ---- tie cells: DC and 20 fF on the extracted netlist, tt and ss
bash gen/extract.sh $B/mag $B/ext pex ovtac_hv__tiehi_1 ovtac_hv__tielo_1 > $T/log/pex.log 2>&1
bash tests/tie.sh $B/ext $T/tie > $T/tie.txt 2>&1
for c in tiehi tielo; do
  cell=ovtac_hv__${c}_1
  k=$([ $c = tiehi ] && echo hi || echo lo)
  if [ "$(grep -c "^tie .* ${k}_.* ok" $T/tie.txt)" = 6 ]; then rec tie_dc $cell PASS "6/6 within 50 mV (tt, ss)"
  else rec tie_dc $cell FAIL "$(grep -v ' ok$' $T/tie.txt | grep -m2 "$k\|did not" | tr '\n' ';')"; fi
done
stage "tie DC / load test"

# ---- function of every logic cell on its extraction with parasitics, tt and ss, against Icarus
FUNCCELLS=$(for c in $LOGIC; do case $c in *__tie*) ;; *) echo $c;; esac; done)
bash gen/extract.sh $B/mag $B/ext pex $FUNCCELLS > $T/log/pex_func.log 2>&1
tclsh tests/func.tcl $B/ext $T/func tt $FUNCCELLS > $T/func_tt.txt 2>&1 &
tclsh tests/func.tcl $B/ext $T/func ss $FUNCCELLS > $T/func_ss.txt 2>&1
wait
for c in $FUNCCELLS; do
  a=$(grep "^FUNC $c " $T/func_tt.txt); b=$(grep "^FUNC $c " $T/func_ss.txt)
  if [[ "$a" == *" PASS "* && "$b" == *" PASS "* ]]; then rec function $c PASS "tt: ${a#FUNC $c PASS }; ss: ${b#FUNC $c PASS }"
  else rec function $c FAIL "tt: ${a:-no result (see $T/func_tt.txt)} | ss: ${b:-no result (see $T/func_ss.txt)}"; fi
done
stage "function (ngspice vs Verilog)"

# ---- drive strength: X2 / X4 output current at least 1.7x / 3x that of X1 (both directions)
tclsh char/drive.tcl $B/ext $T/drive $FUNCCELLS > $T/drive.txt 2>&1
for c in $FUNCCELLS; do
  d=${c##*_}; [ "$d" = 1 ] && continue
  fam=${c%_*}; ref=${fam}_1; [ "$fam" = ovtac_hv__buf ] && ref=ovtac_hv__inv_1
  read -r _ _ dn up <<< "$(grep "^DRIVE $c " $T/drive.txt)"
  read -r _ _ dn1 up1 <<< "$(grep "^DRIVE $ref " $T/drive.txt)"
  need=$([ "$d" = 2 ] && echo 1.7 || echo 3.0)
  ok=$(awk -v a=$dn -v b=$up -v a1=$dn1 -v b1=$up1 -v n=$need 'BEGIN{print (a1>0 && b1>0 && a/a1>=n && b/b1>=n) ? 1 : 0}')
  msg=$(awk -v a=$dn -v b=$up -v a1=$dn1 -v b1=$up1 -v r=${ref#ovtac_hv__} 'BEGIN{printf "down %.0f uA (%.2fx %s), up %.0f uA (%.2fx)", a, a/a1, r, b, b/b1}')
  [ "$ok" = 1 ] && rec drive_ratio $c PASS "$msg, need ${need}x" || rec drive_ratio $c FAIL "$msg, need ${need}x"
done
# ---- C-element figures (reported, compared with the targets in the README)
printf '%s\n' $FUNCCELLS | grep '__c2' | xargs -P $NP -I{} tclsh char/c2perf.tcl $B/ext $T/c2perf {} > $T/c2perf.tmp 2>&1
sort $T/c2perf.tmp > $T/c2perf.txt
# ---- figures with a target that make test measures: a figure that misses its target must have
#      its row in docs/unmet.md, and a row whose figure now meets its target must leave the list
# ---- the adder cell against the same adder composed of Release 1 cells, both routed (make block),
#      OpenSTA with OpenRCX SPEF at tt and ss (blocks/eofa_cmp/run.sh)
bash blocks/eofa_cmp/run.sh $T/eofa_delays.txt > $T/log/eofa_cmp.log 2>&1 || echo "eofa_cmp failed: $(tail -2 $T/log/eofa_cmp.log)" > $T/eofa_delays.txt
bash tests/unmet_check.sh docs/unmet.md $T/c2perf.txt $B/lef $T/eofa_delays.txt | while IFS='|' read -r k r m; do rec unmet_list "$k" "$r" "$m"; done
stage "drive, C-element and adder figures"

# ---- Liberty: OpenSTA reads each corner without warning and times a netlist of every cell;
#      one arc per cell (seeded) re-simulated at a table point and midway within 10 %
CORNERS="tt_025C_3v30 ss_125C_3v00 ff_n40C_3v60"
for k in $CORNERS; do
  r=$(tclsh tests/sta_check.tcl lib/ovtac_hv__$k.lib $T/sta_$k 2>&1)
  read -r _ _ fin warn <<< "$r"
  if [ "${fin%/*}" = "${fin#*/}" ] && [ "$warn" = 0 ] && [ -n "$fin" ]; then rec liberty_sta $k PASS "OpenSTA: no warning, $fin outputs with finite arrival"
  else rec liberty_sta $k FAIL "$r (see $T/sta_$k/sta_run.log)"; fi
done
CHARC=$(for c in $LOGIC; do case $c in *__tie*) ;; *) echo $c;; esac; done)
# every cell at every corner: one arc (seeded) re-simulated at a table point and midway within
# 10 %; and 50 points per corner (seeded, every cell's share) anywhere inside the tables within 5 %
# of the Liberty's interpolation; one bench run per cell and corner for both, in its own folder
# (tests/resim.tcl plan | sim | check; the Liberty damage cases check their copies against these
# same simulations)
mkdir -p $T/resim
tclsh tests/resim.tcl plan lib $SEED_RESIM $SEED_POINTS 50 "$CORNERS" $CHARC > $T/resim/plan.txt 2> $T/log/resim_plan.log
for k in $CORNERS; do for c in $CHARC; do echo "$c $k"; done; done \
  | xargs -P $NP -L1 bash -c 'tclsh tests/resim.tcl sim '$T'/resim/plan.txt '$B'/ext '$T'/resim $0 $1 > '$T'/resim/sim_$0.$1.log 2>&1'
for k in $CORNERS; do tclsh tests/resim.tcl check lib/ovtac_hv__$k.lib $T/resim $k $CHARC > $T/resimr_$k.txt 2>&1; done
cat $T/resimr_*.txt > $T/resim_random.txt
for c in $CHARC; do
  ok=1; msg=""
  for k in $CORNERS; do
    l=$(grep "^RESIM $c $k " $T/resimr_$k.txt)
    case "$l" in "RESIM $c $k PASS "*) msg+="${k%%_*}: ${l#RESIM $c $k PASS }; ";; *) ok=0; msg+="${k%%_*}: ${l:-no result (see $T/resim/sim_$c.$k.log)}; ";; esac
  done
  [ $ok = 1 ] && rec resim $c PASS "${msg%; }" || rec resim $c FAIL "${msg%; }"
done
# the R+C extraction the Liberty is characterized on has the C netlist's ports and devices (W, L)
python3 tests/rc_check.py $B/ext $CHARC > $T/rc_check.txt 2>&1
for c in $CHARC; do
  l=$(grep "^RCCHECK $c " $T/rc_check.txt)
  case "$l" in *" PASS "*) rec rc_extraction $c PASS "${l#RCCHECK $c PASS }";; *) rec rc_extraction $c FAIL "${l:-no result (see $T/rc_check.txt)}";; esac
done
for k in $CORNERS; do
  l=$(grep "^RESIMR $k " $T/resimr_$k.txt)
  case "$l" in *" PASS "*) rec resim_random $k PASS "${l#RESIMR $k PASS }";; *) rec resim_random $k FAIL "${l:-no result} (see $T/resimr_$k.txt)";; esac
done
# the committed report (docs/resim_random.txt) is this run's, line for line (the seeds are committed)
{ echo "# tests/resim.tcl as make test runs it (tests/seeds.sh: SEED_RESIM $SEED_RESIM, SEED_POINTS $SEED_POINTS): every cell's arc at every corner at a grid point and midway (within 10 %), and 50 random points per corner (within 5 % of the Liberty's bilinear interpolation), R+C extraction against the Liberty"
  cat $T/resim_random.txt; } > $T/resim_report.txt
if cmp -s $T/resim_report.txt docs/resim_random.txt; then rec resim_report docs/resim_random.txt PASS "equal to this run's report ($(grep -c '^POINT' $T/resim_report.txt) points, $(grep -c '^RESIM ' $T/resim_report.txt) arcs)"
else rec resim_report docs/resim_random.txt FAIL "differs from this run's report $T/resim_report.txt: $(diff docs/resim_random.txt $T/resim_report.txt 2>&1 | head -3 | tr '\n' ' ') (copy it over after review)"; fi
stage "Liberty (OpenSTA, re-simulation)"

# ---- committed views equal the regenerated ones
for f in lib/ovtac_hv.lef lib/ovtac_hv.cdl lib/ovtac_hv.v lib/ovtac_hv_tech.tlef lib/ovtac_hv__*.lib docs/template.md README.md docs/datasheets/*.md docs/datasheets/*.svg; do
  g=$B/lib/$(basename $f); [ $f = docs/template.md ] && g=$B/docs/template.md; [ $f = README.md ] && g=$B/README.md
  case $f in docs/datasheets/*) g=$B/$f;; esac
  if cmp -s $f $g; then rec views_equal $f PASS "equal to regenerated $g"
  else rec views_equal $f FAIL "differs from regenerated $g: $(diff $f $g 2>&1 | head -3 | tr '\n' ' ') (run make lib)"; fi
done
# ---- the R+C extraction the Liberty is characterized on is the same under another environment,
#      working directory and path (gen/extract.sh; enc14_1's capacitances had differed in the last
#      digit on another machine, then its Liberty)
for c in $(awk '$1=="extraction_env"{print $2}' tests/damage/faults.txt); do
  r=$(bash tests/rep_check.sh $B/mag $B/ext/$c.rc.spice $c $T/rep/$c $SEED_REP_PAD)
  rec extraction_repeatable $c "${r%% *}" "${r#* }"
done
# ---- OpenROAD reads the tech LEF and the cell LEF without error or warning
cat > $T/read_lef.tcl <<TCL
read_lef -tech $B/lib/ovtac_hv_tech.tlef
read_lef -library $B/lib/ovtac_hv.lef
puts "MASTERS [llength [[[ord::get_db] getLibs] getMasters]]"
exit
TCL
openroad -no_init -exit $T/read_lef.tcl > $T/log/read_lef.log 2>&1
if grep -q "MASTERS $(echo $CELLS | wc -w)" $T/log/read_lef.log && ! grep -q "\[WARNING\|\[ERROR" $T/log/read_lef.log; then
  rec openroad_lef all PASS "$(echo $CELLS | wc -w) masters, no warning"
else rec openroad_lef all FAIL "$(grep -m3 'WARNING\|ERROR' $T/log/read_lef.log | tr '\n' ';')"; fi
# ---- LEF-vs-GDS: every pin rectangle of the library LEF lies on its labelled net in the cell GDS
python3 tests/pin_check.py $B/lib/ovtac_hv.lef $B/gds > $T/pin_check.txt 2>&1
for c in $CELLS; do
  l=$(grep "^pin check $c:" $T/pin_check.txt)
  if [ -n "$l" ] && ! grep "^pin check $c:" $T/pin_check.txt | grep -q "not on\|missing"; then rec lef_pins $c PASS "${l#pin check $c: }"
  else rec lef_pins $c FAIL "$(echo "${l:-no result (see $T/pin_check.txt)}" | head -2)"; fi
done
# ---- the README's "Using the library" blocks, run as written with each tool
bash tests/usage.sh $B $T/usage > $T/log/usage.log 2>&1
for k in openroad opensta yosys icarus magic; do
  l=$(grep "^usage_$k|" $T/log/usage.log)
  [ -n "$l" ] && echo "$l" >> $T/res/global.res || rec usage_$k README FAIL "no result: $(tail -2 $T/log/usage.log)"
done
stage "views"

# ---- block: the allcells netlist placed and routed with the platform, merged GDS checked
bash blocks/block.sh blocks/allcells/allcells.v allcells blocks/allcells/allcells.sdc > $T/log/block.log 2>&1
R=$B/blocks/allcells/report.txt
bl() { grep -m1 "$1" $R 2>/dev/null; }
if [ -s $R ]; then
  [ "$(bl '^detailed-routing violations')" = "detailed-routing violations 0" ] && rec block_route allcells PASS "$(bl '^wirelength'); 0 detailed-routing violations" || rec block_route allcells FAIL "$(bl '^detailed-routing')"
  u=$(bl '^utilisation' | awk '{print $2}')
  awk -v u=$u 'BEGIN{exit !(u >= 70)}' && rec block_util allcells PASS "$(bl '^utilisation'), need >= 70 %" || rec block_util allcells FAIL "$(bl '^utilisation'), need >= 70 %"
  [[ "$(bl '^tap spacing')" == *": PASS" ]] && rec block_taps allcells PASS "$(bl '^tap spacing')" || rec block_taps allcells FAIL "$(bl '^tap spacing')"
  [ "$(bl '^magic drc')" = "magic drc(full): 0 errors" ] && rec block_drc_magic allcells PASS "merged GDS: 0 errors" || rec block_drc_magic allcells FAIL "$(bl '^magic drc'); $(sed -n 2,4p $B/blocks/allcells/magic_drc.rpt | tr '\n' ';')"
  [ "$(bl '^klayout deck')" = "klayout deck: 0 errors" ] && rec block_drc_klayout allcells PASS "merged GDS: 0 errors" || rec block_drc_klayout allcells FAIL "$(bl '^klayout deck')"
  [ "$(bl '^klayout sky130A.lydrc')" = "klayout sky130A.lydrc (FEOL): 0 markers" ] && rec block_drc_lydrc allcells PASS "merged GDS: sky130A.lydrc 0 markers" || rec block_drc_lydrc allcells FAIL "$(bl '^klayout sky130A.lydrc')"
  [ "$(bl '^hv rules')" = "hv rules (tests/hv_rules.drc): 0 markers" ] && rec block_hv_rules allcells PASS "merged GDS: tests/hv_rules.drc 0 markers" || rec block_hv_rules allcells FAIL "$(bl '^hv rules')"
  [[ "$(bl '^LVS')" == *"match uniquely, no property errors"* ]] && rec block_lvs allcells PASS "$(bl '^LVS') (extraction vs Verilog + CDL)" || rec block_lvs allcells FAIL "$(bl '^LVS')"
  for k in tt_025C_3v30 ss_125C_3v00; do
    l=$(bl "^STA corner $k"); lg=$B/blocks/allcells/sta_$k.log
    sl=$(echo "$l" | awk '{print $5}')
    un=$(awk '/unannotated drivers/{f=1;next} /partially/{f=0} f' $lg 2>/dev/null | grep -vc '^ *VPWR$\|^ *VGND$\|^ *$')
    sp=$(bl '^spef OpenRCX')
    if [[ "$sl" =~ ^-?[0-9.]+$ ]] && [ "$un" = 0 ] && ! grep -q "Warning" $lg && [[ "$sp" =~ ^spef\ OpenRCX\ [1-9] ]]; then rec block_sta "allcells $k" PASS "SPEF from OpenRCX on the detailed routes (${sp#spef OpenRCX }), every signal net annotated, worst slack $sl ns"
    else rec block_sta "allcells $k" FAIL "${l:-no STA result}; unannotated signal drivers: $un (see $lg); ${sp:-no OpenRCX SPEF}"; fi
  done
  [ "$(bl '^openroad warnings')" = "openroad warnings 0" ] && rec block_warnings allcells PASS "OpenROAD: no warning from reading the platform to writing the SPEF" || rec block_warnings allcells FAIL "$(bl '^openroad warnings'): $(grep -m3 '^\[WARNING' $B/blocks/allcells/openroad.log | tr '\n' ';')"
  # (information, not a check: no verdict reads a time)
  rec block_time allcells INFO "$(bl '^wall time') on $NP cores"
else
  rec block_route allcells FAIL "no report: $(grep -m2 ERROR $T/log/block.log | tr '\n' ';')"
fi
# a larger netlist (six allcells, 180 instances): routes, both DRCs and LVS clean
# block_pass <check> <verilog> <top> <prefix> : make block on another netlist; block.sh exits 1 on any
# routing violation, DRC error, LVS mismatch or STA failure
block_pass() {
  local R=$B/blocks/$3/report.txt
  if bash blocks/block.sh $2 $3 blocks/default.sdc > $T/log/block_$3.log 2>&1; then
    rec $1 $3 PASS "$4$(grep -m1 '^block' $R); $(grep -m1 '^detailed-routing' $R); DRC 0/0/0/0 (Magic, mr deck, lydrc, hv_rules); $(grep -m1 '^LVS' $R | cut -d: -f2)"
  else rec $1 $3 FAIL "$(grep -h -m4 'ERROR\|violations\|drc\|deck\|^LVS' $T/log/block_$3.log $R 2>/dev/null | tr '\n' ';')"; fi
}
# a larger netlist (six allcells, 180 instances)
block_pass block_x6 tests/cases/allcells_x6.v allcells_x6 ""
# a netlist synthesized by Yosys/ABC onto the library (bus ports, tie cells)
yosys -q -p "read_verilog tests/cases/add4.v; synth -top add4 -flatten; abc -liberty lib/ovtac_hv__tt_025C_3v30.lib; opt_clean; hilomap -hicell ovtac_hv__tiehi_1 HI -locell ovtac_hv__tielo_1 LO; write_verilog -noattr -noexpr $T/add4_net.v" > $T/log/yosys_add4.log 2>&1 \
  || rec block_yosys add4 FAIL "Yosys: $(tail -2 $T/log/yosys_add4.log | tr '\n' ';')"
[ -s $T/add4_net.v ] && block_pass block_yosys $T/add4_net.v add4 "$(grep -c ovtac_hv__ $T/add4_net.v) cells from Yosys/ABC; "
stage "block (allcells P&R, DRC, LVS, STA)"

# ---- the shuttle macro (issue 13): make macro BITS=4 and BITS=8 (P&R and every block check, its
#      views, the R+C extraction and the relative-timing margins at tt and ss on the codes whose carry
#      propagates through every bit, with either carry-in), then
#      300 random codes with
#      4-phase handshakes through each routed netlist in Icarus; and rca4 built from eofa_2 (rca4_x2),
#      the carry-drive sweep's X2 point (docs/rt_sweep.txt), with the same checks
for bd in 4:1 8:1 4:2; do
  bits=${bd%:*}; d=${bd#*:}
  m=rca$bits; [ $d = 1 ] || m=rca${bits}_x$d
  R=$B/blocks/$m/report.txt
  codes="0 15 0 15 0 1"; [ $bits = 8 ] && codes="0 255 0 255 0 1"
  make -s macro BITS=$bits EOFA=$d RT_CODES="$codes" > $T/log/macro_$m.log 2>&1; mrc=$?
  if [ -s $R ]; then
    if [ "$(bl '^detailed-routing violations')" = "detailed-routing violations 0" ] && [ "$(bl '^magic drc')" = "magic drc(full): 0 errors" ] \
       && [ "$(bl '^klayout deck')" = "klayout deck: 0 errors" ] && [ "$(bl '^klayout sky130A.lydrc')" = "klayout sky130A.lydrc (FEOL): 0 markers" ] \
       && [ "$(bl '^hv rules')" = "hv rules (tests/hv_rules.drc): 0 markers" ]; then
      rec macro_route_drc $m PASS "$(bl '^block'); $(bl '^utilisation' | cut -d'(' -f1); 0 routing violations; DRC 0/0/0/0 (Magic, mr deck, lydrc, hv_rules)"
    else rec macro_route_drc $m FAIL "$(grep -h 'violations\|drc\|deck\|rules' $R | tr '\n' ';')"; fi
    [[ "$(bl '^LVS')" == *"match uniquely, no property errors"* ]] && rec macro_lvs $m PASS "$(bl '^LVS')" || rec macro_lvs $m FAIL "$(bl '^LVS')"
    # STA with the OpenRCX SPEF at tt and ss; the only warnings the carry pins' set_max_delay (STA-1551/1554:
    # an internal pin is not a port, the constraint applies pin to pin)
    ow=$(grep '^\[WARNING' $B/blocks/$m/openroad.log | grep -vc 'STA-155[14]')
    sl=$(grep '^STA corner' $R | awk '{printf "%s %s ns, ", $3, $5}')
    if [ "$(grep -c '^STA corner .* worst_slack_ns [0-9.]' $R)" = 2 ] && [ "$ow" = 0 ] && [[ "$(bl '^spef OpenRCX')" =~ ^spef\ OpenRCX\ [1-9] ]]; then
      rec macro_sta $m PASS "worst slack ${sl%, } (the carry nets' set_max_delay 0.1 ns met); SPEF from OpenRCX; no OpenROAD warning but the carry pins' STA-1551/1554"
    else rec macro_sta $m FAIL "${sl:-no STA}; $ow other OpenROAD warnings; $(bl '^spef')"; fi
  else rec macro_route_drc $m FAIL "no report: $(grep -m2 ERROR $T/log/macro_$m.log | tr '\n' ';')"; fi
  v=$B/macro/$m
  if [ -s $v.lef ] && [ -s ${v}__tt_025C_3v30.lib ] && [ -s ${v}__ss_125C_3v00.lib ] && [ -s $v.routed.v ] && [ -s $v.gds ] \
     && [ "$(grep -c '^  PIN ' $v.lef)" = "$(( 4*bits + 2 + 2*bits + 3 + 2 ))" ]; then
    rec macro_views $m PASS "LEF abstract ($(grep -c '^  PIN ' $v.lef) pins, $(awk '/^  SIZE/{print $2 "x" $4; exit}' $v.lef) um), Liberty models at tt and ss, routed Verilog, GDS in build/macro"
  else rec macro_views $m FAIL "missing or incomplete views in $B/macro ($(grep -m1 ERROR $T/log/macro_$m.log))"; fi
  r=$(tclsh tests/rca_random.tcl $bits $v.routed.v $T/rca 300 $SEED_RCA $m | head -1)
  [[ "$r" == "RCA $m PASS "* ]] && rec macro_random $m PASS "${r#RCA $m PASS }" || rec macro_random $m FAIL "${r:-no result}"
  for k in tt_025C_3v30 ss_125C_3v00; do
    l=$(grep "^RTMIN ${m}_flat $k " ${v}_rt.txt 2>/dev/null)
    [ -n "$l" ] && rec macro_rt_run "$m ${k%%_*}" PASS "ngspice on the R+C extraction: worst margin $(echo $l | awk '{print $4 " ps (" $5 ", stage " $6 ")"}')" \
      || rec macro_rt_run "$m ${k%%_*}" FAIL "no margin measured (see $T/log/macro_$m.log)"
  done
done
cat $B/macro/rca4_rt.txt $B/macro/rca8_rt.txt $B/macro/rca4_x2_rt.txt > $T/rt_margins.txt 2>/dev/null
bash tests/unmet_check.sh docs/unmet.md - - - $T/rt_margins.txt | while IFS='|' read -r k r m; do rec unmet_list "$k" "$r" "$m"; done
# the committed sweep report (docs/rt_sweep.txt) holds the margins this run measured
bash tests/rt_report.sh docs/rt_sweep.txt $T/rt_margins.txt | while IFS='|' read -r k r m; do rec rt_sweep_report "$k" "$r" "$m"; done
stage "macro rca4, rca8, rca4_x2 (P&R, checks, margins, Icarus)"

# ---- every ngspice bench runs its decks on one thread: each bench on a small cell, then its decks
#      again in ngspice under strace, counting the threads it creates (tests/threads.sh; rt_margin
#      on build/macro/rca4.rc.spice from the macro stage above)
bash tests/threads.sh $B $T/threads > $T/threads.txt 2>&1
for b in cellchar func eofa tie drive c2perf rt_margin resim; do
  grep "^threads|$b|" $T/threads.txt >> $T/res/global.res || rec threads $b FAIL "no result: $(tail -2 $T/threads.txt | tr '\n' ' ')"
done
stage "one ngspice thread a run (strace)"

# ---- the platform in OpenROAD-flow-scripts as shipped: RTL to GDS, then DRC and LVS of ORFS's final GDS
bash tests/orfs.sh $B $T/orfs >> $T/res/global.res 2> $T/log/orfs.log
stage "ORFS (orfs_add4 RTL to GDS, DRC, LVS)"

# ---- bad input: one clear ERROR line naming the thing, non-zero exit, nothing left behind
for bad in ovtac_hv__inv_3:drive ovtac_hv__nand9_1:cell; do
  c=${bad%%:*}; what=${bad##*:}
  out=$(make -s cell CELL=$c 2>&1); rc=$?
  if [ $rc != 0 ] && echo "$out" | grep -q "^ERROR: unknown $what .*$c" && [ ! -e $B/mag/$c.mag ]; then
    rec bad_input "CELL=$c" PASS "$(echo "$out" | grep -m1 ERROR | cut -c1-90)"
  else rec bad_input "CELL=$c" FAIL "rc=$rc: $out"; fi
done
out=$(PATH=/usr/bin:/bin make -s tools 2>&1); rc=$?
if [ $rc != 0 ] && echo "$out" | grep -q "^ERROR: tool '.*' not on PATH"; then rec bad_input missing_tool PASS "$out"
else rec bad_input missing_tool FAIL "rc=$rc: $out"; fi
for bad in unknown_cell:bad_cell:nand9_1 missing_pin:bad_pin:"input pin B of instance u1" wrong_pin:wrong_pin:"pin Z"; do
  IFS=: read -r f top want <<< "$bad"
  out=$(make -s block VERILOG=tests/cases/block_$f.v TOP=$top 2>&1); rc=$?
  if [ $rc != 0 ] && [ "$(echo "$out" | grep -c '^ERROR')" = 1 ] && echo "$out" | grep -q "^ERROR: .*$want" && [ ! -e $B/blocks/$top ] && [ ! -e $B/blocks/$top.tmp ]; then
    rec bad_input "block $f" PASS "$(echo "$out" | grep -m1 ERROR | cut -c1-110)"
  else rec bad_input "block $f" FAIL "rc=$rc: $(echo "$out" | tail -3 | tr '\n' ' ')"; fi
done
out=$(make -s macro BITS=0 2>&1); rc=$?
if [ $rc != 0 ] && [ "$(echo "$out" | grep -c '^ERROR')" = 1 ] && echo "$out" | grep -q "^ERROR: .*BITS='0'" && [ ! -e $B/macro/rca0.v ] && [ ! -e $B/blocks/rca0 ]; then
  rec bad_input "macro BITS=0" PASS "$(echo "$out" | grep -m1 ERROR | cut -c1-110)"
else rec bad_input "macro BITS=0" FAIL "rc=$rc: $(echo "$out" | tail -3 | tr '\n' ' ')"; fi
out=$(make -s macro BITS=4 EOFA=3 2>&1); rc=$?
if [ $rc != 0 ] && [ "$(echo "$out" | grep -c '^ERROR')" = 1 ] && echo "$out" | grep -q "^ERROR: .*EOFA='3'" && [ ! -e $B/macro/rca4_x3.v ] && [ ! -e $B/blocks/rca4_x3 ]; then
  rec bad_input "macro EOFA=3" PASS "$(echo "$out" | grep -m1 ERROR | cut -c1-110)"
else rec bad_input "macro EOFA=3" FAIL "rc=$rc: $(echo "$out" | tail -3 | tr '\n' ' ')"; fi
stage "bad input"

# ---- damage: the fixed list of faults (tests/damage/faults.txt, written by tests/damage/faults.tcl
#      from the cells' definitions and the blocks this run builds; the committed list must be what
#      the script gives today), each must be caught by its check, for the right reason
if tclsh tests/damage/faults.tcl > $T/faults.txt 2> $T/log/faults.log && cmp -s $T/faults.txt tests/damage/faults.txt; then
  rec fault_list tests/damage/faults.txt PASS "$(wc -l < tests/damage/faults.txt) faults of $(awk '{print $1}' tests/damage/faults.txt | sort -u | wc -l) kinds, as tests/damage/faults.tcl writes them"
else rec fault_list tests/damage/faults.txt FAIL "differs from what tests/damage/faults.tcl writes: $(diff tests/damage/faults.txt $T/faults.txt 2>&1 | head -3 | tr '\n' ' ') $(cat $T/log/faults.log)"; fi
bash tests/damage/run.sh $B $T $NP tests/damage/faults.txt >> $T/res/global.res
stage "damage cases"

# ---- table and summary
cat $T/res/global.res $(ls $T/cells/*/*.res | sort) > $T/results.txt
python3 - $T/results.txt <<'PY'
import sys, collections
rows = [l.rstrip("\n").split("|", 3) for l in open(sys.argv[1]) if l.count("|") >= 3]
checks = []; cells = []
for ch, c, r, m in rows:
    if ch not in checks: checks.append(ch)
    if c not in cells: cells.append(c)
res = {(r[0], r[1]): r[2] for r in rows}
percell = [c for c in cells if c.startswith("ovtac_hv__")]
pc_checks = [ch for ch in checks if any((ch, c) in res for c in percell)]
w = max(len(c) for c in percell) if percell else 10
print("\n%-*s %s" % (w, "cell", " ".join("%-11s" % ch[:11] for ch in pc_checks)))
for c in percell:
    print("%-*s %s" % (w, c, " ".join("%-11s" % res.get((ch, c), "-") for ch in pc_checks)))
print()
for ch, c, r, m in rows:
    if not c.startswith("ovtac_hv__") or r != "PASS" or ch.startswith("damage"):
        print("%-5s %-18s %-28s %s" % (r, ch, c, m[:160]))
PY
echo; echo "C-element figures (10 fF, 0.1 ns inputs, last input; ps, ps, ps, ps, fJ per Q cycle):"
echo "  cell corner Q-rise Q-fall tran-rise tran-fall energy"; sed 's/^C2PERF /  /' $T/c2perf.txt
P=$(grep -c '|PASS|' $T/results.txt); F=$(grep -c '|FAIL|' $T/results.txt)
printf 'total wall time %.1f s\n' "$(echo "$(date +%s.%N) - $T0" | bc)"
echo; echo "Figures not yet met (docs/unmet.md; no release is tagged while it holds a row):"
grep '^|' docs/unmet.md 2>/dev/null || echo "  docs/unmet.md missing"
echo "$P passed, $F failed"
[ "$F" = 0 ]
