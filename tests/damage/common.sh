# tests/damage/common.sh — sourced by each damage case: tests/damage/<case>.sh <build> <testdir> <seed> "<logic cells>"
# A case builds its damaged copy under <testdir>/damage/<case>/ (never the real sources), runs the
# check named for it and prints one line "damage_<case>|<cell>|PASS|<why>" when that check fails
# for the right reason, FAIL otherwise. The seed picks the cell (printed in the line).
B=$1; T=$2; SEED=$3; LOGIC=($4)
CASE=$(basename "$0" .sh)
RANDOM=$(( SEED + $(printf '%s' "$CASE" | cksum | cut -d' ' -f1) % 1000 ))
D=$T/damage/$CASE; rm -rf $D; mkdir -p $D
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
pick() { local a=("$@"); echo ${a[$((RANDOM % ${#a[@]}))]}; }
pickc() { local want=$1; shift; local a=(); for x in "$@"; do case $x in *__${want}_*) a+=($x);; esac; done; pick "${a[@]}"; }
# logic cells with inputs (no tie cells)
INS=(); for x in "${LOGIC[@]}"; do case $x in *__tie*) ;; *) INS+=($x);; esac; done
ALL=($(gen/cells.sh))
pass() { echo "damage_$CASE|$1|PASS|$2"; }
fail() { echo "damage_$CASE|$1|FAIL|$2"; }

# a cell rebuilt by the generator from an altered definition: <colmap> is a Tcl command applied to
# each column of the cell's definition; the copy must fail LVS and the function check
fault_case() {
  local c=$1 colmap=$2 short=${1#ovtac_hv__}
  cat > $D/override.tcl <<TCL
set d [dict get \$::OV_CELLS $short]
dict set d cols [lmap col [dict get \$d cols] { $colmap }]
dict set ::OV_CELLS $short \$d
TCL
  OV_OVERRIDE=$D/override.tcl $MAGIC gen/build.tcl $c $D > $D/build.log 2>&1
  bash gen/extract.sh $D/mag $D/ext lvs $c > /dev/null 2>&1
  bash gen/extract.sh $D/mag $D/ext pex $c > /dev/null 2>&1
  local lv fn lrc
  lv=$(bash tests/lvs.sh $D/ext/$c.lvs.spice $B/lib/ovtac_hv.cdl $c $D/lvs.txt 2>&1); lrc=$?
  fn=$(tclsh tests/func.tcl $D/ext $D/func tt $c 2>&1)
  if [ $lrc != 0 ] && [[ "$fn" == *" FAIL "* ]]; then
    pass $c "caught by LVS ($(echo $lv | cut -c1-60)) and function ($(echo $fn | cut -d: -f2 | cut -c1-70))"
  else fail $c "LVS: $lv | function: $fn"; fi
}
