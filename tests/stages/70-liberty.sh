#!/bin/bash
# stage: Liberty (OpenSTA, re-simulation)
# per-cell: yes
# OpenSTA reads each corner's Liberty without warning and times a netlist of every cell
# (tests/sta_check.tcl). Every cell at every corner: one arc (seeded) re-simulated at a table point and
# midway, in every side state that switches it, each within 10 % of its state's table and the table
# without a state not more than 2 % below the slowest; and 50 points per corner (seeded, every cell's
# share) anywhere inside the tables, each state within 5 % of the Liberty's interpolation and the
# table without a state not more than 5 % below the slowest. The bench is the project's independent
# one (tests/arcsim.tcl), the Liberty is read by OpenSTA (tests/libsta.tcl); one bench run per cell,
# corner and input for both, in its own folder (tests/resim.tcl plan | sim | check; the Liberty damage
# cases check their copies against these same simulations). The R+C extraction the Liberty is characterized on has the C netlist's ports and
# devices (tests/rc_check.py). The committed report docs/resim_random.txt is this run's, line for line.
# Internal power: every event those runs keep (the output edge of each drawn table), its supply
# energy less C*V^2/2 of each output it switches, against the Liberty's rise_power or fall_power in the event's state (liberty-parser,
# tests/libpower.tcl), within tech/spec.tcl's power_rel, or power_supply_rel of the event's supply
# energy where larger (tests/resim.tcl power).
# Leakage: every state of every cell at every corner within tech/spec.tcl's leak_rel or leak_abs of
# tests/leaksim.tcl's simulation at a gmin leak_gmin_drop times below the bench's, cell_leakage_power
# against their mean, and the states cover the cell's valid input vectors (the Liberty read by
# liberty-parser, tests/libleak.py).
# Every entry (issue 52): every input of every cell at every corner at the tables' middle point
# (tests/sweep.tcl, tests/arcsim.tcl), each Liberty read by liberty-parser against it (tests/libentry.py:
# arcs, when, sdf_cond, timing_sense, timing_type, each edge's tables within tech/spec.tcl's entry_rel,
# internal power, pin capacitance within cap_rel, limits), and each output's function or statetable
# along tests/func.tcl's simulated vectors (tests/libfunc.py; the samples of stage function).
source "$(dirname "$0")/common.sh"
for k in $CORNERS; do
  r=$(tclsh tests/sta_check.tcl lib/ovtac_hv__$k.lib $T/sta_$k 2>&1)
  read -r _ _ fin warn <<< "$r"
  if [ "${fin%/*}" = "${fin#*/}" ] && [ "$warn" = 0 ] && [ -n "$fin" ]; then
    rec liberty_sta $k PASS "OpenSTA: no warning, $fin outputs with finite arrival"
  else rec liberty_sta $k FAIL "$r (see $T/sta_$k/sta_run.log)"; fi
done
CHARC=$FUNCCELLS
mkdir -p $T/resim
tclsh tests/resim.tcl plan lib $SEED_RESIM $SEED_POINTS 50 "$CORNERS" $T/resim/plan_sta $CHARC > $T/resim/plan.txt \
  2> $T/log/resim_plan.log
for k in $CORNERS; do for c in $CHARC; do echo "$c $k"; done; done \
  | xargs -P $NP -L1 bash -c 'tclsh tests/resim.tcl sim '$T'/resim/plan.txt '$B'/ext '$T'/resim $0 $1 \
      > '$T'/resim/sim_$0.$1.log 2>&1'
