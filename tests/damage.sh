#!/bin/bash
# tests/damage.sh <build> <testdir> <seed> "<logic cells>" — damaged copies built in <testdir>/damage
# (never the real sources); each passes only if its check fails for the right reason.
B=$1; T=$2; SEED=$3; LOGIC=($4)
RANDOM=$SEED
D=$T/damage; mkdir -p $D/mag $D/gds $D/ext
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
pick() { local a=("$@"); echo ${a[$((RANDOM % ${#a[@]}))]}; }
# 1. spacing cut below its rule: a met1 patch 0.07 um above the VGND rail (met1.2 asks 0.14)
c=$(pick "${LOGIC[@]}")
cp $B/mag/*.mag $D/mag/
cat > $D/spacing.tcl <<TCL
load $c
box 0.6um 0.31um 0.74um 0.45um
paint metal1
save $c
quit -noprompt
TCL
(cd $D/mag && $MAGIC $D/spacing.tcl > $D/spacing.log 2>&1)
$MAGIC gen/drc.tcl $D/mag $D/drc_spacing.txt tapped $c > $D/drc_spacing.log 2>&1
if grep -q "(met1.2)" $D/drc_spacing.txt; then
  echo "damage_spacing|$c|PASS|caught by Magic DRC: $(grep -m1 met1.2 $D/drc_spacing.txt | tr -s ' ')"
else echo "damage_spacing|$c|FAIL|Magic DRC did not report met1.2 on the cut copy: $(head -2 $D/drc_spacing.txt | tr '\n' ' ')"; fi
cp $B/mag/*.mag $D/mag/
# 2. the only contact of a node removed: the poly contact under an input pin
INS=(); for x in "${LOGIC[@]}"; do case $x in *__tie*) ;; *) INS+=($x);; esac; done
c=$(pick "${INS[@]}")
pin=$(pick $(gen/pins.sh $c input))
cat > $D/contact.tcl <<TCL
load $c
# the input pin $pin: replace its poly contact by plain poly and li1 (same shapes, no cut)
set fh [open $c.mag]; set txt [read \$fh]; close \$fh
regexp -line {^[fr]label locali (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* $pin\$} \$txt -> x0 y0 x1 y1
snap internal
box \$x0 \$y0 \$x1 \$y1
erase pc
paint poly
paint locali
save $c
quit -noprompt
TCL
(cd $D/mag && $MAGIC $D/contact.tcl > $D/contact.log 2>&1)
$MAGIC gen/extract.tcl $D/mag $D/ext lvs $c > $D/contact_ext.log 2>&1
msg=$(bash tests/lvs.sh $D/ext/$c.lvs.spice $B/lib/ovtac_hv.cdl $c $D/lvs_contact.txt 2>&1); rc=$?
if [ $rc != 0 ] && grep -q "do not match\|Mismatch\|failed pin matching" $D/lvs_contact.txt; then
  echo "damage_contact|$c|PASS|contact of pin $pin removed, caught by LVS: ${msg:0:120}"
else echo "damage_contact|$c|FAIL|LVS passed or failed for another reason: $msg"; fi
cp $B/mag/*.mag $D/mag/
# 3. a kit cell renamed into the library: the XOR finds it equal
k=$(pick $(ls ${SHARED:-../shared}/reference/hvl/gds/*.gds))
c=$(pick "${LOGIC[@]}")
cat > $D/rename.py <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
ly.top_cell().name = name
ly.write(out)
PY
klayout -b -r $D/rename.py -rd src=$k -rd name=$c -rd out=$D/gds/$c.gds > $D/rename.log 2>&1
klayout -b -r gen/xor_check.py -rd "ours=$D/gds/$c.gds" -rd "kit=$(ls ${SHARED:-../shared}/reference/hvl/gds/*.gds | tr '\n' ' ') $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds" -rd report=$D/xor.txt > $D/xor.log 2>&1
if grep -q "^EQUAL $c " $D/xor.txt; then echo "damage_xor|$c|PASS|caught by XOR: $(cat $D/xor.txt) ($(basename $k) renamed)"
else echo "damage_xor|$c|FAIL|XOR did not find $(basename $k) renamed to $c: $(cat $D/xor.txt)"; fi

# 4 and 5: a cell rebuilt by the generator from an altered definition (<tag>: the column map,
# a Tcl command applied to each column); must fail LVS and the function check.
F=$D/fault; mkdir -p $F
pickc() { local want=$1; shift; local a=(); for x in "$@"; do case $x in *__${want}_*) a+=($x);; esac; done; pick "${a[@]}"; }
ALL=($(gen/cells.sh))
fault_case() {
  local name=$1 tag=$2 c=$3 colmap=$4 short=${3#ovtac_hv__}
  cat > $F/$tag.tcl <<TCL
set d [dict get \$::OV_CELLS $short]
dict set d cols [lmap col [dict get \$d cols] { $colmap }]
dict set ::OV_CELLS $short \$d
TCL
  OV_OVERRIDE=$F/$tag.tcl $MAGIC gen/build.tcl $c $F/$tag > $F/${tag}_build.log 2>&1
  $MAGIC gen/extract.tcl $F/$tag/mag $F/$tag/ext lvs $c > /dev/null 2>&1
  $MAGIC gen/extract.tcl $F/$tag/mag $F/$tag/ext pex $c > /dev/null 2>&1
  local lv fn lrc
  lv=$(bash tests/lvs.sh $F/$tag/ext/$c.lvs.spice $B/lib/ovtac_hv.cdl $c $F/${tag}_lvs.txt 2>&1); lrc=$?
  fn=$(tclsh tests/func.tcl $F/$tag/ext $F/$tag/func tt $c 2>&1)
  if [ $lrc != 0 ] && [[ "$fn" == *" FAIL "* ]]; then
    echo "$name|$c|PASS|caught by LVS ($(echo $lv | cut -c1-60)) and function ($(echo $fn | cut -d: -f2 | cut -c1-70))"
  else echo "$name|$c|FAIL|LVS: $lv | function: $fn"; fi
}
# 4. an inner node cut: the C-element's feedback (Q back to its own gates) left unconnected
fault_case damage_feedback_cut cut "$(pickc c2 "${ALL[@]}")" 'expr {$col eq "g Q" ? "g Qcut" : $col}'
# 5. two inputs of an asymmetric cell swapped: AO21 with A1 and B1 exchanged
fault_case damage_input_swap swap "$(pickc ao21 "${ALL[@]}")" 'string map {"g A1" "g B1" "g B1" "g A1"} $col'

# 6. a Liberty delay halved: the entry the re-simulation check picks for a seeded cell, in a copy
CH=(); for x in "${LOGIC[@]}"; do case $x in *__tie*) ;; *) CH+=($x);; esac; done
c=$(pick "${CH[@]}"); sd=$RANDOM; k=tt_025C_3v30
read -r _ pin table i j <<< "$(OV_RESIM_CHOICE=1 tclsh tests/resim.tcl lib/ovtac_hv__$k.lib $B/ext $F/resim $k $c $sd)"
tclsh > $F/halve.log 2>&1 <<TCL
set fh [open lib/ovtac_hv__$k.lib]; set txt [read \$fh]; close \$fh
set a [string first "cell ($c)" \$txt]
set a [string first "related_pin : \"$pin\"" \$txt \$a]
set a [string first "$table (" \$txt \$a]
set a [string first "values (" \$txt \$a]
set e [string first ")" \$txt \$a]
set rows [regexp -all -inline -indices {"[^"]*"} [string range \$txt \$a \$e]]
lassign [lindex \$rows $i] r0 r1
set row [string range \$txt [expr {\$a+\$r0+1}] [expr {\$a+\$r1-1}]]
set vals [split \$row ,]
set old [string trim [lindex \$vals $j]]
lset vals $j " [format %.4g [expr {\$old/2.0}]]"
if {$j == 0} { lset vals 0 [string trim [lindex \$vals 0]] }
set txt [string replace \$txt [expr {\$a+\$r0+1}] [expr {\$a+\$r1-1}] [join \$vals ,]]
set fh [open $F/halved.lib w]; puts -nonewline \$fh \$txt; close \$fh
puts "halved $c $pin $table \[$i,$j\]: \$old"
TCL
l=$(OMP_NUM_THREADS=1 tclsh tests/resim.tcl $F/halved.lib $B/ext $F/resim $k $c $sd)
if [[ "$l" == *" FAIL "* ]] && ! cmp -s $F/halved.lib lib/ovtac_hv__$k.lib; then
  echo "damage_liberty|$c|PASS|$(tail -1 $F/halve.log); caught by re-simulation: ${l#RESIM $c FAIL }"
else echo "damage_liberty|$c|FAIL|$(tail -1 $F/halve.log); re-simulation did not catch it: $l"; fi

# 7. a CDL device with a wrong W: LVS must report a property error (netgen still says "match")
c=$(pick "${CH[@]}")
awk -v c="$c" '
  $1==".SUBCKT" && $2==c {inside=1; done=0}
  inside && !done && $1 ~ /^X/ { sub(/w=0\.75/, "w=0.85"); sub(/w=1\.5/, "w=1.6"); done=1 }
  $1==".ENDS" {inside=0}
  {print}' $B/lib/ovtac_hv.cdl > $F/wrong_w.cdl
dev=$(diff $B/lib/ovtac_hv.cdl $F/wrong_w.cdl | grep '^>' | cut -c3-)
msg=$(bash tests/lvs.sh $B/ext/$c.lvs.spice $F/wrong_w.cdl $c $F/lvs_wrong_w.txt 2>&1); rc=$?
if [ $rc != 0 ] && [[ "$msg" == *"property errors"* ]]; then
  echo "damage_cdl_w|$c|PASS|CDL device changed to '$dev': caught by LVS: ${msg:0:110}"
else echo "damage_cdl_w|$c|FAIL|CDL device changed to '$dev': LVS said: $msg"; fi

# 8. a LEF pin moved off its shape: the first rectangle of a seeded signal pin, one li1 pitch
#    left or right, in a copy of the library LEF; the LEF-vs-GDS pin check must name that pin
c=$(pick "${LOGIC[@]}")
pin=$(pick $(gen/pins.sh $c input) $(gen/pins.sh $c output))
dx=$(pick 0.48 -0.48)
awk -v c="$c" -v p="$pin" -v dx="$dx" '
  $1=="MACRO" {inm=($2==c)}
  inm && $1=="PIN" {inp=($2==p)}
  inm && inp && $1=="RECT" && !done { printf "        RECT %.3f %s %.3f %s ;\n", $2+dx, $3, $4+dx, $5; done=1; next }
  {print}' $B/lib/ovtac_hv.lef > $F/moved_pin.lef
moved=$(diff $B/lib/ovtac_hv.lef $F/moved_pin.lef | grep '^>' | tr -s ' ' | cut -c3-)
msg=$(python3 tests/pin_check.py $F/moved_pin.lef $B/gds 2>&1 | grep -v ": [0-9]* pin rectangles"); rc=$?
if ! python3 tests/pin_check.py $F/moved_pin.lef $B/gds > /dev/null 2>&1 && [[ "$msg" == *"$c: pin $pin "* ]]; then
  echo "damage_lef_pin|$c|PASS|pin $pin moved by $dx um ($moved): caught by the LEF-vs-GDS pin check: ${msg#pin check }"
else echo "damage_lef_pin|$c|FAIL|pin $pin moved by $dx um ($moved): pin check said: $msg"; fi
