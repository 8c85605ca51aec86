#!/bin/bash
# gen/hvl_gds.sh : the kit's sky130_fd_sc_hvl GDS files (XOR check, make compare), one per line.
# From the PDK when it holds the library, else from $SHARED/reference/hvl/gds (SHARED defaults to
# ../shared); neither: one ERROR line on stderr, exit 1.
p=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hvl/gds
s=${SHARED:-../shared}/reference/hvl/gds
for d in "$p" "$s"; do ls "$d"/*.gds 2>/dev/null && exit 0; done
echo "ERROR: the kit's sky130_fd_sc_hvl GDS is neither in $p nor in $s: install sky130_fd_sc_hvl in the PDK, or set SHARED=<folder holding reference/hvl/gds>" >&2
exit 1
