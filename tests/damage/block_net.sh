#!/bin/bash
# batch
# make block's netlist check (blocks/netlist.tcl, the script blocks/flow.tcl runs before placement) on
# damaged copies of a block's own netlist (the one its report names: build/blocks/<block>/report.txt),
# item <block>@<fault>, the fault one connectivity change (tests/damage/netfault.py):
#   short_cell     a second driver on a net a cell output drives (a tiehi_1 added on it)
#   short_port     a second driver on a net an input port drives
#   undriven_pin   an instance input moved to a wire nothing drives
#   undriven_port  an output port's driver moved off it
#   constant       an instance input tied to 1'b0 (no tie cell)
#   port_join      an output port's driver moved off it and the port joined to an input port
#   positional     an instance's pins connected by position
#   supply_pin     an instance's VPWR on the net of its first input
#   inout          the first output declaration made inout
#   garbled        the netlist cut in the middle of its module (must stop with an ERROR line that it
#                  cannot be read; OpenSTA's own [ERROR] line comes with it)
#   removed        no netlist
# each of which must stop the check with one ERROR line naming the net or instance and the pins at
# fault; and
#   reader         one more reader on a driven net and a driven net nobody reads (one step inside the
#                  limit: exactly one driver where anything reads), which must pass
# The undamaged netlist must pass the same check first.
source "$(dirname "$0")/common.sh"
pv=$(bash blocks/platform_vars.sh) && eval "$pv"
export TECH_LEF SC_LEF LIB_FILES
# chk <netlist> <top> <log> : blocks/netlist.tcl alone; its status in rc, its ERROR lines in err
chk() {
  OV_VERILOG=$1 OV_TOP=$2 openroad -exit -no_init blocks/netlist.tcl > $3 2>&1 < /dev/null; rc=$?
  err=$(grep '^ERROR' $3)
}
# bare <text> : each netlist path in it reduced to its file name (a message without the run's folder)
bare() { echo "$1" | sed -E 's#/[^ :]*/([^/ :]+\.v)#\1#g'; }
declare -A BASE
for it in "${ITEMS[@]}"; do
  item "$it"; blk=${DES%%@*}; f=${DES#*@}
  r=$B/blocks/$blk/report.txt
  v=$(sed -n '1s/^# block [^ ]* (\(.*\)), ovtac_hv .*/\1/p' $r 2>/dev/null)
  [ -n "$v" ] && [ -s "$v" ] || { fail $DES "no netlist named by $r ('$v'; make test builds the block)"; continue; }
  if [ -z "${BASE[$blk]}" ]; then
    chk $v $blk $D/base.log
    [ $rc = 0 ] && [ -z "$err" ] && BASE[$blk]=PASS || BASE[$blk]="FAIL (exit $rc: ${err:0:160})"
  fi
  [ "${BASE[$blk]}" = PASS ] || { fail $DES "the undamaged netlist $v does not pass the check: ${BASE[$blk]}"; continue; }
  if [ $f = removed ]; then
    chk $D/$blk.v $blk $D/check.log
    [ $rc != 0 ] && [[ "$err" == *"not found"* ]] && pass $DES "refused: $(bare "${err#ERROR: }")" || fail $DES "exit $rc: ${err:-no ERROR line}"
    continue
  fi
  words=$(python3 tests/damage/netfault.py $v $blk $SC_LEF $f $D/$blk.v 2> $D/fault.err) \
    || { fail $DES "no damaged copy: $(tail -1 $D/fault.err)"; continue; }
  cmp -s $v $D/$blk.v && { fail $DES "the copy is unchanged"; continue; }
  chk $D/$blk.v $blk $D/check.log
  if [ $f = reader ]; then
    [ $rc = 0 ] && [ -z "$err" ] && pass $DES "one step inside (a net with one driver and one more reader, a driven net nobody reads): passes" \
      || fail $DES "refused one step inside the limit: exit $rc: ${err:0:200}"
    continue
  fi
  miss=""
  while IFS= read -r w; do [ -z "$w" ] || [[ "$err" == *"$w"* ]] || miss+=" '$w'"; done <<< "$words"
  if [ $rc != 0 ] && { [ "$(echo "$err" | grep -c .)" = 1 ] || [ $f = garbled ]; } && [ -z "$miss" ]; then
    pass $DES "refused: $(bare "$(echo "$err" | grep -m1 '^ERROR: ' | sed 's/^ERROR: //')")"
  else fail $DES "exit $rc${miss:+, the ERROR line lacks$miss}: ${err:-$(tail -2 $D/check.log | tr '\n' ' ')}"; fi
done