for k in $CORNERS; do tclsh tests/resim.tcl check lib/ovtac_hv__$k.lib $T/resim $k $T/resim/check_$k $CHARC > $T/resimr_$k.txt 2>&1; done
cat $T/resimr_*.txt > $T/resim_random.txt
# percell <record> <tag> <result file prefix> <miss>: per cell, its line "<tag> <cell> <corner> PASS ..."
# at every corner of $T/<prefix>_<corner>.txt, one record naming each corner's; a corner without its
# PASS line fails the cell (<miss>, a command given the cell and the corner, says what was found)
percell() {
  local name=$1 tag=$2 pre=$3 miss=$4 c k l ok msg
  for c in $CHARC; do
    ok=1; msg=""
    for k in $CORNERS; do
      l=$(grep "^$tag $c $k " $T/${pre}_$k.txt)
      case "$l" in
        "$tag $c $k PASS "*) msg+="${k%%_*}: ${l#$tag $c $k PASS }; ";;
        *) ok=0; msg+="${k%%_*}: ${l:-$($miss $c $k)}; ";;
      esac
    done
    [ $ok = 1 ] && rec $name $c PASS "${msg%; }" || rec $name $c FAIL "${msg%; }"
  done
}
resim_miss() { echo "no result (see $T/resim/sim_$1.$2.log)"; }
percell resim RESIM resimr resim_miss
# internal power (issue 49): every event of those same simulations against the Liberty's rise_power or
# fall_power in the event's state, as liberty-parser reads it (tests/resim.tcl power)
for k in $CORNERS; do tclsh tests/resim.tcl power lib/ovtac_hv__$k.lib $T/resim $k $T/resim/power_$k > $T/rpower_$k.txt 2>&1; done
power_miss() { echo "no result: $(grep -m1 '^RPOWERR' $T/rpower_$2.txt || tail -1 $T/rpower_$2.txt)"; }
percell resim_power RPOWER rpower power_miss
# every timing and internal-power entry (issue 52): every input of every cell at every corner
# re-simulated at the tables' middle point by the independent bench (tests/sweep.tcl jobs, one
# tests/arcsim.tcl run a line, in its own folder), each corner's Liberty as liberty-parser reads it
# against them (tests/libentry.py: arcs, when and sdf_cond, timing_sense, timing_type, each edge's
# tables, internal power, pin capacitance, limits, header, entries no check reads); the longest runs
# first; every logic cell (a tie cell has no run, an empty sweep file, and its Liberty no timing group)
mkdir -p $T/sweep/run
tclsh tests/sweep.tcl limits > $T/sweep/limits.txt 2> $T/sweep/limits.err || : > $T/sweep/limits.txt
tclsh tests/sweep.tcl jobs "$CORNERS" $CHARC > $T/sweep/jobs.txt 2> $T/sweep/jobs.err
xargs -P $NP -L1 bash -c 'tclsh tests/arcsim.tcl '$B'/ext '$T'/sweep/run $0 $1 $2 "$3 $4" RF \
    > '$T'/sweep/run/$1.$0.$2.log 2>&1' < $T/sweep/jobs.txt
for k in $CORNERS; do
  tclsh tests/sweep.tcl gather $T/sweep/run $T/sweep $k $LOGIC 2> $T/sweep/gather_$k.err
  $B/venv/bin/python tests/libentry.py lib/ovtac_hv__$k.lib $k $T/sweep $T/sweep/limits.txt $LOGIC > $T/entry_$k.txt 2>&1
done
# the logic (issue 52): each output's function, or its statetable and state_function, stepped along
# the vectors tests/func.tcl simulated in stage function (tt and ss; the tie cells' too), against the
# simulated levels (tests/libfunc.py, liberty-parser), each corner's Liberty
SAMPLES=$(ls $T/func/*/func_*_samples.txt $T/func_tie/*/func_*_samples.txt 2>/dev/null)
for k in $CORNERS; do
  $B/venv/bin/python tests/libfunc.py lib/ovtac_hv__$k.lib $SAMPLES > $T/libfunc_$k.txt 2>&1
