#!/bin/bash
# tests/score.sh [<seed>] — make score: the random draws make test makes with committed seeds
# (tests/seeds.sh), here with <seed> (default: a new one from the clock, printed). A score for
# review, never a gate: make test does not call it; it exits 0 whatever the score, non-zero only
# when it could not run. Run after make (the macros' draws after make macro, built here if missing).
#   - the Liberty re-simulation (tests/resim.tcl): every cell's arc at every corner and 50 random
#     points per corner, drawn with <seed>, and the internal power of the same events
#   - 300 random 4-phase codes through each routed macro (rca4, rca8) in Icarus
#   - the damage kinds with random picks: for each kind, three designs of the fixed list drawn at
#     random, with a random device, pin, net or instance where the kind takes one
# Prints the scores and the survivors by name. Work in build/score/.
cd "$(dirname "$0")/.."
SEED=${1:-$(date +%s)}
B=$PWD/build; T=$B/score; NP=$(nproc)
[ -s $B/lib/ovtac_hv.cdl ] && ls $B/ext/*.rc.spice > /dev/null 2>&1 || { echo "ERROR: make score needs make's build in $B (run make first)"; exit 1; }
rm -rf $T; mkdir -p $T/log
echo "OVTAC score, seed $SEED (make score SEED=$SEED repeats it), $NP cores"
RANDOM=$SEED
CORNERS="tt_025C_3v30 ss_125C_3v00 ff_n40C_3v60"
CHARC=$(awk '$1=="liberty_delay"{sub(/@.*/, "", $2); print $2}' tests/damage/faults.txt | awk '!s[$0]++')

# ---- the Liberty re-simulation
mkdir -p $T/resim
tclsh tests/resim.tcl plan lib $SEED $((SEED + 1)) 50 "$CORNERS" $T/resim/plan_sta $CHARC > $T/resim/plan.txt 2> $T/log/plan.log || { cat $T/log/plan.log; exit 1; }
for k in $CORNERS; do for c in $CHARC; do echo "$c $k"; done; done \
  | xargs -P $NP -L1 bash -c 'tclsh tests/resim.tcl sim '$T'/resim/plan.txt '$B'/ext '$T'/resim $0 $1 > '$T'/resim/sim_$0.$1.log 2>&1'
for k in $CORNERS; do tclsh tests/resim.tcl check lib/ovtac_hv__$k.lib $T/resim $k $T/resim/check_$k $CHARC > $T/resim_$k.txt 2>&1; done
pts=$(cat $T/resim_*.txt | grep -c '^POINT '); ok=$(cat $T/resim_*.txt | grep -c '^POINT ok')
arcs=$(cat $T/resim_*.txt | grep -c '^RESIM '); aok=$(cat $T/resim_*.txt | grep -c '^RESIM .* PASS ')
[ "$pts" -gt 0 ] || { echo "ERROR: the re-simulation ran no point (see $T/resim)"; exit 1; }
echo "Liberty: $ok of $pts random points pass (every side state within 5 %); $aok of $arcs arcs (a cell at a corner) pass (every state within 10 %)"
cat $T/resim_*.txt | grep '^POINT FAIL\|^RESIM .* FAIL' | sed 's/^/  survivor: /'
grep -h '^RESIMR' $T/resim_*.txt | sed 's/^/  /'
# the internal power of the same events (issue 49)
for k in $CORNERS; do tclsh tests/resim.tcl power lib/ovtac_hv__$k.lib $T/resim $k $T/resim/power_$k $CHARC > $T/rpower_$k.txt 2>&1; done
echo "Liberty internal power: $(cat $T/rpower_*.txt | grep -c '^RPOWER .* PASS ') of $(cat $T/rpower_*.txt | grep -c '^RPOWER ') cells at a corner pass"
cat $T/rpower_*.txt | grep '^RPOWER .* FAIL' | cut -c1-300 | sed 's/^/  survivor: /'
grep -h '^RPOWERR' $T/rpower_*.txt | sed 's/^/  /'

# ---- random macro codes
for bits in 4 8; do
  v=$B/macro/rca$bits.routed.v
  [ -s $v ] || make -s macro BITS=$bits > $T/log/macro_$bits.log 2>&1 || { echo "ERROR: make macro BITS=$bits failed (see $T/log/macro_$bits.log)"; exit 1; }
  r=$(tclsh tests/rca_random.tcl $bits $v $T/rca 300 $SEED rca$bits | head -1)
  [ -n "$r" ] || { echo "ERROR: tests/rca_random.tcl gave no result for rca$bits"; exit 1; }
  echo "macro rca$bits, 300 random codes: $r"
