#!/bin/bash
# tests/rep_check.sh <magdir> <reference netlist> <cell> <workdir> [<pad>] : extract <cell>'s R+C
# netlist again (gen/extract.sh) from another working directory, under another environment (a
# variable <pad> characters long, default SEED_REP_PAD of tests/seeds.sh) and another path, and compare it byte for byte with <reference netlist> (the one
# the Liberty was characterized on). Prints "PASS <why>" or "FAIL <why>".
mag=$(readlink -f "$1"); ref=$2; c=$3; w=$4
here=$(cd "$(dirname "$0")/.." && pwd)
source "$here/tests/seeds.sh"; n=${5:-$SEED_REP_PAD}
rm -rf "$w"; mkdir -p "$w/m"
cp "$mag/$c.mag" "$w/m/" || { echo "FAIL no layout $mag/$c.mag"; exit 0; }
pad=$(head -c $n /dev/zero | tr '\0' x)
(cd "$w" && env OVTAC_PAD=$pad bash "$here/gen/extract.sh" m out rc $c > extract.log 2>&1)
if [ ! -s "$w/out/$c.rc.spice" ]; then echo "FAIL the extraction wrote nothing (see $w/extract.log)"
elif cmp -s "$w/out/$c.rc.spice" "$ref"; then echo "PASS R+C netlist identical under another environment and path"
else echo "FAIL R+C netlist differs from $ref under another environment: $(diff "$w/out/$c.rc.spice" "$ref" 2>&1 | head -3 | tr '\n' ' ')"; fi
