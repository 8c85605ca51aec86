#!/bin/bash
# batch
# the checks of each cell alone between two taps (TAP|cell|TAP, unflipped and mirrored; issue 47) and
# of case c-04. Items <design>@<fault>, each run on a copy:
#   <cell>@listed     a cell Magic finds clean, with a row for it added to a copy of docs/unmet.md:
#                     tests/drc_listed.sh must fail it (a listed miss that is met)
#   <cell>@norow      a cell with errors, its row taken out of a copy of docs/unmet.md: must fail
#   <cell>@<o>_<up|down>  (o: unflipped, mirrored) a cell with errors, the count of the first rule of
#                     that orientation one more or one less in a copy of its report (the total too):
#                     must fail, the other orientation unchanged
#   <cell>@noreport, <cell>@garbled   the report removed; its mirrored line cut: must fail
#   <cell>@plan       a copy of signoff/array_plan.tcl with the earlier plan (a cell wider than a
#                     pitch less a tap in the inner row of three, not between two taps): Magic gives
#                     it 0 there, so the verdict must fail (its row stays listed)
#   <cell>@kit        a met1 patch 0.07 um above the VGND rail in a copy of the cell's GDS (met1.2:
#                     0.14): the kit deck on TAP|cell|TAP from that copy, as tests/cell_checks.sh
#                     runs it, must report m1.2 (one deck run for every such copy, markers by group)
#   c04@garbled, c04@noreadme   the case's table with an unreadable row; the case's README removed
#   c04@shift         eofa_1 one grid step (0.005 um) right in the case's first row: must fail
#   c04@<o>_<up|down> eofa_1's row in a copy of docs/unmet.md with that orientation's first rule one
#                     more or one less: the case's line for that arrangement must fail, the rest pass
source "$(dirname "$0")/common.sh"
rm -rf $DC; mkdir -p $DC
U=docs/unmet.md
row_key() { echo "${1#*__} Magic drc(full) alone between two taps"; }
# a report line "  <o> <n>: <rule> x<k>, ..." with the first rule's count and the total moved by d
bump() {  # <report> <cell> <o> <d> <out>
  awk -v c=$2 -v o=$3 -v d=$4 '
    $1 ~ /__/ {f = ($1 == c)}
    f && $1 == c && NF == 2 {tot = NR}
    {line[NR] = $0}
    f && $1 == o && !done { n = $2; sub(/:$/, "", n); split($0, p, ": "); split(p[2], r, ", ");
      split(r[1], q, " x"); k = q[2] + d; r1 = q[1] " x" k; rest = "";
      for (i = 2; i in r; i++) rest = rest ", " r[i];
      line[NR] = "  " o " " (n + d) (k > 0 || rest != "" ? ": " (k > 0 ? r1 : "") rest : ""); done = 1 }
    END { for (i = 1; i <= NR; i++) { if (i == tot) { split(line[i], t, " "); line[i] = t[1] " " (t[2] + d) } print line[i] } }' "$1" > "$5"
}
c04() {  # <des> <fault> <folder>
  local des=$1 f=$2 d=$3 a bad n o
      mkdir -p $d/fx; cp tests/fixtures/c-04/README.md $d/fx/README.md; cp $U $d/unmet.md
      case $f in
        garbled) sed -i '0,/^| eofa_1 |/s/ovtac_hv__eofa_1 at 2.40,/ovtac_hv__eofa_1 near 2.40,/' $d/fx/README.md;;
        noreadme) rm -f $d/fx/README.md;;
        shift) sed -i '0,/^| eofa_1 |/s/ovtac_hv__eofa_1 at 2.40/ovtac_hv__eofa_1 at 2.405/' $d/fx/README.md;;
        unflipped_*|mirrored_*)
          o=${f%_*}; [ ${f#*_} = up ] && n=1 || n=-1
          python3 - $d/unmet.md "$(row_key ovtac_hv__eofa_1)" $o $n <<'PY'
import re, sys
p, key, o, d = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
L = open(p).read().split("\n")
for i, l in enumerate(L):
    if l.startswith("| %s |" % key):
        def f(m):
            rules = m.group(2).split(", "); r, k = rules[0].rsplit(" x", 1); rules[0] = "%s x%d" % (r, int(k) + d)
            return "`%s %d: %s`" % (o, int(m.group(1)) + d, ", ".join(rules))
        L[i] = re.sub(r"`%s (\d+): ([^`]*)`" % o, f, l, count=1)
open(p, "w").write("\n".join(L))
PY
          ;;
      esac
      if [ "$f" != noreadme ] && cmp -s tests/fixtures/c-04/README.md $d/fx/README.md && cmp -s $U $d/unmet.md; then
        fail $des "the copy was not changed"; return; fi
      MAGIC="$MAGIC" bash tests/case_c04.sh $d/fx/README.md $B/mag $B/gds $d/unmet.md $d/out > $d/case.txt 2>&1
      case $f in
        unflipped_*|mirrored_*)
          a=eofa_1; [ ${f%_*} = mirrored ] && a=eofa_1_MX
          bad=$(grep '|FAIL|' $d/case.txt | cut -d'|' -f2 | tr '\n' ',')
          if [ "$bad" = "$a magic," ]; then pass $des "caught, that arrangement alone: $(grep -m1 '|FAIL|' $d/case.txt | cut -d'|' -f4)"
          else fail $des "the failing lines were '${bad:-none}', not '$a magic' alone: $(head -3 $d/case.txt | tr '\n' ' ')"; fi;;
        *)
          if grep -q '|FAIL|' $d/case.txt; then pass $des "caught: $(grep -m1 '|FAIL|' $d/case.txt | cut -d'|' -f2,4)"
          else fail $des "every line of the case passed: $(head -2 $d/case.txt | tr '\n' ' ')"; fi;;
      esac
}
kits=()
for it in "${ITEMS[@]}"; do
  des=${it%%:*}; c=${des%@*}; f=${des#*@}
  d=$DC/${des//@/_}; mkdir -p $d
  R=$T/cells/$c/magic.txt
  [ "$c" = c04 ] && { c04 $des $f $d & continue; }
  case $f in
    listed|norow|unflipped_*|mirrored_*|noreport|garbled)
      [ -s $R ] || { fail $des "no report of make test's own run ($R)"; continue; }
      v0=$(bash tests/drc_listed.sh $U $R $c)
      [[ "$v0" == PASS\|* ]] || { fail $des "the real report does not pass its own verdict: $v0"; continue; }
      cp $R $d/report.txt; cp $U $d/unmet.md;;
  esac
  case $f in
    listed)
      grep -q "^$c 0$" $R || { fail $des "the cell is not clean in make test's run: this fault applies to clean cells"; continue; }
      echo "| $(row_key $c) | 0 errors | deliberate test bug (tests/damage/tapped_drc.sh): a row for a clean cell | - | - |" >> $d/unmet.md;;
    norow) grep -vF "| $(row_key $c) |" $U > $d/unmet.md
      cmp -s $U $d/unmet.md && { fail $des "no row '$(row_key $c)' to take out"; continue; };;
    unflipped_up|unflipped_down|mirrored_up|mirrored_down)
      o=${f%_*}; [ ${f#*_} = up ] && n=1 || n=-1
      bump $R $c $o $n $d/report.txt
      cmp -s $R $d/report.txt && { fail $des "the report has no $o errors to move"; continue; };;
    noreport) rm -f $d/report.txt;;
    garbled) grep -v '^  mirrored ' $R > $d/report.txt;;
  esac
  case $f in
    listed|norow|unflipped_*|mirrored_*|noreport|garbled)
      v=$(bash tests/drc_listed.sh $d/unmet.md $d/report.txt $c)
      [[ "$v" == FAIL\|* ]] && pass $des "caught: ${v#FAIL|}" || fail $des "the verdict passed the copy: ${v#*|}";;
    plan)
      mkdir -p $d/src/signoff $d/src/tech
      cp signoff/drc.tcl signoff/array_plan.tcl $d/src/signoff/; cp tech/template.tcl $d/src/tech/
      python3 - $d/src/signoff/array_plan.tcl <<'PY'
