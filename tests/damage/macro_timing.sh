#!/bin/bash
# batch
# The macro's timing checks on copies of this run's files (build/macro/<macro>_rt.txt, the arrivals
# in build/macro/timing/<macro>/, the routed block for macro/rt_sta.tcl). Item <macro>@<tt|ss>@<fault>:
#   model_low / model_high   one model delay (done rise from the operands) set at the limit and one step
#       past it (0.1 ps below ngspice; 0.01 ps inside / 0.1 ps past model_over % above): its MODEL line
#       must PASS at the limit and FAIL past it, every other line keeping its verdict
#   sta_low / sta_high        the same for block STA's done rise against sta_apart %
#   cin_low                   the same below ngspice for the model's carry-in-to-carry-out rise
#   arc_missing / arc_extra   one port pair dropped from / added to the model's arcs: ARCS FAILs
#   no_model / garbled        the model's arrivals removed / one ngspice delay garbled: TIMINGDATA FAILs
#   max_first / max_second    the model's done rise set inside its window over the slowest code (PASS);
#       then the first / second code's done rise raised 0.1 ps past it: MODEL FAILs (the slowest code
#       counts, in either order)
#   min_first / min_second    the same, the first / second code's done rise halved: MODEL PASSes
#   slowest_before / slowest_after  the first / last sum port in name order raised 0.1 ps past the
#       slowest sum: the STA line names that port
#   rt_first / rt_last        bit 0's / the last bit's operands arrive 300 ps late in a copy of the SDC:
#       RTSTAMIN names stage 0 / the last stage (the least margin, wherever it lies)
#   rt_limit                  the least stage's margin moved to +0.1 ps (PASS) and to -0.1 ps (FAIL)
#   rt_nospef / rt_garbled / rt_short  macro/rt_sta.tcl with its SPEF removed / cut in half inside a
#       net / cut before a net of its second half (the rest unannotated): an ERROR naming it, no margin
#   rt_cout0 / rt_cout1 / rt_sum0 / rt_sum1  one rail of the least stage's carry (or of the next
#       stage's sum) loaded with 200 fF in a copy of the SDC: the stage's RTSTA line takes the latest
#       carry rail and the earliest sum rail, whichever rail it is (min and max in either order)
#   unlisted / listed / stale_row  tests/timing_verdict.sh on copies: a model miss with no row in
#       docs/unmet.md FAILs, with its row PASSes (a listed miss), a row whose lines all pass FAILs
# tech/spec.tcl gives the limits.
source "$(dirname "$0")/common.sh"
spec() { echo "source tech/spec.tcl; puts [spec $1]" | tclsh; }
over=$(spec model_over); apart=$(spec sta_apart)
# check <dir> <macro> <corner>: macro/timing_check.tcl on a folder holding rt.txt and the arrivals
check() { tclsh gen/run.tcl macro/timing_check.tcl $2 $1/rt.txt $1 $3 2>&1; }
# copy <macro> <corner> <dir>: this run's files into <dir>
copy() {
  mkdir -p $3; cp $B/macro/$1_rt.txt $3/rt.txt 2>/dev/null
  cp $B/macro/timing/$1/arcs_block_$2.txt $B/macro/timing/$1/arcs_model_$2.txt $3/ 2>/dev/null
  [ -s $3/rt.txt ] && [ -s $3/arcs_block_$2.txt ] && [ -s $3/arcs_model_$2.txt ]
}
# setarr <file> <from> <port> <edge> <ns>
setarr() { awk -v f=$2 -v p=$3 -v e=$4 -v x=$5 '$1 == "ARR" && $2 == f && $3 == p && $4 == e {$5 = x} {print}' $1 > $1.t && mv $1.t $1; }
# spice <dir> <corner> <from> <port> <edge>: the slowest code's ngspice delay (ps)
spice() { awk -v k=$2 -v f=$3 -v p=$4 -v e=$5 '$1 == "RTARC" && $3 == k && $5 == f && $6 == p && $7 == e && ($8 + 0 > m || m == "") {m = $8 + 0} END {print m}' $1/rt.txt; }
# lv <out> <tag> <from> <port>: the verdict of that port's rise line (MODEL: port in field 5; STA: 6)
lv() { echo "$1" | awk -v t=$2 -v f=$3 -v p=$4 '$1 == t && $4 == f && ((t == "MODEL" && $5 == p && $6 == "rise") || (t == "STA" && $6 == p && $7 == "rise")) {print $NF; exit}'; }
# the verdicts of every line but the damaged one, to compare with the undamaged copy
others() { echo "$1" | grep -E '^(ARCS|MODEL|STA) ' | grep -v -F "$2" | awk '{print $1, $2, $3, $4, $5, $6, $7, $NF}'; }
# the relative-timing items (macro/rt_sta.tcl on the routed block <m> at corner <k>):
# rt_design: bits (its adder stages) and sp (the SPEF STA reads); FAILs the item when it has no stages
rt_design() {
  bits=$(grep -c '^ *ovtac_hv__eofa_[0-9]* *u_fa_' $B/blocks/$m/$m.pwr.v)
  [ "$bits" -ge 2 ] || { fail $DES "no adder stages in $B/blocks/$m/$m.pwr.v"; return 1; }
  sp=$(bash blocks/spef.sh $B/blocks/$m $m $k)
}
# rts <sdc> [<spef>]: macro/rt_sta.tcl's RTSTA lines (and its ERROR lines)
rts() { OV_LIB=lib/ovtac_hv__$k.lib OV_TOP=$m OV_NETLIST=$B/blocks/$m/$m.pwr.v OV_SDC=$1 OV_SPEF=${2:-$sp} OV_CORNER=$k \
  sta -exit -no_init macro/rt_sta.tcl 2>&1 | grep '^RTSTA\|ERROR'; }
