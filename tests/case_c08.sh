#!/bin/bash
# tests/case_c08.sh <case folder> <outdir> : case c-08 (issue 50), make block on the case's netlists as
# its README gives them, and on its control netlist just past and just inside the slack limit. One line
# per run, "case_c08|<run>|PASS|FAIL|<why>":
#   twodrv     two inv_1 outputs on net y: a non-zero exit, one ERROR line naming net y and both
#              drivers (u0/Y, u1/Y), no build/blocks/t_twodrv left
#   undriven   or2_1's B on wire n1, which nothing drives: the same, naming n1 and u0/B
#   tight      good.v with tight.sdc: a non-zero exit, a met:<corner> FAIL line naming a negative worst
#              slack for each corner the platform times, and the ERROR line naming those terms
#   control    good.v with the default constraints: exit 0, every met term PASS
#   past       good.v with the default constraints, the clock period set 0.4 ps below the control's
#              unrounded arrival at ss (the worst corner; blocks/sta.tcl's UNROUNDED line): a non-zero
#              exit, met:ss FAIL at -0.001 ns, met:tt PASS, the ERROR line naming met:ss alone
#   inside     the same 0.4 ps above it: exit 0, the ss slack 0.000
#   groups_fwd, groups_rev  past's constraints with two path groups (from a, from b) in either order:
#              blocks/sta.tcl's worst slack is the least over the groups, -0.001 both times
F=$1; O=$2
r() { echo "case_c08|$1|$2|$(echo "$3" | tr '\n' ' ')"; }
rm -rf $O; mkdir -p $O
B=build
pv=$(bash blocks/platform_vars.sh) && eval "$pv" || { r control FAIL "cannot read the platform (blocks/platform_vars.sh)"; exit 0; }
ks=""; for lib in $LIB_FILES $LIB_FILES_SS; do k=$(basename $lib .lib); ks+="${k#*__} "; done
[ -n "$ks" ] || { r control FAIL "no corner in the platform's LIB_FILES, LIB_FILES_SS"; exit 0; }
# blk <name> <netlist> <top> [<sdc>] : make block, its output in $O/<name>.out, its status in rc
blk() {
  make -s block VERILOG=$2 TOP=$3 ${4:+SDC=$4} > $O/$1.out 2>&1; rc=$?
  out=$(cat $O/$1.out)
}
# refused <name> <top> <pattern> <word>... : a non-zero exit, exactly one ERROR line, matching
# <pattern> and holding every <word>, nothing left under build/blocks
refused() {
  local n=$1 top=$2 pat=$3 w miss="" left=""; shift 3
  local e=$(echo "$out" | grep '^ERROR')
  for w in "$@"; do [[ "$e" == *"$w"* ]] || miss+=" '$w'"; done
  for w in $B/blocks/$top $B/blocks/$top.tmp; do [ -e $w ] && left+=" $w"; done
  if [ $rc != 0 ] && [ "$(echo "$out" | grep -c '^ERROR')" = 1 ] && echo "$e" | grep -q "$pat" && [ -z "$miss$left" ]; then
    r $n PASS "refused before placement: ${e:0:200}"
  else r $n FAIL "exit $rc${miss:+; the ERROR line lacks$miss}${left:+; left behind:$left}: $(echo "$out" | grep -m3 'ERROR\|FAIL' | tr '\n' ' ' | cut -c1-300)"; fi
}
blk twodrv $F/twodrv.v t_twodrv
refused twodrv t_twodrv "net y has 2 drivers" u0/Y u1/Y
blk undriven $F/undriven.v t_undriven
refused undriven t_undriven "net n1 has no driver" u0/B
# met <corner> : the met term of that corner in make block's output ("<verdict>|<why>")
met() { echo "$out" | awk -F'|' -v t="met:$1" '$1 == t {print $2 "|" $3; exit}'; }
slack() { awk -v k=$1 '$1 == "sta" && $2 == k {print $4; exit}' $B/blocks/t_good/report.txt 2>/dev/null; }
blk tight $F/good.v t_good $F/tight.sdc
bad=""; e=$(echo "$out" | grep '^ERROR')
for k in $ks; do
  m=$(met $k)
  [[ "$m" == "FAIL|worst slack -"*" ns at $k is negative"* ]] || bad+=" met:$k '${m:-no line}'"
  [[ "$e" == *"met:$k"* ]] || bad+=" ERROR line without met:$k"
done
[ $rc != 0 ] && [ -z "$bad" ] && r tight PASS "exit $rc; $(for k in $ks; do echo "$k $(slack $k) ns;"; done | tr '\n' ' ')${e:0:160}" \
  || r tight FAIL "exit $rc;$bad"