import sys
p = sys.argv[1]; s = open(p).read()
old = """            foreach {row flip} {0 0 2 1} {"""
new = """            # deliberate test bug (tests/damage/tapped_drc.sh), in a copy only: the earlier plan,
            # a cell wider than a pitch less a tap in the inner row of three
            if {[ov_plan_wide $W $tap $c]} { lappend groups [lindex [ov_array_plan array $W $tap $fill [list $c]] 0]; continue }
            foreach {row flip} {0 0 2 1} {"""
if old not in s: sys.exit("the plan's tapped loop not found")
open(p, "w").write(s.replace(old, new, 1))
PY
      [ $? = 0 ] || { fail $des "the copy of the plan could not be patched"; continue; }
      $MAGIC $d/src/signoff/drc.tcl $B/mag $d/report.txt tapped $c > $d/drc.log 2>&1
      v=$(bash tests/drc_listed.sh $U $d/report.txt $c)
      if [ ! -s $d/report.txt ]; then fail $des "no report from the copy (see $d/drc.log)"
      elif [[ "$v" == FAIL\|* ]]; then pass $des "the earlier plan ($(head -1 $d/report.txt)) is caught: ${v#FAIL|}"
      else fail $des "the earlier plan passed: ${v#*|}"; fi;;
    kit) kits+=($c);;
    *) fail $des "no fault '$f' known to this case";;
  esac