# rt_least: r0 (the undamaged run's lines) and w (its least stage); FAILs the item without RTSTAMIN
rt_least() { r0=$(rts $B/macro/$m.sdc); w=$(echo "$r0" | awk '$1 == "RTSTAMIN" {print $5}')
  [ -n "$w" ] || { fail $DES "no RTSTAMIN: $r0"; return 1; }; }
# late <bit> <name> <ns>: a copy of the SDC, <name>.sdc, with that bit's operands arriving <ns> late
late() { cp $B/macro/$m.sdc $D/$2.sdc
  echo "set_input_delay $3 [get_ports {a0_$1 a1_$1 b0_$1 b1_$1}]" >> $D/$2.sdc; }
for it in "${ITEMS[@]}"; do
  item "$it"; m=${DES%%@*}; kk=${DES#*@}; f=${kk#*@}; kk=${kk%%@*}
  k=$(case $kk in tt) echo tt_025C_3v30;; ss) echo ss_125C_3v00;; esac)
  copy $m $k $D/base || { fail $DES "no timing files of $m at $k in $B/macro (make macro BITS=..)"; continue; }
  base=$(check $D/base $m $k)
  case $f in
  model_low|model_high|sta_low|sta_high|cin_low)
    case $f in model_*) tag=MODEL; file=arcs_model_$k.txt; lim=$over;; sta_*) tag=STA; file=arcs_block_$k.txt; lim=$apart;;
      cin_low) tag=MODEL; file=arcs_model_$k.txt; lim=$over;; esac
    from=operands; port=done; key=done
    if [ $f = cin_low ]; then from=cin; port=$(awk -v k=$k '$1 == "RTARC" && $3 == k && $5 == "cin" && $6 ~ /^cout/ {print $6; exit}' $D/base/rt.txt); key=$port; fi
    sp=$(spice $D/base $k $from $port rise)
    [ -n "$sp" ] || { fail $DES "no ngspice delay of $port rise from the $from at $k"; continue; }
    case $f in
      *_low) at=$(awk -v s=$sp 'BEGIN {printf "%.5f", s / 1000}'); past=$(awk -v s=$sp 'BEGIN {printf "%.5f", (s - 0.1) / 1000}');;
      *_high) at=$(awk -v s=$sp -v l=$lim 'BEGIN {printf "%.5f", int(s * (1 + l / 100) * 100) / 100 / 1000}')
              past=$(awk -v s=$sp -v l=$lim 'BEGIN {printf "%.5f", (s * (1 + l / 100) + 0.1) / 1000}');;
    esac
    copy $m $k $D/at; setarr $D/at/$file $from $port rise $at; o_at=$(check $D/at $m $k); v_at=$(lv "$o_at" $tag $from $port)
    copy $m $k $D/past; setarr $D/past/$file $from $port rise $past; o_past=$(check $D/past $m $k)
    v_past=$(lv "$o_past" $tag $from $port)
    sel="$tag $m $k $from"
    same=$( [ "$(others "$base" "$sel")" = "$(others "$o_past" "$sel")" ] && echo yes)
    if [ "$v_at" = PASS ] && [ "$v_past" = FAIL ] && [ -n "$same" ]; then
      pass $DES "$tag $from $port rise at $k: ngspice $sp ps; ${at} ns PASS, ${past} ns FAIL; no other line changed"
    else fail $DES "$tag $from $port rise at $k: ngspice $sp ps; ${at} ns $v_at, ${past} ns $v_past; others unchanged: ${same:-no}"; fi;;
  arc_missing|arc_extra)
    copy $m $k $D/c
    if [ $f = arc_missing ]; then grep -v '^PATH cin1 cout1$' $D/c/arcs_model_$k.txt > $D/c/t && mv $D/c/t $D/c/arcs_model_$k.txt; what="cin1>cout1"
    else echo "PATH a0_1 sum0_0" >> $D/c/arcs_model_$k.txt; what="a0_1>sum0_0"; fi
    o=$(check $D/c $m $k); l=$(echo "$o" | grep "^ARCS $m $k ")
    if [[ "$l" == *" FAIL "*"$what"* ]] && ! grep -q "^PATH a0_1 sum0_0$" $D/base/arcs_block_$k.txt; then
      pass $DES "$what: $l"
    else fail $DES "$what: ${l:-no ARCS line}"; fi;;
  no_model|garbled)
    copy $m $k $D/c
    if [ $f = no_model ]; then rm $D/c/arcs_model_$k.txt
    else awk -v k=$k '!d && $1 == "RTARC" && $3 == k && $8 ~ /^[0-9]/ {$8 = "x" $8; d = 1} {print}' $D/c/rt.txt > $D/c/t && mv $D/c/t $D/c/rt.txt; fi
    o=$(check $D/c $m $k)
    # (the messages name the item's files without its folder, the same in every clone)
    if echo "$o" | grep -q "^TIMINGDATA $m $k FAIL" && echo "$o" | tail -1 | grep -q "^TIMING $m FAIL"; then
      l=$(echo "$o" | grep "^TIMINGDATA"); pass $DES "${l//"$D/"/}"
    else l=$(echo "$o" | grep -v '^MODEL\|^STA' | tr '\n' ';'); fail $DES "not refused: ${l//"$D/"/}"; fi;;
  max_first|max_second|min_first|min_second)
    copy $m $k $D/c
    n=$( [ ${f#*_} = first ] && echo 1 || echo 2 )
    # the model's done rise first set halfway inside its window over the slowest code, so the undamaged
    # copy PASSes whatever this run measured
    sp=$(spice $D/c $k operands done rise)
    md=$(awk -v s=$sp -v l=$over 'BEGIN {printf "%.2f", s * (1 + l / 200)}')
    setarr $D/c/arcs_model_$k.txt operands done rise $(awk -v x=$md 'BEGIN {printf "%.5f", x / 1000}')
    cp -r $D/c $D/u; vb=$(check $D/u $m $k | awk '$1 == "MODEL" && $4 == "operands" && $5 == "done" && $6 == "rise" {print $NF}')
    awk -v k=$k -v n=$n -v f=$f -v md=$md '$1 == "RTARC" && $3 == k && $5 == "operands" && $6 == "done" && $7 == "rise" && ++c == n {
      $8 = (f ~ /^max/) ? sprintf("%.1f", md + 0.1) : sprintf("%.1f", $8 / 2)} {print}' $D/c/rt.txt > $D/c/t && mv $D/c/t $D/c/rt.txt
    codes=$(awk -v k=$k '$1 == "RTARC" && $3 == k && $5 == "operands" && $6 == "done" && $7 == "rise"' $D/c/rt.txt | wc -l)
    o=$(check $D/c $m $k)
    v=$(echo "$o" | awk '$1 == "MODEL" && $4 == "operands" && $5 == "done" && $6 == "rise" {print $NF}')
    want=$( [[ $f == max_* ]] && echo FAIL || echo PASS )
    if [ "$codes" -ge 2 ] && [ "$vb" = PASS ] && [ "$v" = "$want" ]; then
      pass $DES "model's done rise $md ps (slowest code $sp ps); code $n of $codes's $( [[ $f == max_* ]] && echo "raised to it + 0.1 ps" || echo halved): MODEL $v (undamaged: $vb)"
    else fail $DES "model's done rise $md ps (slowest code $sp ps); code $n of $codes damaged: MODEL $v, expected $want (undamaged: $vb)"; fi;;
  slowest_before|slowest_after)
    copy $m $k $D/c
    sl=$(echo "$base" | awk '$1 == "STA" && $4 == "operands" && $5 == "sum" && $7 == "rise" {print $6}')
    slv=$(spice $D/c $k operands $sl rise)
    ports=$(awk -v k=$k '$1 == "RTARC" && $3 == k && $5 == "operands" && $6 ~ /^sum/ && $7 == "rise" {print $6}' $D/c/rt.txt | sort -u)
    if [ $f = slowest_before ]; then p=$(echo "$ports" | head -1); else p=$(echo "$ports" | tail -1); fi
    [ -n "$p" ] && [ -n "$slv" ] || { fail $DES "no sum ports or no slowest sum at $k"; continue; }
    awk -v k=$k -v p=$p -v x=$slv '$1 == "RTARC" && $3 == k && $5 == "operands" && $6 == p && $7 == "rise" {$8 = sprintf("%.1f", x + 0.1)} {print}' \
      $D/c/rt.txt > $D/c/t && mv $D/c/t $D/c/rt.txt
    o=$(check $D/c $m $k)
    now=$(echo "$o" | awk '$1 == "STA" && $4 == "operands" && $5 == "sum" && $7 == "rise" {print $6}')
    [ "$now" = "$p" ] && pass $DES "$p raised to the slowest $sl's $slv + 0.1 ps: the STA line now names $now" \
      || fail $DES "$p raised past $sl: the STA line names ${now:-nothing}"
    ;;
  rt_nospef|rt_garbled|rt_short)
    # the SPEF removed; cut in half inside a net (a syntax error); cut before the first net of its
    # second half (it parses, those nets unannotated): an ERROR naming the cause, no margin printed
    rt_design || continue
    h=$(( $(wc -l < $sp) / 2 ))
    case $f in
      rt_nospef) rm -f $D/g.spef; what="removed"; want="cannot read";;
      # (inside a net: after the first entry line of a *CAP or *RES section from the middle on; a cut
      # at the middle line itself fell between two nets in rca8's SPEF and parsed)
      rt_garbled) n=$(awk -v h=$h 'NR >= h && /^[0-9]/ {print NR; exit}' $sp)
        [ -n "$n" ] || { fail $DES "no *CAP or *RES entry after line $h of $sp"; continue; }
        head -n $n $sp > $D/g.spef; what="cut to its first $n lines, inside a net"; want="syntax error";;
      rt_short) awk -v h=$h 'NR > h && /^\*D_NET/ {exit} {print}' $sp > $D/g.spef
        what="cut before its first net after line $h ($(grep -c '^\*D_NET' $D/g.spef) of $(grep -c '^\*D_NET' $sp) nets)"
        want="signal drivers without parasitics";;
    esac
    r=$(rts $B/macro/$m.sdc $D/g.spef)
    # the cause is looked for in the whole first ERROR line: OpenSTA's message holds the SPEF's path
    # (twice for a syntax error), so a cut at a fixed width dropped the words in a clone under a long
    # path; the messages name the SPEF by its folder's own name (g.spef), the same in every clone
    e=$(echo "$r" | grep -m1 '^ERROR')
    if [[ "$e" == *"$want"* ]] && [ -z "$(echo "$r" | grep '^RTSTA')" ]; then
      pass $DES "SPEF $what: ${e//"$D/"/}"
    else r=$(echo "$r" | tr '\n' ';'); fail $DES "SPEF $what: not refused for '$want': ${r//"$D/"/}"; fi;;
  rt_cout0|rt_cout1|rt_sum0|rt_sum1)
    # one rail of the least stage's carry (COUT0 or COUT1 of u_fa_<w>) or of the next stage's sum (SUM0
    # or SUM1 of u_fa_<w+1>) loaded with 200 fF in a copy of the SDC, so the two rails differ, the loaded
    # one later: the RTSTA line of stage w must give the latest carry rail (the loaded one) and the
    # earliest sum rail (the other), as report_arrival gives them here
    rt_design && rt_least || continue
    case $f in rt_cout*) pin=u_fa_$w/COUT${f#rt_cout}; o=u_fa_$w/COUT$((1 - ${f#rt_cout}));;
               rt_sum*) pin=u_fa_$((w + 1))/SUM${f#rt_sum}; o=u_fa_$((w + 1))/SUM$((1 - ${f#rt_sum}));; esac
    cp $B/macro/$m.sdc $D/rail.sdc
    echo "set_load 0.2 [get_nets -of_objects [get_pins $pin]]" >> $D/rail.sdc
    cat > $D/arr.tcl <<EOT
read_liberty lib/ovtac_hv__$k.lib
read_verilog $B/blocks/$m/$m.pwr.v
link_design $m
read_sdc $D/rail.sdc
read_spef $sp
foreach p {$pin $o} { report_arrival -digits 5 [get_pins \$p] }
EOT
    a=$(sta -exit -no_init $D/arr.tcl 2>&1 | sed -n 's/.*r *\([^ ]*\):\([^ ]*\) *f *\([^ ]*\):\([^ ]*\).*/\3 \4/p')
    # fall min and max of the loaded rail (line 1) and of the other (line 2)
    read -r lmin lmax omin omax <<< "$(echo $a)"
    r=$(rts $D/rail.sdc | awk -v w=$w '$1 == "RTSTA" && $4 == w')
    case $f in rt_cout*) got=$(echo "$r" | awk '{print $5}'); want=$lmax; other=$omax; what="carry: the latest";;
               rt_sum*) got=$(echo "$r" | awk '{print $6}'); want=$omin; other=$lmin; what="sum: the earliest";; esac
    b=$(echo "$r0" | awk -v w=$w '$1 == "RTSTA" && $4 == w')
    if [ -n "$want" ] && [ -n "$got" ] && awk -v a=$want -v b=$other -v g=$got -v f=$f 'BEGIN {
         exit !((f ~ /cout/ ? a > b + 0.05 : b > a + 0.05) && (g - a) * (g - a) < 1e-8) }'; then
      pass $DES "$pin loaded 200 fF: $what rail, ${want} ns (other rail ${other} ns); stage $w: $r (undamaged: $b)"
    else fail $DES "$pin loaded 200 fF: report_arrival gives ${want:-?} ns for the rail rt_sta must take (other ${other:-?}); stage $w: ${r:-no RTSTA line}"; fi;;
  rt_limit)
    rt_design && rt_least || continue
    mg=$(echo "$r0" | awk '$1 == "RTSTAMIN" {print $4}')
    late $w in $(awk -v x=$mg 'BEGIN {printf "%.5f", (x - 0.1) / 1000}'); late $w out $(awk -v x=$mg 'BEGIN {printf "%.5f", (x + 0.1) / 1000}')
    a=$(rts $D/in.sdc | grep '^RTSTAMIN'); b=$(rts $D/out.sdc | grep '^RTSTAMIN')
    if [ "$(echo $a | awk '{print $6}')" = PASS ] && [ "$(echo $b | awk '{print $6}')" = FAIL ]; then
      pass $DES "stage $w margin $mg ps: bit $w's operands late by it -0.1 ps: $a; +0.1 ps: $b"
    else fail $DES "stage $w margin $mg ps: -0.1 ps gives '$a', +0.1 ps gives '$b'"; fi;;
  rt_first|rt_last)
    rt_design || continue
    b=$( [ $f = rt_first ] && echo 0 || echo $((bits - 2)) )
    late $b late 0.3; r=$(rts $D/late.sdc | grep '^RTSTAMIN')
    [ "$(echo $r | awk '{print $5}')" = $b ] && pass $DES "bit $b's operands 300 ps late: $r" \
      || fail $DES "bit $b's operands 300 ps late: ${r:-no RTSTAMIN}, expected stage $b";;
  unlisted|stale_row|listed)
    # tests/timing_verdict.sh on a copy of this run's timing lines and of docs/unmet.md: one MODEL line of
    # the corner made to FAIL with no row (must FAIL), with the row (must PASS, a listed miss); every
    # MODEL line of the corner made to PASS with the row still there (must FAIL: remove the row)
    key="$m $kk model delays against ngspice"; cp $B/macro/${m}_timing.txt $D/t.txt 2>/dev/null \
      || { fail $DES "no $B/macro/${m}_timing.txt"; continue; }
    grep -vF "| $key |" docs/unmet.md > $D/unmet.md
    if [ $f = stale_row ]; then
      awk -v m=$m -v k=$k '$1 == "MODEL" && $2 == m && $3 == k {$NF = "PASS"} {print}' $D/t.txt > $D/t2.txt
    else
      awk -v m=$m -v k=$k '$1 == "MODEL" && $2 == m && $3 == k {n++; if (n == 1) $NF = "FAIL"; else $NF = "PASS"} {print}' $D/t.txt > $D/t2.txt
    fi
    [ $f = unlisted ] || echo "| $key | within +0/+10 % | (a test row) | make macro | $m |" >> $D/unmet.md
    l=$(bash tests/timing_verdict.sh $D/unmet.md $D/t2.txt $m | grep "^macro_model|$m $kk|")
    want=$(case $f in unlisted) echo "FAIL|*not listed*";; stale_row) echo "FAIL|*remove the row*";; listed) echo "PASS|*listed in*";; esac)
    l2=$(echo "$l" | tr "|" " "); l2=${l2//"$D/"/}
    [[ "$l" == "macro_model|$m $kk|"$want ]] && pass $DES "$l2" || fail $DES "expected ${want%%|*}: ${l2:-no macro_model line}";;
  *) fail $DES "unknown fault '$f'";;
  esac
done