done

# ---- the damage kinds with random picks
pick() { local a=($@); echo ${a[$((RANDOM % ${#a[@]}))]}; }
# what some kinds damage comes from make test's run (build/test): the macros' margins, the
# C-element figures, the thread test's decks, the blocks; a kind whose inputs are not there is not drawn (printed)
for f in rt_margins.txt c2perf.txt orfs threads cells leak cases sweep func func_tie; do [ -e $B/test/$f ] && ln -s $B/test/$f $T/$f; done
built() {  # <case> <item>: are the inputs of this damage there?
  local c=${2%%:*}
  case $1 in
    rt_report) [ -s $T/rt_margins.txt ];;
    unmet_row) [ -s $T/c2perf.txt ];;
    threads) [ -d $T/threads ];;
    # (the verdict faults read the cell's Magic report of make test's run; kit, plan and c-04 run their own)
    tapped_drc) case ${2#*@} in kit|plan) true;; *) [ "${c%@*}" = c04 ] || [ -s $T/cells/${c%@*}/magic.txt ];; esac;;
    block_*|tap_sparse) c=${c%%@*}; [ $c = orfs_add4 ] && [ -s $T/orfs/chk/lvs.rpt ] || [ -s $B/blocks/$c/report.txt ];;
    # (the leakage check's simulations, case c-02's run and the macro's report of make test's run)
    leakage) case $c in c02@*) [ -s $T/cases/c02/dump_tt_025C_3v30.txt ];; rca*) [ -s $B/macro/${c%%@*}_rt.txt ];; *) [ -d $T/leak ];; esac;;
    # (the sweep of stage liberty and the samples of stage function)
    liberty_entry) [ -s $T/sweep/limits.txt ] && [ -d $T/func ];;
    *) true;;
  esac
}
L=$T/faults.txt; : > $L
for k in $(awk '{print $1}' tests/damage/faults.txt | awk '!s[$0]++'); do
  ds=$(awk -v k=$k '$1==k{print $2}' tests/damage/faults.txt | while read -r it; do built $k $it && echo $it; done)
  [ -n "$ds" ] || { echo "not drawn: $k (its inputs come from make test's run, not in $B/test or $B/blocks)"; continue; }
  for n in 1 2 3; do
    it=$(pick $ds); c=${it%%:*}
    case $k in
      contact) it=$c:$(pick $(gen/pins.sh $c input));;
      lvs_tol) nd=$(awk -v c=${c%%@*} '$1==".SUBCKT" && $2==c {f=1} f && $1 ~ /^X/ {n++} $1==".ENDS" {f=0} END {print n+0}' $B/lib/ovtac_hv.cdl)
             it=$c:$((RANDOM % nd + 1));;
      lef_pin) it=$c:$(pick $(gen/pins.sh $c input) $(gen/pins.sh $c output)):$(pick 0.48 -0.48);;
      block_drc|block_lvs|tap_sparse)
        # a random instance of the block (its DEF, where built)
        def=$B/blocks/$c/$c.def; [ $c = orfs_add4 ] && def=$B/test/orfs/work/results/ovtac_hv/orfs_add4/base/6_final.def
        insts=$(awk '/^COMPONENTS/,/^END COMPONENTS/' $def 2>/dev/null | grep -v 'tap_1\|fill_\|tie' | grep -o '^ *- [^ ]*' | awk '{print $2}')
        [ -n "$insts" ] && [ $k != tap_sparse ] && it=$c:$(pick $insts);;
    esac
    grep -qxF "$k $it" $L || echo "$k $it" >> $L
  done
done
# (one result line per design and case: a design drawn twice with other args keeps its first)
awk '{split($2, a, ":"); if (!s[$1 " " a[1]]++) print}' $L > $L.1 && mv $L.1 $L
bash tests/damage/run.sh $B $T $NP $L > $T/damage.txt 2>&1
n=$(grep -c '^damage_' $T/damage.txt); c=$(grep -c '^damage_.*|PASS|' $T/damage.txt)
[ "$n" -gt 0 ] || { echo "ERROR: the damage run gave no result (see $T/damage.txt)"; exit 1; }
echo "damaged copies caught $c of $n (list: $L)"
grep '|FAIL|' $T/damage.txt | cut -c1-200 | sed 's/^/  survivor: /'
exit 0
