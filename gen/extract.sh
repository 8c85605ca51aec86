#!/bin/bash
# gen/extract.sh <magdir> <outdir> <mode> <cells...>: Magic extraction (gen/extract.tcl, modes lvs,
# pex, rc) of <magdir>/<cell>.mag into <outdir>/<cell>.<mode>.spice.
# Magic's extraction (extresist most of all) visits nodes in an order that follows heap addresses,
# and those follow everything the process allocated first: its environment, its arguments, its
# working directory. The same cell gave capacitances that differ in the last digit under two
# environments (then the Liberty differed on another machine). So Magic runs here with a fixed
# environment, in a new directory whose name has a fixed length, with relative arguments only, and
# with address-space randomization off.
set -e
[ $# -ge 4 ] || { echo "ERROR: usage: gen/extract.sh <magdir> <outdir> <lvs|pex|rc> <cells...>" >&2; exit 2; }
magdir=$1; outdir=$2; mode=$3; shift 3
case $mode in lvs|pex|rc) ;; *) echo "ERROR: unknown extraction mode '$mode' (lvs, pex or rc)" >&2; exit 2;; esac
here=$(cd "$(dirname "$0")" && pwd)
magic=$(command -v magic) || { echo "ERROR: tool 'magic' not on PATH" >&2; exit 1; }
rc=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/magic/${PDK:-sky130A}.magicrc
d=$(mktemp -d /tmp/ovtac_ext.XXXXXXXX)
trap 'rm -rf "$d"' EXIT
cp "$here/extract.tcl" "$d/"
for c; do
  [ -r "$magdir/$c.mag" ] || { echo "ERROR: no layout $magdir/$c.mag (make $magdir/$c.mag)" >&2; exit 1; }
  cp "$magdir/$c.mag" "$d/"
done
# one Magic process a cell (a cell extracted after another sees another heap)
mkdir -p "$outdir"
for c; do
  (cd "$d" && env -i HOME="$d" PATH="$(dirname "$magic"):/usr/bin:/bin" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK="${PDK:-sky130A}" \
     setarch "$(uname -m)" -R magic -dnull -noconsole -rcfile "$rc" extract.tcl $mode $c)
  [ -s "$d/$c.$mode.spice" ] || { echo "ERROR: extraction ($mode) of $c wrote nothing" >&2; exit 1; }
  mv -f "$d/$c.$mode.spice" "$outdir/$c.$mode.spice.tmp"
  mv -f "$outdir/$c.$mode.spice.tmp" "$outdir/$c.$mode.spice"
done
