#!/bin/bash
# signoff/lvs.sh <extracted.spice> <cdl> <cell> <report> [<verilog>]
# netgen LVS; passes only on "Circuits match uniquely" with no property errors.
# With <verilog> (a block), the schematic is that netlist over the cells' CDL.
# netgen exits 0 even on property errors or unreadable files: parse the report.
ext=$1; cdl=$2; cell=$3; rep=$4; ver=$5
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$ext" "$cdl" "$setup" $ver; do [ -r "$f" ] || { echo "LVS $cell: cannot read $f"; exit 1; }; done
if [ -n "$ver" ]; then
    cat > "$rep.tcl" <<EOF
set c1 [readnet spice $ext]
set c2 [readnet spice $cdl]
readnet verilog $ver \$c2
lvs "\$c1 $cell" "\$c2 $cell" $setup $rep
EOF
    netgen -batch source "$rep.tcl" > "$rep.log" 2>&1
else
    netgen -batch lvs "$ext $cell" "$cdl $cell" "$setup" "$rep" > "$rep.log" 2>&1
fi
grep -q "don't know type\|No such file\|Cannot find\|not found" "$rep.log" &&
    { echo "LVS $cell: netgen could not read an input (see $rep.log)"; exit 1; }
if grep -q "has no elements and/or nodes" "$rep"; then
    # a cell without devices (tap, fill): netgen compares pins only; both sides must be empty
    # and the pin lists equivalent (a short between supplies merges pins and fails here)
    if grep -q "Cell pin lists are equivalent" "$rep" &&
        [ "$(grep -c 'contains 0 device instances' "$rep.log")" -ge 2 ]; then
        echo "LVS $cell: no devices on either side, pin lists equivalent"; exit 0
    fi
    echo "LVS $cell: device-less cell: pin lists differ or devices present"; exit 1
fi
if ! grep -q "Circuits match uniquely" "$rep"; then
    # (netgen may resolve a symmetric cell's devices by property value, then fail the pins: name
    # the property errors too)
    pe=""; grep -q "had property errors" "$rep" &&
        pe="; property errors: $(grep -m1 -A1 'had property errors' "$rep" | tail -1 | tr -s ' ')"
    fr=$(grep -m1 'Final result' "$rep" | sed 's/Final result: *//')
    echo "LVS $cell: $fr $(grep -m2 'no matching pin\|Mismatch' "$rep" | tr -s ' ' | tr '\n' ' ')$pe"
    exit 1
fi
if grep -q "Property errors were found" "$rep"; then
    echo "LVS $cell: property errors: $(grep -m3 -A2 'Property errors\|mismatch' "$rep" | tr '\n' ' ')"
    exit 1
fi
echo "LVS $cell: match uniquely, no property errors"
