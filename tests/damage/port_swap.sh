#!/bin/bash
# the port order of a cell's .SUBCKT line (item <cell>@<i>: ports i and i+1 exchanged in a copy of
# the library CDL, devices unchanged): LVS of the cell's extraction must FAIL on the port order, naming
# both ports. Item <cell>@layout: the cell rebuilt from a copy of the sources whose port order
# (ov_ports) has its first two ports exchanged, so the layout's port indices, against the library CDL:
# the same. Items <cell>@<how>, the check's input: nosubckt (the cell's .SUBCKT line removed from the
# CDL: netgen stops), short (its last port dropped: netgen's pin matching fails it, or for a cell
# without devices the port order), twice (a second definition with two ports exchanged after the
# first: netgen keeps the last) and noports (the library CDL through a copy of signoff/lvs.sh whose
# port query asks netgen for a cell the schematic lacks: no port list) must FAIL; cont (the line split
# onto a "+" continuation line, the order unchanged) must pass (tests/damage/cdlfault.py).
# Item views@<view>: the views' port-order check (tests/port_order.py) on copies of the library's CDL,
# Verilog and LEF with, in <view> (cdl, lef, verilog), the first cell's first two ports exchanged
# (must FAIL that cell alone, every other passing); views@removed: the CDL removed (must FAIL).
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=${DES%@*}; how=${DES##*@}; want=FAIL; words=()
  if [ "$c" = views ]; then
    cp $B/lib/ovtac_hv.cdl $B/lib/ovtac_hv.v $B/lib/ovtac_hv.lef $D/
    first=${ALL[0]}; note="deliberate test bug (tests/damage/port_swap.sh): two ports of $first exchanged"
    case $how in
      cdl) python3 tests/damage/cdlfault.py swap $B/lib/ovtac_hv.cdl $first 1 $D/ovtac_hv.cdl > /dev/null
           sed -i "1i * $note" $D/ovtac_hv.cdl;;
      lef) python3 - $D/ovtac_hv.lef $first "$note" <<'PY'
import re, sys
path, cell, note = sys.argv[1:]
t = open(path).read()
m = re.search(r"^MACRO %s\n(.*?)^END %s\n" % (cell, cell), t, re.S | re.M)
body = m.group(1)
pins = list(re.finditer(r"^  PIN (\w+)\n.*?^  END \1\n", body, re.S | re.M))
a, b = pins[0], pins[1]
body = body[:a.start()] + b.group(0) + body[a.end():b.start()] + a.group(0) + body[b.end():]
open(path, "w").write("# %s\n" % note + t[:m.start(1)] + body + t[m.end(1):])
PY
           ;;
      verilog) python3 - $D/ovtac_hv.v $first "$note" <<'PY'