blk control $F/good.v t_good
# (make block prints the judge's FAIL lines only: read the report's verdicts)
out=$(bash signoff/block_judge.sh $B/blocks/t_good/report.txt 2>&1)
bad=""; for k in $ks; do m=$(met $k); [ "${m%%|*}" = PASS ] || bad+=" met:$k '${m:-no line}'"; done
ctl="exit $rc; $(for k in $ks; do echo "$k $(slack $k) ns;"; done | tr '\n' ' ')"
[ $rc = 0 ] && [ -z "$bad" ] && r control PASS "$ctl" || r control FAIL "$ctl$bad"
# the control's unrounded worst slack at ss and the default clock period: its arrival there
raw=$(awk '$1 == "UNROUNDED" {print $3; exit}' $B/blocks/t_good/sta_ss_125C_3v00.log 2>/dev/null)
per=$(sed -n 's/.*create_clock .*-period \([0-9.]*\).*/\1/p' blocks/default.sdc)
if [ $rc != 0 ] || ! [[ "$raw" =~ ^[0-9.]+$ && "$per" =~ ^[0-9.]+$ ]]; then
  for n in past inside; do r $n FAIL "no unrounded ss slack of the control run ('$raw') or no period in blocks/default.sdc ('$per')"; done
  exit 0
fi
for n in past inside; do
  p=$(awk -v p=$per -v s=$raw -v n=$n 'BEGIN {printf "%.6f", p - s + (n == "past" ? -0.0004 : 0.0004)}')
  sed "s/-period $per/-period $p/" blocks/default.sdc > $O/$n.sdc
  blk $n $F/good.v t_good $O/$n.sdc
  out=$(bash signoff/block_judge.sh $B/blocks/t_good/report.txt 2>&1)
  st=$(slack ss_125C_3v00); mt=$(met tt_025C_3v30); ms=$(met ss_125C_3v00)
  msg="period $p ns (control: slack $raw ns at ss against $per): exit $rc, ss slack ${st:-none} ns (met:ss ${ms%%|*}), tt $(slack tt_025C_3v30) ns (met:tt ${mt%%|*})"
  # (the routed layout, to compare past's with inside's)
  md5sum < $B/blocks/t_good/t_good.def > $O/$n.def.md5 2>/dev/null
  if [ $n = past ]; then
    # make block's ERROR line names the ss met term and nothing else
    e=$(grep '^ERROR' $O/past.out); msg+="; ${e:-no ERROR line}"
    [ $rc != 0 ] && [ "$st" = -0.001 ] && [ "${ms%%|*}" = FAIL ] && [ "${mt%%|*}" = PASS ] \
      && [[ "$e" == "ERROR: block t_good failed met:ss_125C_3v00 (see "* ]] && r $n PASS "$msg" || r $n FAIL "$msg"
  else
    [ $rc = 0 ] && [ "$st" = 0.000 ] && [ "${ms%%|*}" = PASS ] && [ "${mt%%|*}" = PASS ] && r $n PASS "$msg" || r $n FAIL "$msg"
  fi
done
# groups: the worst slack over the SDC's path groups, each order. The past run's constraints with the
# paths from a (through the inverter, the slower) and from b each in a group of their own
# (group_path), named so that a's group comes first (fwd) or last (rev); blocks/sta.tcl at ss on the
# block as the inside run left it (its DEF the same as the past run's: compared) must report the past
# run's -0.001 ns both times, and its report must show the groups in the two orders (its startpoints)
D=$B/blocks/t_good
if ! [ -s $O/past.def.md5 ] || ! cmp -s $O/past.def.md5 $O/inside.def.md5; then
  for o in fwd rev; do r groups_$o FAIL "the past and inside runs did not route the same DEF (or none): nothing to time with past's constraints"; done
elif [ -s $O/past.sdc ] && [ -s $D/t_good.pwr.v ]; then
  for o in fwd rev; do
    { cat $O/past.sdc
      if [ $o = fwd ]; then echo "group_path -name aa_from_a -from [get_ports a]"; echo "group_path -name zz_from_b -from [get_ports b]"
      else echo "group_path -name zz_from_a -from [get_ports a]"; echo "group_path -name aa_from_b -from [get_ports b]"; fi
    } > $O/groups_$o.sdc
    OV_LIB=$(echo $LIB_FILES_SS | awk '{print $1}') OV_NETLIST=$D/t_good.pwr.v OV_TOP=t_good OV_SDC=$O/groups_$o.sdc \
      OV_SPEF=$(bash blocks/spef.sh $D t_good ss_125C_3v00) OV_CORNER=ss_125C_3v00 sta -exit -no_init blocks/sta.tcl > $O/groups_$o.log 2>&1
    sl=$(awk '$1 == "RESULT" {print $5; exit}' $O/groups_$o.log)
    st=$(awk '$1 == "Startpoint:" {printf "%s ", $2}' $O/groups_$o.log)
    want="a b "; [ $o = rev ] && want="b a "
    msg="groups in the order ${st:-none}(want $want), worst slack ${sl:-none} ns at ss (want -0.001, the past run's)"
    [ "$sl" = -0.001 ] && [ "$st" = "$want" ] && r groups_$o PASS "$msg" || r groups_$o FAIL "$msg"
  done
else for o in fwd rev; do r groups_$o FAIL "no past.sdc or routed t_good to time"; done; fi

