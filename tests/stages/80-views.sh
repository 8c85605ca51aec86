#!/bin/bash
# stage: views
# per-cell: yes
# The committed views equal the regenerated ones (make lib); the R+C extraction the Liberty is
# characterized on is the same under another environment, working directory and path (gen/extract.sh;
# enc14_1's capacitances had differed in the last digit on another machine, then its Liberty; the cells
# of the extraction_env damage case, tests/rep_check.sh); OpenROAD reads the tech LEF and the cell LEF
# without error or warning; every pin rectangle of the library LEF lies on its labelled net in the
# cell GDS (tests/pin_check.py); every cell's ports in the library's one stated order in the committed
# CDL, LEF and Verilog (tests/port_order.py; LVS compares the layout's order with the CDL's).
source "$(dirname "$0")/common.sh"
for f in lib/ovtac_hv.lef lib/ovtac_hv.cdl lib/ovtac_hv.v lib/ovtac_hv_tech.tlef lib/ovtac_hv__*.lib docs/template.md \
         README.md docs/datasheets/*.md docs/datasheets/*.svg; do
  case $f in docs/*|README.md) g=$B/$f;; *) g=$B/lib/$(basename $f);; esac
  if cmp -s $f $g; then rec views_equal $f PASS "equal to regenerated $g"
  else rec views_equal $f FAIL "differs from regenerated $g: $(diff $f $g 2>&1 | head -3 | tr '\n' ' ') (run make lib)"
  fi
done
for c in $(awk '$1=="extraction_env"{print $2}' tests/damage/faults.txt); do
  printf '%s\n' $CELLS | grep -qx $c || continue
  r=$(bash tests/rep_check.sh $B/mag $B/ext/$c.rc.spice $c $T/rep/$c $SEED_REP_PAD)
  rec extraction_repeatable $c "${r%% *}" "${r#* }"
done
cat > $T/read_lef.tcl <<TCL
read_lef -tech $B/lib/ovtac_hv_tech.tlef
read_lef -library $B/lib/ovtac_hv.lef
puts "MASTERS [llength [[[ord::get_db] getLibs] getMasters]]"
exit
TCL
openroad -no_init -exit $T/read_lef.tcl > $T/log/read_lef.log 2>&1
NC=$(gen/cells.sh | wc -w)
if [ "$(awk '$1 == "MASTERS" {print $2}' $T/log/read_lef.log)" = "$NC" ] \
   && ! grep -q "\[WARNING\|\[ERROR" $T/log/read_lef.log; then
  rec openroad_lef all PASS "$NC masters, no warning"
else rec openroad_lef all FAIL "$(grep -m3 'MASTERS\|WARNING\|ERROR' $T/log/read_lef.log | tr '\n' ';')"; fi
python3 tests/port_order.py lib/ovtac_hv.cdl lib/ovtac_hv.v lib/ovtac_hv.lef > $T/port_order.txt 2>&1
for c in $CELLS; do
  l=$(grep -m1 "^port order $c: \|^port order all: " $T/port_order.txt)
  case "$l" in
    "port order $c: PASS "*) rec port_order $c PASS "${l#port order $c: PASS }";;
    *) rec port_order $c FAIL "${l:-no result (see $T/port_order.txt)}";;
  esac
done
python3 tests/pin_check.py $B/lib/ovtac_hv.lef $B/gds > $T/pin_check.txt 2>&1
for c in $CELLS; do
  l=$(grep "^pin check $c:" $T/pin_check.txt)
  v=$(awk -v c=$c '$1 == "pin" && $2 == "result" && $3 == c {print $4}' $T/pin_check.txt)
  if [ "$v" = PASS ]; then rec lef_pins $c PASS "${l#pin check $c: }"
  else rec lef_pins $c FAIL "$(echo "${l:-no result (see $T/pin_check.txt)}" | head -2)"; fi
done
exit 0