import re, sys
path, cell, note = sys.argv[1:]
t = open(path).read()
m = re.search(r"^module %s \((.*?)\);" % cell, t, re.S | re.M)
head = m.group(1)
w = [x for x in re.finditer(r"\b(?!ifdef|endif|USE_POWER_PINS)\w+\b", head)]
a, b = w[0], w[1]
head = head[:a.start()] + b.group(0) + head[a.end():b.start()] + a.group(0) + head[b.end():]
open(path, "w").write("// %s\n" % note + t[:m.start(1)] + head + t[m.end(1):])
PY
           ;;
      removed) rm $D/ovtac_hv.cdl;;
      *) fail "$DES" "unknown item"; continue;;
    esac
    python3 tests/port_order.py $D/ovtac_hv.cdl $D/ovtac_hv.v $D/ovtac_hv.lef > $D/po.txt 2>&1; rc=$?
    nf=$(grep -c ': FAIL ' $D/po.txt); np=$(grep -c ': PASS ' $D/po.txt)
    if [ $how = removed ]; then
      if [ $rc != 0 ] && grep -q '^port order all: FAIL ' $D/po.txt; then pass "$DES" "the CDL removed: $(head -1 $D/po.txt)"
      else fail "$DES" "the CDL removed: exit $rc: $(head -2 $D/po.txt | tr '\n' ' ')"; fi
    elif [ $rc != 0 ] && [ "$nf" = 1 ] && grep -q "^port order $first: FAIL " $D/po.txt && [ "$np" = $((${#ALL[@]} - 1)) ]; then
      pass "$DES" "two ports of $first exchanged in the $how: $(grep -m1 ': FAIL ' $D/po.txt | cut -c1-200); $np other cells pass"
    else fail "$DES" "two ports of $first exchanged in the $how: exit $rc, $nf FAIL, $np PASS: $(grep -m2 ': FAIL ' $D/po.txt | tr '\n' ' ')"; fi
    continue
  fi
  ext=$B/ext/$c.lvs.spice; cdl=$D/bad.cdl
  case $how in
    [0-9]*)
      if ! v=$(python3 tests/damage/cdlfault.py swap $B/lib/ovtac_hv.cdl $c $how $D/bad.cdl 2>&1); then
        fail "$DES" "no damaged copy: $v"; continue; fi
      read -r a b <<< "$v"; words=("port order differs" "ports $a and $b swapped"); what="ports $a and $b exchanged";;
    layout)
      read -r a b _ <<< "$(echo "source gen/env.tcl; puts [ov_ports [ov_short $c]]" | tclsh)"
      if ! rebuild $c 'rename ov_ports ov_ports_lib
proc ov_ports {c} { set p [ov_ports_lib $c]; return [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]] }'; then
        fail "$DES" "the damaged copy did not build: $(grep -m1 ERROR $D/build.log $D/ext.log)"; continue; fi
      ext=$D/ext/$c.lvs.spice; cdl=$B/lib/ovtac_hv.cdl
      words=("port order differs" "ports $b and $a swapped"); what="the layout's first two port indices ($a, $b) exchanged";;
    twice)
      if ! v=$(python3 tests/damage/cdlfault.py swap $B/lib/ovtac_hv.cdl $c 1 $D/swapped.cdl 2>&1); then
        fail "$DES" "no damaged copy: $v"; continue; fi
      { cat $B/lib/ovtac_hv.cdl; echo "* deliberate test bug (tests/damage/port_swap.sh): $c again, two ports exchanged"
        awk -v c=$c '$1 == ".SUBCKT" && $2 == c {on = 1} on {print} $1 == ".ENDS" {on = 0}' $D/swapped.cdl; } > $D/bad.cdl
      words=("twice"); what="a second .SUBCKT $c with two ports exchanged";;
    nosubckt|short|cont)
      if ! v=$(python3 tests/damage/cdlfault.py edit $B/lib/ovtac_hv.cdl $c $how $D/bad.cdl 2>&1); then
        fail "$DES" "no damaged copy: $v"; continue; fi
      what="the CDL's .SUBCKT line: $how"; [ $how = cont ] && want=PASS;;
    noports)
      { echo "# deliberate test bug (tests/damage/port_swap.sh), in this copy only: the schematic's port"
        echo "# query names a cell the schematic does not hold"
        sed 's/catch {ports \\"\\$c2 $cell\\"}/catch {ports \\"\\$c2 ${cell}_absent\\"}/' signoff/lvs.sh; } > $D/lvs.sh
      grep -q '_absent' $D/lvs.sh || { fail "$DES" "the planted bug did not apply to the copy of signoff/lvs.sh"; continue; }
      cp $B/lib/ovtac_hv.cdl $D/bad.cdl; words=("netgen gave no port list of $c in the schematic")
      what="no schematic port list";;
    *) fail "$DES" "unknown item"; continue;;
  esac
  lvs=signoff/lvs.sh; [ $how = noports ] && lvs=$D/lvs.sh
  m=$(bash $lvs $ext $cdl $c $D/lvs.txt 2>&1); rc=$?
  miss=""; for w in "${words[@]}"; do [[ "$m" == *"$w"* ]] || miss+=" '$w'"; done
  if [ $want = FAIL ] && [ $rc != 0 ] && [[ "$m" == "LVS $c: "* ]] && [ -z "$miss" ]; then
    pass "$DES" "$what: caught: ${m#LVS $c: }"
  elif [ $want = PASS ] && [ $rc = 0 ] && [[ "$m" == *"ports in the layout's order"* ]]; then
    pass "$DES" "$what (must pass): $m"
  else fail "$DES" "$what: want $want${miss:+ naming$miss}: LVS said (exit $rc): $m"; fi
done