done
libfunc_miss() { echo "no result: $(tail -1 $T/libfunc_$2.txt) (samples: ${SAMPLES:-none; run stage function first})"; }
entry_miss() { echo "no result: $(grep -m1 '^ENTRYR' $T/entry_$2.txt || tail -1 $T/entry_$2.txt) $(cat $T/sweep/limits.err $T/sweep/jobs.err $T/sweep/gather_$2.err 2>/dev/null | head -2)"; }
OLDC=$CHARC; CHARC=$LOGIC
percell liberty_function LIBFUNC libfunc libfunc_miss
percell liberty_entries ENTRY entry entry_miss
CHARC=$OLDC
# leakage (issue 48): every state of every cell at every corner, the Liberty as liberty-parser reads it
# (tests/libleak.py), against tests/leaksim.tcl's own simulation at a gmin tech/spec.tcl's
# leak_gmin_drop times below the bench's; one run folder a cell and corner
mkdir -p $T/leak
for k in $CORNERS; do
  $B/venv/bin/python tests/libleak.py lib/ovtac_hv__$k.lib > $T/leak/dump_$k.txt 2> $T/leak/dump_$k.err \
    || { rec leakage_read $k FAIL "tests/libleak.py: $(tr '\n' ' ' < $T/leak/dump_$k.err)"; : > $T/leak/dump_$k.txt; continue; }
  rec leakage_read $k PASS "liberty-parser: $(grep -c '^STATE ' $T/leak/dump_$k.txt) leakage states"
done
for k in $CORNERS; do for c in $LOGIC; do echo "$c $k"; done; done \
  | xargs -P $NP -L1 bash -c 'tclsh tests/leaksim.tcl sim '$T'/leak/dump_$1.txt '$B'/ext '$T'/leak $1 $0 \
      > '$T'/leak/sim_$0.$1.log 2>&1'
for k in $CORNERS; do tclsh tests/leaksim.tcl check $T/leak/dump_$k.txt $T/leak $k $LOGIC > $T/leak/check_$k.txt 2>&1; done
for c in $LOGIC; do
  ok=1; msg=""
  for k in $CORNERS; do
    l=$(grep "^LEAKAGE $c $k " $T/leak/check_$k.txt)
    case "$l" in
      "LEAKAGE $c $k PASS "*) msg+="${k%%_*}: ${l#LEAKAGE $c $k PASS }; ";;
      *) ok=0; msg+="${k%%_*}: ${l:-no result: $(tail -1 $T/leak/check_$k.txt) (see $T/leak/sim_$c.$k.log)}; ";;
    esac
  done
  [ $ok = 1 ] && rec leakage $c PASS "${msg%; }" || rec leakage $c FAIL "${msg%; }"
done
python3 tests/rc_check.py $B/ext $CHARC > $T/rc_check.txt 2>&1
for c in $CHARC; do
  l=$(grep "^RCCHECK $c " $T/rc_check.txt)
  case "$l" in
    *" PASS "*) rec rc_extraction $c PASS "${l#RCCHECK $c PASS }";;
    *) rec rc_extraction $c FAIL "${l:-no result (see $T/rc_check.txt)}";;
  esac
done
for k in $CORNERS; do
  l=$(grep "^RESIMR $k " $T/resimr_$k.txt)
  case "$l" in
    *" PASS "*) rec resim_random $k PASS "${l#RESIMR $k PASS }";;
    *) rec resim_random $k FAIL "${l:-no result} (see $T/resimr_$k.txt)";;
  esac
done
{ echo "# tests/resim.tcl as make test runs it (tests/seeds.sh: SEED_RESIM $SEED_RESIM, SEED_POINTS $SEED_POINTS):" \
    "every cell's arc at every corner at a grid point and midway (every side state within 10 % of its table," \
    "the table without a state at most 2 % below the slowest), and 50 random points per corner (every state" \
    "within 5 % of the Liberty's interpolation, the table without a state at most 5 % below the slowest);" \
    "tests/arcsim.tcl on the R+C extraction against the Liberty as OpenSTA reads it"
  cat $T/resim_random.txt; } > $T/resim_report.txt
if cmp -s $T/resim_report.txt docs/resim_random.txt; then
  rec resim_report docs/resim_random.txt PASS \
    "equal to this run's report ($(grep -c '^POINT' $T/resim_report.txt) points,\
 $(grep -c '^RESIM ' $T/resim_report.txt) arcs)"
else d=$(diff docs/resim_random.txt $T/resim_report.txt 2>&1 | head -3 | tr '\n' ' ')
  rec resim_report docs/resim_random.txt FAIL \
    "differs from this run's report $T/resim_report.txt: $d (copy it over after review)"
fi
exit 0
