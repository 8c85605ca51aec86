#!/bin/bash
# signoff/lvs.sh <extracted.spice> <cdl> <cell> <report> [<verilog>]
# netgen LVS; passes only on "Circuits match uniquely" with no property errors and, for a cell, the
# schematic's .SUBCKT line listing the ports in the layout's order (the .subckt line of the
# extraction, from the cell's port indices): netgen matches ports by name, so a .SUBCKT line in
# another order would pass it while every netlist instantiating the cell by position crosses them.
# With <verilog> (a block), the schematic is that netlist over the cells' CDL; a block's ports are
# matched by name only (its layout has no port order of its own; its instances connect by name).
# netgen exits 0 even on property errors or unreadable files: parse the report.
ext=$1; cdl=$2; cell=$3; rep=$4; ver=$5
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$ext" "$cdl" "$setup" $ver; do [ -r "$f" ] || { echo "LVS $cell: cannot read $f"; exit 1; }; done
# the port list of ".subckt <cell>" in a SPICE file (".SUBCKT" any case, "+" continuation lines,
# parameters name=value dropped); nothing when the file has no such line
ports() {
    awk -v c="$2" '
        on && !/^[ \t]*\+/ { exit }
        on { sub(/^[ \t]*\+/, "") }
        !on && tolower($1) == ".subckt" && $2 == c { on = 1; $1 = ""; $2 = "" }
        on { for (i = 1; i <= NF; i++) if ($i !~ /=/ && toupper($i) != "PARAMS:") printf "%s ", $i }
    ' "$1"
}
# the port order: a cell's schematic .SUBCKT line against its layout's; prints the verdict's
# reason and returns 1 when they differ or either line is missing
port_order() {
    local lp sp
    lp=$(ports "$ext" "$cell"); sp=$(ports "$cdl" "$cell")
    [ -n "$lp" ] || { echo "no .subckt $cell line in the extraction $ext"; return 1; }
    [ -n "$sp" ] || { echo "no .SUBCKT $cell line in the schematic $cdl"; return 1; }
    [ "${lp,,}" = "${sp,,}" ] && return 0
    local -a l=($lp) s=($sp) d=(); local i
    for ((i = 0; i < ${#l[@]} || i < ${#s[@]}; i++)); do
        [ "${l[i],,}" = "${s[i],,}" ] || d+=($i)
    done
    if [ ${#d[@]} = 2 ] && [ "${l[d[0]],,}" = "${s[d[1]],,}" ] && [ "${l[d[1]],,}" = "${s[d[0]],,}" ]; then
        echo "port order differs: ports ${l[d[0]]} and ${l[d[1]]} swapped in the schematic's .SUBCKT line (positions $((d[0]+1)) and $((d[1]+1)); layout: ${l[*]})"
    else
        echo "port order differs: the schematic's .SUBCKT line has ${s[*]}, the layout ${l[*]} (first at position $((d[0]+1)): ${s[d[0]]:-nothing} for ${l[d[0]]:-nothing})"
    fi
    return 1
}
# both netlists read as SPICE (netgen guesses a format from the file's name and first line, and
# took a CDL file that starts with its .SUBCKT line for none)
{
    echo "set c1 [readnet spice {$ext}]"
    echo "set c2 [readnet spice {$cdl}]"
    [ -n "$ver" ] && echo "readnet verilog {$ver} \$c2"
    echo "lvs \"\$c1 $cell\" \"\$c2 $cell\" {$setup} {$rep}"
} > "$rep.tcl"
rm -f "$rep"   # (a report of an earlier run is never read as this one's)
# (the shell's word of a crash goes to the log too: stderr is the log's while netgen runs)
exec 3>&2 2>> "$rep.log.crash"
netgen -batch source "$rep.tcl" > "$rep.log" 2>&1; nrc=$?
exec 2>&3 3>&-
[ $nrc -ge 128 ] && { echo "LVS $cell: netgen crashed (signal $((nrc - 128))) (see $rep.log, $rep.log.crash)"; exit 1; }
rm -f "$rep.log.crash"
grep -q "don't know type\|No such file\|Cannot find\|not found" "$rep.log" &&
    { echo "LVS $cell: netgen could not read an input (see $rep.log)"; exit 1; }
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
