# tests/stages/common.sh — sourced by every stage script tests/stages/NN-<name>.sh (run by tests/run.sh,
# or alone by make check STAGE=<name> on the current build). Sets:
#   B, T        the build folder and the test folder build/test (every stage writes under $T)
#   CELLS       the library's cells (gen/cells.sh); PENDING the cells drawn but not yet in its views;
#               with OV_CELL=<cell> (make check CELL=<cell>) that cell alone, with the tap cell beside
#               it (the tapped checks need it), in CELLS or in PENDING as it is listed
#   LOGIC       CELLS without taps and fills; TAP the tap cell; FUNCCELLS LOGIC without tie cells
#   CORNERS     the Liberty corners; NP the cores; MAGIC Magic as the checks run it; the seeds
# and rec <check> <item> <PASS|FAIL|INFO> <message>: one result line, appended to $T/res/<stage>.res;
# jget: one term of a block's judged report
cd "$(dirname "${BASH_SOURCE[0]}")/../.."
B=$PWD/build; T=$B/test
unset SEED
source tests/seeds.sh
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# ngspice evaluates devices with OpenMP; with busy-waiting threads, several ngspice processes on
# 2 cores ran 20 times slower (measured). Passive waiting keeps them at full speed.
export OMP_WAIT_POLICY=passive
NP=$(nproc)
MAGIC="setarch $(uname -m) -R magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
CORNERS="tt_025C_3v30 ss_125C_3v00 ff_n40C_3v60"
STAGE=$(basename "$0" .sh)
mkdir -p $T/res $T/log $T/drc $T/damage
RES=$T/res/$STAGE.res; : > $RES
rec() { echo "$1|$2|$3|$(echo "$4" | tr '\n' ' ')" >> $RES; }
# jget <file> <term> <2|3>: the verdict (2) or the why (3) of one term in signoff/block_judge.sh's output
jget() { awk -F'|' -v t="$2" -v f="$3" '$1 == t {print $f; exit}' "$1"; }
CELLS=$(gen/cells.sh); PENDING=$(gen/cells.sh pending)
TAP=$(for c in $CELLS; do case $c in *__tap_*) echo $c;; esac; done)
if [ -n "$OV_CELL" ]; then
  if printf '%s\n' $PENDING | grep -qx "$OV_CELL"; then CELLS=$TAP; PENDING=$OV_CELL
  else CELLS=$(printf '%s\n' $TAP $OV_CELL | awk '!s[$0]++'); PENDING=""; fi
fi
LOGIC=$(for c in $CELLS; do case $c in *__tap_*|*__fill_*) ;; *) echo $c;; esac; done)
FUNCCELLS=$(for c in $LOGIC; do case $c in *__tie*) ;; *) echo $c;; esac; done)
