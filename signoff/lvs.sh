#!/bin/bash
# signoff/lvs.sh <extracted.spice> <cdl> <cell> <report> [<verilog>]
# netgen LVS; passes only on "Circuits match uniquely" with no property errors and, for a cell, the
# schematic's .SUBCKT line listing the ports in the layout's order (the .subckt line of the
# extraction, from the cell's port indices), each as netgen read it: netgen matches ports by name,
# so a .SUBCKT line in another order would pass it while every netlist instantiating the cell by
# position crosses them.
# With <verilog> (a block), the schematic is that netlist over the cells' CDL; a block's ports are
# matched by name only (its layout has no port order of its own; its instances connect by name).
# netgen exits 0 even on property errors or unreadable files: parse the report.
ext=$1; cdl=$2; cell=$3; rep=$4; ver=$5
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$ext" "$cdl" "$setup" $ver; do [ -r "$f" ] || { echo "LVS $cell: cannot read $f"; exit 1; }; done
# the port order: a cell's schematic .SUBCKT line against its layout's, each as netgen read it (its
# "ports" command, before lvs may reorder the pin lists; the lines between a "OV_PORTS <side>" mark
# and netgen's "Cell <cell> contains <n> ports.", the name in any case); prints the verdict's reason and returns 1 when
# they differ or either list cannot be read
side_ports() {
    awk -v m="OV_PORTS $1" -v c="$cell" '
        $0 == m {on = 1; n = 0; next}
        on && tolower($0) == tolower("Cell " c " contains " n " ports.") {print s; ok = 1; exit}
        on && /^Cell .* contains [0-9]+ ports\.$/ {exit}
        on && NF == 1 {s = s (n++ ? " " : "") $1; next}
        on {exit}
        END {exit !ok}' "$rep.log"
}
port_order() {
    local lp sp
    lp=$(side_ports layout) || { echo "netgen gave no port list of $cell in the layout $ext (see $rep.log)"; return 1; }
    sp=$(side_ports schematic) || { echo "netgen gave no port list of $cell in the schematic $cdl (see $rep.log)"; return 1; }
    [ "${lp,,}" = "${sp,,}" ] && return 0
    local -a l s d=(); local i
    read -ra l <<< "$lp"; read -ra s <<< "$sp"
    for ((i = 0; i < ${#l[@]} || i < ${#s[@]}; i++)); do
        [ "${l[i],,}" = "${s[i],,}" ] || d+=($i)
    done
    if [ ${#d[@]} = 2 ] && [ "${l[d[0]],,}" = "${s[d[1]],,}" ] && [ "${l[d[1]],,}" = "${s[d[0]],,}" ]; then
        echo "port order differs between the schematic's .SUBCKT line and the layout's: ports ${l[d[0]]} and ${l[d[1]]} swapped (positions $((d[0]+1)) and $((d[1]+1)); layout: ${l[*]})"
    else
        echo "port order differs between the schematic's .SUBCKT line (${s[*]}) and the layout's (${l[*]}): first at position $((d[0]+1)), ${s[d[0]]:-nothing} against ${l[d[0]]:-nothing}"
    fi
    return 1
}
# both netlists read as SPICE (netgen guesses a format from the file's name and first line, and
# took a CDL file that starts with its .SUBCKT line for none)
{
    echo "set c1 [readnet spice {$ext}]"
    echo "set c2 [readnet spice {$cdl}]"
    if [ -n "$ver" ]; then echo "readnet verilog {$ver} \$c2"
    else
        echo "puts {OV_PORTS layout}; catch {ports \"\$c1 $cell\"}"
        echo "puts {OV_PORTS schematic}; catch {ports \"\$c2 $cell\"}"
    fi
    echo "lvs \"\$c1 $cell\" \"\$c2 $cell\" {$setup} {$rep}"
} > "$rep.tcl"
rm -f "$rep"   # (a report of an earlier run is never read as this one's)
# (the shell's word of a crash goes to a file beside the log: stderr is that file's while netgen runs)
exec 3>&2 2> "$rep.log.crash"
netgen -batch source "$rep.tcl" > "$rep.log" 2>&1 3>&-; nrc=$?
exec 2>&3 3>&-
[ $nrc = 127 ] && { echo "LVS $cell: netgen not found or not runnable (see $rep.log)"; exit 1; }
[ $nrc -ge 128 ] && { echo "LVS $cell: netgen crashed (signal $((nrc - 128))) (see $rep.log, $rep.log.crash)"; exit 1; }
rm -f "$rep.log.crash"
grep -q "don't know type\|No such file\|No file\|Cannot find\|not found" "$rep.log" &&
    { echo "LVS $cell: netgen could not read an input (see $rep.log)"; exit 1; }
# a cell defined twice: netgen keeps the last definition and says so in its log only
dup=$(grep -m1 "^Duplicate cell" "$rep.log") && { echo "LVS $cell: netgen read a cell twice: $dup (see $rep.log)"; exit 1; }
# (a cell missing from a netlist stops netgen's lvs with a Tcl error before it writes a report)
[ -s "$rep" ] || { echo "LVS $cell: netgen wrote no report: $(grep -m1 -v '^Netgen\|^Warning\|^Reading\|^Call to\|^Creating' "$rep.log" | cut -c1-150) (see $rep.log)"; exit 1; }
if grep -q "has no elements and/or nodes" "$rep"; then
    # a cell without devices (tap, fill): netgen compares pins only; both sides must be empty
    # and the pin lists equivalent (a short between supplies merges pins and fails here)
    if grep -q "Cell pin lists are equivalent" "$rep" &&
        [ "$(grep -c 'contains 0 device instances' "$rep.log")" -ge 2 ]; then
        po=$(port_order) || { echo "LVS $cell: FAIL: $po"; exit 1; }
        echo "LVS $cell: no devices on either side, pin lists equivalent, ports in the layout's order"; exit 0
    fi
    echo "LVS $cell: device-less cell: pin lists differ or devices present"; exit 1
fi
# netgen lists each device pair and property after "... with property errors." (a property
# differs when |a - b| exceeds the setup's tolerance times the mean of a and b)
pd=$(awk '/with property errors\./ {on = 1; next} on && /^(Subcircuit|Cell) pin/ {on = 0}
          on && NF {gsub(/[ \t]+/, " "); printf "%s ", $0}' "$rep")
if ! grep -q "Circuits match uniquely" "$rep"; then
    # (netgen may resolve a symmetric cell's devices by property value, then fail the pins: name
    # the property errors too)
    pe=""; grep -q "had property errors" "$rep" && pe="; property errors: ${pd:-(see $rep)}"
    fr=$(grep -m1 'Final result' "$rep" | sed 's/Final result: *//')
    echo "LVS $cell: $fr $(grep -m2 'no matching pin\|Mismatch' "$rep" | tr -s ' ' | tr '\n' ' ')$pe"
    exit 1
fi
if grep -q "Property errors were found" "$rep"; then
    echo "LVS $cell: property errors: ${pd:-(see $rep)}"
    exit 1
fi
if [ -z "$ver" ]; then
    po=$(port_order) || { echo "LVS $cell: FAIL: $po"; exit 1; }
    echo "LVS $cell: match uniquely, no property errors, ports in the layout's order"
else echo "LVS $cell: match uniquely, no property errors"; fi
