#!/bin/bash
# tests/run.sh [--stage <name>] [--cell <cell>] — the library's checks, stage by stage; the last line is
# "N passed, N failed" (exit 1 on any FAIL).
#   (no option)      make test: rebuild from source (rm -rf build; make all), then every stage
#   --stage <name>   make check STAGE=<name>: that stage alone on the current build (<name>: cells, array,
#                    xor, ... or its file name 10-cells; the stages after the cells read what earlier
#                    stages wrote: run them in order once, then any one again)
#   --cell <cell>    make check CELL=<cell>: every stage with per-cell checks, for that cell, on the
#                    current build; only that cell's lines count
#   --stage-all      make check: every stage on the current build
# The stages are tests/stages/NN-<name>.sh, run in order; each writes its result lines
# ("<check>|<item>|<PASS|FAIL|INFO>|<message>") to build/test/res/NN-<name>.res (tests/stages/common.sh).
# A stage that stops with a non-zero status is a FAIL. Every draw uses a committed seed
# (tests/seeds.sh, printed below) and the damage cases are the fixed list tests/damage/faults.txt: two
# runs on one commit decide alike (make score draws anew).
cd "$(dirname "$0")/.."
B=$PWD/build; T=$B/test
unset SEED
source tests/seeds.sh
die() { echo "ERROR: $*"; echo "0 passed, 1 failed"; exit 1; }
ONE=""; CELL=""; NOBUILD=""
while [ $# -gt 0 ]; do
  case $1 in
    --stage) ONE=$2; shift 2;;
    --cell) CELL=$2; shift 2;;
    --stage-all) NOBUILD=1; shift;;
    *) die "unknown option '$1' (tests/run.sh [--stage <name>] [--cell <cell>])";;
  esac
done
ALLST=$(ls tests/stages/[0-9][0-9]-*.sh | xargs -n1 basename | sed 's/\.sh$//')
if [ -n "$ONE" ]; then
  ST=$(printf '%s\n' $ALLST | awk -v s="$ONE" '$0 == s || substr($0, 4) == s')
  [ -n "$ST" ] || die "unknown stage '$ONE': the stages are $(printf '%s\n' $ALLST | cut -c4- | tr '\n' ' ')"
elif [ -n "$CELL" ]; then
  printf '%s\n' $(gen/cells.sh) $(gen/cells.sh pending) | grep -qx "$CELL" \
    || die "unknown cell '$CELL': the cells are those gen/cells.sh and gen/cells.sh pending list"
  ST=$(for s in $ALLST; do grep -q '^# per-cell: yes' tests/stages/$s.sh && echo $s; done)
else ST=$ALLST; fi
T0=$(date +%s.%N); TS=$T0
lap() { local now=$(date +%s.%N); printf '== stage %-28s %6.1f s\n' "$1" "$(echo "$now - $TS" | bc)"; TS=$now; }
echo "OVTAC test run, $(nproc) cores; seeds (tests/seeds.sh): resim arcs $SEED_RESIM, table points $SEED_POINTS," \
  "macro codes $SEED_RCA, extraction pad $SEED_REP_PAD"
if [ -z "$ONE$CELL$NOBUILD" ]; then
  # the README's own command, `make` with no target (until .DEFAULT_GOAL was set it built only one
  # characterization and eofa_1's, and exited 0; make test's `make all` did not notice); then
  # build/venv: the Liberty reader of the checks (tests/libleak.py, tests/libpower.py)
  rm -rf build && { make -s && make -s build/venv/ok; } > /tmp/ovtac_build.$$ 2>&1 \
    || { cat /tmp/ovtac_build.$$; rm -f /tmp/ovtac_build.$$; die "build failed"; }
  rm -f /tmp/ovtac_build.$$
  lap "build (all cells, views)"
else
  [ -s $B/lib/ovtac_hv.lef ] || die "no build in $B: run make (make check runs on the current build)"
fi
mkdir -p $T/res
for s in $ST; do
  rm -f $T/res/$s.res
  OV_CELL=$CELL bash tests/stages/$s.sh; rc=$?
  [ $rc = 0 ] || echo "stage|$s|FAIL|tests/stages/$s.sh stopped with status $rc" >> $T/res/$s.res
  lap "$(sed -n 's/^# stage: //p' tests/stages/$s.sh)"
done
# the result lines: the stages' in order, then the cells' own (the cells stage)
cr=""
if printf '%s\n' $ST | grep -q -- '-cells$'; then
  if [ -n "$CELL" ]; then cr=$T/cells/$CELL/$CELL.res; else cr=$(ls $T/cells/*/*.res 2>/dev/null | sort); fi
fi
cat $(for s in $ST; do echo $T/res/$s.res; done) $cr 2>/dev/null > $T/results.txt
if [ -n "$CELL" ]; then
  awk -F'|' -v c=$CELL '$2 == c || $1 == "stage"' $T/results.txt > $T/results.tmp; mv $T/results.tmp $T/results.txt
fi
python3 tests/table.py $T/results.txt
if printf '%s\n' $ST | grep -q -- '-figures$' && [ -s $T/c2perf.txt ]; then
  echo; echo "C-element figures (10 fF, 0.1 ns inputs, last input; ps, ps, ps, ps, fJ per Q cycle):"
  echo "  cell corner Q-rise Q-fall tran-rise tran-fall energy"; sed 's/^C2PERF /  /' $T/c2perf.txt
fi
P=$(awk -F'|' '$3 == "PASS"' $T/results.txt | wc -l); F=$(awk -F'|' '$3 == "FAIL"' $T/results.txt | wc -l)
printf 'total wall time %.1f s\n' "$(echo "$(date +%s.%N) - $T0" | bc)"
echo; echo "Figures not yet met (docs/unmet.md; no release is tagged while it holds a row):"
grep '^|' docs/unmet.md 2>/dev/null || echo "  docs/unmet.md missing"
echo "$P passed, $F failed"
[ "$F" = 0 ]
