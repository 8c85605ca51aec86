#!/bin/bash
# tests/unmet_check.sh <unmet.md> <c2perf.txt> [<lefdir> [<eofa_delays.txt> [<rt_margins.txt>]]] : the figures make test measures against their
# targets; a figure that misses its target must have its row in the list (first column = key),
# a row whose figure meets its target must leave it. One line "<key>|PASS|FAIL|<why>" per figure.
# (a file given as "-" skips its figures)
U=$1; P=$2; L=${3:-build/lef}; D=$4; RT=$5
fig() {  # <key> <measured> <target> <unit> [<op>]: the figure meets its target when measured <op> target
  local row op=${5:-<=}; row=$(grep -F "| $1 |" "$U")
  if awk -v m=$2 -v t=$3 -v op="$op" 'BEGIN{exit !(op == ">" ? m > t : m <= t)}'; then
    [ -z "$row" ] && echo "$1|PASS|$2 $4 meets $op $3 $4" || echo "$1|FAIL|$2 $4 meets $op $3 $4 but is still listed in $U: remove the row"
  else
    [ -n "$row" ] && echo "$1|PASS|$2 $4 misses $op $3 $4, listed in $U" || echo "$1|FAIL|$2 $4 misses $op $3 $4 and is not in $U: add the row"
  fi
}
if [ "$P" != "-" ]; then
read -r _ _ _ r f tr tf e <<< "$(grep '^C2PERF ovtac_hv__c2_1 tt ' $P)"
read -r _ _ _ rs fs _ _ _ <<< "$(grep '^C2PERF ovtac_hv__c2_1 ss ' $P)"
if [ -z "$e" ] || [ -z "$fs" ]; then echo "c2_1|FAIL|no C-element figures for c2_1 in $P"; else
fig "c2_1 delay tt" $(( r > f ? r : f )) 420 ps
fig "c2_1 delay ss" $(( rs > fs ? rs : fs )) 620 ps
fig "c2_1 Q transition tt" $(( tr > tf ? tr : tf )) 200 ps
fig "c2_1 energy tt" $e 350 fJ
fi
fi
# areas of the Release 2 cells against their Release 1 compositions (LEF sizes)
w() { awk '$1=="SIZE"{print $2; exit}' "$L/ovtac_hv__$1.lef" 2>/dev/null; }
if [ "$L" != "-" ]; then
we=$(w enc14_1); wc=$(w c2_1)
if [ -z "$we" ] || [ -z "$wc" ]; then echo "enc14_1|FAIL|no LEF size for enc14_1 or c2_1 in $L"
else fig "enc14_1 area against 4 × c2_1" $(awk -v a=$we -v b=$wc 'BEGIN{printf "%.3f", a/(4*b)}') 0.85 x; fi
fi
# the adder cell's delays against the Release 1 composition (blocks/eofa_cmp/run.sh): faster on each
# figure at tt and ss, i.e. a ratio eofa_1 / composition (and eofa_2 / composition) of at most 0.999
if [ -n "$D" ] && [ "$D" != "-" ]; then
  for k in tt_025C_3v30 ss_125C_3v00; do
    for f in e_sum_fall e_cout_fall cin_sum_rise; do
      for col in 4:eofa_1 6:eofa_2; do
        r=$(awk -v k=$k -v f=$f -v c=${col%%:*} '$1==k && $2==f && $c > 0 {printf "%.3f", $c/$3}' "$D" 2>/dev/null)
        if [ -z "$r" ]; then echo "${col#*:} $f ${k%%_*}|FAIL|no $f at $k in $D: $(head -c 200 "$D" 2>/dev/null)"
        else fig "${col#*:} $f ${k%%_*} against the composition" $r 0.999 x; fi
      done
    done
  done
fi
# the macro's relative-timing margin (macro/rt_margin.tcl, make macro): the worst over its codes and
# stages must be positive at tt and ss
if [ -n "$RT" ] && [ "$RT" != "-" ]; then
  for m in rca4 rca8; do
    for k in tt_025C_3v30 ss_125C_3v00; do
      v=$(awk -v t=${m}_flat -v k=$k '$1=="RTMIN" && $2==t && $3==k {print $4; exit}' "$RT" 2>/dev/null)
      if [ -z "$v" ]; then echo "$m relative-timing margin ${k%%_*}|FAIL|no RTMIN for $m at $k in $RT"
      else fig "$m relative-timing margin ${k%%_*}" $v 0 ps ">"; fi
    done
  done
fi