done
# the kit deck on TAP|cell|TAP of damaged copies: one layout, one run, markers by group; the tap's
# copy apart (it is every row's end: alone, TAP|TAP|TAP)
kit_run() {  # <folder> <cells...>
  local K=$1 c i m msg; shift
  mkdir -p $K/gds; cp $B/gds/*.gds $K/gds/
  for c in "$@"; do
    klayout -b -r $DC/patch.py -rd src=$B/gds/$c.gds -rd dst=$K/gds/$c.gds > $K/$c.patch.txt 2>&1
  done
  klayout -b -r signoff/array_gds.py -rd gdsdir=$K/gds -rd "cells=$* $TAP" -rd mode=tapped -rd out=$K/tapped.gds > $K/array.log 2>&1
  # (flat: the deck reports a marker of a cell's own shapes in that cell's coordinates, in no group)
  klayout -b -r $DC/flat.py -rd src=$K/tapped.gds -rd dst=$K/flat.gds > $K/flat.log 2>&1
  msg=$(bash signoff/klayout_drc.sh $K/flat.gds ovtac_array $K/kit.lyrdb 2>&1)
  python3 signoff/lyrdb_markers.py $K/kit.lyrdb > /dev/null 2>&1
  i=0
  for c in "$@"; do
    m=$(awk -v i=$i -v h=$H '$3 != "?" && $3 >= (4*i-0.5)*h && $3 < (4*i+3.5)*h {print $1}' $K/kit.lyrdb.markers 2>/dev/null | sort | uniq -c | awk '{printf "%s x%d, ", $2, $1}')
    if ! grep -q '^patched' $K/$c.patch.txt; then fail $c@kit "the copy was not patched: $(tail -1 $K/$c.patch.txt)"
    elif [[ "$m" == *"m1.2 "* ]]; then pass $c@kit "caught by the kit deck on TAP|cell|TAP: ${m%, }"
    else fail $c@kit "the kit deck on TAP|cell|TAP said: ${m:-nothing for this group} ($msg)"; fi
    i=$((i+1))
  done
}
if [ ${#kits[@]} -gt 0 ]; then
  H=$(tclsh <<<'source tech/template.tcl; puts [tpl cell_h]')
  cat > $DC/patch.py <<'PY'
# deliberate test bug (tests/damage/tapped_drc.sh), applied to a copy of one cell's GDS: a met1
# patch 0.07 um above the VGND rail (met1.2 asks 0.14), at x 0.6 um or the middle of a narrower cell
import pya
ly = pya.Layout(); ly.read(src)
top = ly.top_cell(); m1 = ly.layer(68, 20)
w = top.dbbox_per_layer(m1).width()
x = 0.6 if 0.6 + 0.14 <= w - 0.1 else w / 2 - 0.07
top.shapes(m1).insert(pya.DBox(x, 0.31, x + 0.14, 0.45))
ly.write(dst)
print("patched at x %.2f" % x)
PY
  cat > $DC/flat.py <<'PY'
import pya
ly = pya.Layout(); ly.read(src); ly.top_cell().flatten(True); ly.write(dst)
PY
  others=(); for c in "${kits[@]}"; do [ "$c" = "$TAP" ] || others+=($c); done
  [ ${#others[@]} -gt 0 ] && kit_run $DC/kit "${others[@]}" &
  [ ${#others[@]} = ${#kits[@]} ] || kit_run $DC/kittap $TAP &
  wait
fi
wait
