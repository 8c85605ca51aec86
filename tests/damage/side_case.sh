#!/bin/bash
# batch
# the side-state case (tests/fixtures/c-01, ci_rows.csv) against damaged copies (item <rows>@<n>@<kind>):
#   up, down   row n's state group in the Liberty 10.1 % above (below) the row's delay at the row's
#              point: that row must fail and every other row pass; at 9.9 % the row passes (the
#              limit is the specification's 10 %, not another)
#   default    the group without a state 2.1 % below the slowest row of row n's arc and point: that
#              arc must fail and every other pass; at 1.9 % it passes (the case's 2 %)
#   minmax     (n: fwd or rev) a planted bug in a copy of tests/sidestates.tcl that takes the fastest
#              row for the slowest: the default damage of the rows' first arc whose states differ must
#              be caught by the check and missed by the copy, with the rows in their order and reversed
#   writer     a planted bug in a copy of the Liberty writer's greatest value (tabmax, char/corners.tcl:
#              the least instead): the Liberty it writes from make's runs (build/char) must fail the case
#   nocsv, garbled, nolib, badlib   the rows file removed or one value garbled, the corner's Liberty
#              removed or cut short: the check must fail
source "$(dirname "$0")/common.sh"
F=tests/fixtures/c-01
CHK=${CHK:-tests/sidestates.tcl}; CSVDIR=${CSVDIR:-$F}
# the copy of lib/ with one corner's Liberty replaced by $D/damaged.lib
libcopy() { rm -rf $D/lib; mkdir -p $D/lib; cp lib/ovtac_hv__*.lib $D/lib/; [ -n "$1" ] && cp $D/damaged.lib $D/lib/ovtac_hv__$1.lib; }
# the row's grid indices (a row off the grid is no item)
idx() { tclsh <<T
source gen/env.tcl; source char/corners.tcl
set i [lsearch -exact [char_slews] $1]; set j -1
foreach l [char_loads [regsub {^.*_} [ov_short $2] ""]] { incr j; if {abs(\$l - $3) < 1e-9} { puts "\$i \$j"; exit } }
puts "\$i -1"
T
}
corner() { tclsh <<T
source gen/env.tcl; source char/corners.tcl
dict for {k v} \$::OV_CORNERS { if {[lindex \$v 0] eq "$1"} { puts \$k } }
T
}
for it in "${ITEMS[@]}"; do
  item "$it"; IFS=@ read -r rows n kind <<< "$DES"
  csv=$CSVDIR/$rows.csv
  case $kind in
  minmax)
    order=$n
    { echo "# deliberate test bug (tests/damage/side_case.sh): the check takes the fastest row for the slowest"
      sed 's/if {\[dict get \$r sim_delay_ns\] > \$slow}/if {$slow == 0 || [dict get $r sim_delay_ns] < $slow}/' tests/sidestates.tcl; } > $D/sides_bug.tcl
    grep -q 'sim_delay_ns\] < \$slow' $D/sides_bug.tcl || { fail $DES "could not plant the bug in a copy of tests/sidestates.tcl"; continue; }
    mkdir -p $D/rows; head -1 $csv > $D/rows/$rows.csv
    if [ "$order" = rev ]; then tail -n +2 $csv | tac >> $D/rows/$rows.csv; else tail -n +2 $csv >> $D/rows/$rows.csv; fi
    # the first row (in the file's order) that is the slowest of an arc whose rows differ
    m=$(awk -F, 'NR > 1 {g = $1 FS $2 FS $3 FS $4 FS $5 FS $6 FS $7; if (!(g in mx) || $9 > mx[g]) {mx[g] = $9; r[g] = NR - 1}; if (!(g in mn) || $9 < mn[g]) mn[g] = $9; if (!(g in o)) {o[g] = NR; ord[NR] = g}}
      END {for (k = 2; k <= NR; k++) if (k in ord && mx[ord[k]] > mn[ord[k]]) {print r[ord[k]]; exit}}' $D/rows/$rows.csv)
    [ -n "$m" ] || { fail $DES "no arc of $csv whose rows differ"; continue; }
    r1=$(CSVDIR=$D/rows bash $0 $B $T $rows@$m@default 2>&1 | tail -1)
    r2=$(CSVDIR=$D/rows CHK=$D/sides_bug.tcl bash $0 $B $T $rows@$m@default 2>&1 | tail -1)
    if [[ "$r1" == *"|PASS|"* ]] && [[ "$r2" == *"|FAIL|"* ]]; then pass $DES "rows $order: the check catches the default 2.1 % below the slowest of row $m's arc; the copy taking the fastest misses it"
    else fail $DES "rows $order: check: ${r1:0:200}; copy: ${r2:0:200}"; fi;;
  up|down|default)
    IFS=, read -r cell pin out edge mc s l state sim _ <<< "$(sed -n "$((n + 1))p" $csv)"
    k=$(corner $mc); read -r i j <<< "$(idx $s $cell $l)"
    [ -n "$k" ] && [ "$i" -ge 0 ] && [ "$j" -ge 0 ] 2>/dev/null || { fail $DES "row $n of $csv is not at a grid point of a known corner"; continue; }
    table=cell_$edge; st=$(tr ' ' , <<< "$state")
    if [ $kind = default ]; then
      # the slowest row of the same arc, corner and point
      sim=$(awk -F, -v c=$cell -v p=$pin -v o=$out -v e=$edge -v m=$mc -v s=$s -v l=$l \
        'NR > 1 && $1==c && $2==p && $3==o && $4==e && $5==m && $6==s && $7==l && $9 > x {x = $9} END {print x}' $csv)
      st=-; f1=0.979; f2=0.981; want="SIDEDEF FAIL $cell $pin->$out $edge $mc slew $s load $l:"
    elif [ $kind = up ]; then f1=1.101; f2=1.099; want="SIDEROW $n FAIL "
    else f1=0.899; f2=0.901; want="SIDEROW $n FAIL "; fi
    res=()
    for f in $f1 $f2; do
      v=$(awk -v x=$sim -v f=$f 'BEGIN{printf "%.6g", x*f}')
      old=$(python3 tests/damage/libset.py lib/ovtac_hv__$k.lib $D/damaged.lib $cell $pin $out $table $st $i $j $v 2>&1) \
        || { res+=("could not damage the copy: $old"); break; }
      libcopy $k
      o=$(tclsh $CHK check $csv $D/lib $D/check 2>&1)
      nf=$(grep -c '^SIDE\(ROW\|DEF\) .*FAIL ' <<< "$o")
      res+=("x$f: $old -> $v: $nf failed$(grep -m1 '^SIDE\(ROW\|DEF\) .*FAIL ' <<< "$o" | sed 's/^/, /')")
      if [ $f = $f1 ]; then ok1=$([ "$nf" = 1 ] && grep -q "^$want" <<< "$o" && echo 1); else ok2=$([ "$nf" = 0 ] && grep -q '^SIDES PASS' <<< "$o" && echo 1); fi
    done
    if [ "$ok1" = 1 ] && [ "$ok2" = 1 ]; then pass $DES "$table of $pin->$out in state $st at [$i,$j], $k: ${res[*]}"
    else fail $DES "$table of $pin->$out in state $st at [$i,$j], $k: ${res[*]}"; fi
    ok1=; ok2=;;
  writer)
    mkdir -p $D/src; cp -r tech gen char $D/src/
    { echo "# deliberate test bug (tests/damage/side_case.sh): tabmax takes the least value"; cat char/corners.tcl; } \
      | sed 's/expr {max(\$x, \$y)}/expr {min($x, $y)}/' > $D/src/char/corners.tcl
    grep -q 'min(\$x, \$y)' $D/src/char/corners.tcl || { fail $DES "could not plant the bug in a copy of char/corners.tcl"; continue; }
    libcopy
    for k in $(cut -d, -f5 $csv | tail -n +2 | sort -u); do
      kk=$(corner $k)
      tclsh $D/src/char/liberty.tcl $B/char $B/lef $kk $D/lib/ovtac_hv__$kk.lib > $D/writer.log 2>&1 || { echo "writer failed: $(tail -1 $D/writer.log)" > $D/writer.err; }
    done
    [ -s $D/writer.err ] && { fail $DES "$(cat $D/writer.err)"; continue; }
    o=$(tclsh $CHK check $csv $D/lib $D/check 2>&1)
    if grep -q '^SIDEDEF FAIL ' <<< "$o" && grep -q '^SIDES FAIL ' <<< "$o"; then pass $DES "the Liberty of a writer taking the least over the states: $(grep -c '^SIDEDEF FAIL' <<< "$o") arcs caught, e.g. $(grep -m1 '^SIDEDEF FAIL' <<< "$o")"
    else fail $DES "the Liberty of a writer taking the least over the states passes: $(tail -1 <<< "$o")"; fi;;
  nocsv|garbled)
    if [ $kind = garbled ]; then sed '3s/,0\.[0-9]*,0\.[0-9]*,\([^,]*\)$/,0.1x3,0.04,\1/' $csv > $D/rows.csv; cmp -s $csv $D/rows.csv && { fail $DES "could not garble $csv"; continue; }
    else rm -f $D/rows.csv; fi
    o=$(tclsh tests/sidestates.tcl check $D/rows.csv lib $D/check 2>&1 | tail -1)
    [[ "$o" == "SIDES FAIL "* ]] && pass $DES "caught: $o" || fail $DES "not caught: $o";;
  nolib|badlib)
    k=$(corner $(sed -n 2p $csv | cut -d, -f5))
    if [ $kind = badlib ]; then head -c 200000 lib/ovtac_hv__$k.lib > $D/damaged.lib; libcopy $k
    else libcopy; rm -f $D/lib/ovtac_hv__$k.lib; fi
    o=$(tclsh tests/sidestates.tcl check $csv $D/lib $D/check 2>&1 | tail -1)
    [[ "$o" == "SIDES FAIL "* ]] && pass $DES "caught: ${o:0:300}" || fail $DES "not caught: ${o:0:300}";;
  *) fail $DES "unknown kind '$kind'";;
  esac
done
