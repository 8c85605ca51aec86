#!/bin/bash
# signoff/hv_rules.sh <gds> <report.lyrdb> : signoff/hv_rules.drc on a GDS; prints "<n> markers: ..."
# and writes <report>.markers ("rule x y" per marker); exit 1 on any marker or when it did not run
gds=$(readlink -f "$1"); rep=$(readlink -f "$(dirname "$2")")/$(basename "$2")
rm -f "$rep"
klayout -b -r "$(dirname "$0")/hv_rules.drc" -rd input="$gds" -rd report="$rep" > "$rep.log" 2>&1
[ -s "$rep" ] || { echo "signoff/hv_rules.drc produced no report (see $rep.log)"; exit 1; }
python3 "$(dirname "$0")/lyrdb_markers.py" "$rep"
