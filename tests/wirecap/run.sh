#!/bin/bash
# tests/wirecap/run.sh <workdir> [case...] — the wire-capacitance cases of docs/wirecap.md (issue 23):
# each DEF that tests/cases/wirecap/cases.py writes (into <workdir>/defs; DEF files are not committed) extracted by Magic as macro/rc_extract.tcl does (flattened, extract do
# resistance, extresist, ext2spice cthresh 0: magic_rc), the same without extresist (magic_c) and by OpenRCX as blocks/flow.tcl does (the kit's
# nom/max calibre rules, and the nom magic rules for comparison), one folder per case; prints one line
# per case, net and extractor: "WC <case> <net> <extractor> total <fF> ground <fF> coupling <fF>".
# Needs build/gds (make). At most 3 cases at once.
set -o pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:?give a work folder}; shift
mkdir -p "$work"; work=$(cd "$work" && pwd)
python3 $root/tests/cases/wirecap/cases.py $work/defs > /dev/null || exit 1
cases=${*:-$(cd $work/defs && ls *.def | sed 's/\.def$//')}
MAGIC=${MAGIC:-"setarch $(uname -m) -R magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"}
RULES=$PDK_ROOT/$PDK/libs.tech/openlane/rules.openrcx.$PDK
one() {
  local c=$1 d=$work/$1
  mkdir -p $d
  (cd $d && $MAGIC $root/macro/rc_extract.tcl $work/defs/$c.def $c $root/build/gds \
     $root/lib/ovtac_hv_tech.tlef $d/$c.rc.spice > magic.log 2>&1)
  mkdir -p $d/c
  (cd $d/c && $MAGIC $root/tests/wirecap/c_extract.tcl $work/defs/$c.def $c $root/build/gds \
     $root/lib/ovtac_hv_tech.tlef $d/$c.c.spice > magic.log 2>&1)
  for r in nom.calibre max.calibre nom.magic; do
    WC_TLEF=$root/lib/ovtac_hv_tech.tlef WC_LEF=$root/lib/ovtac_hv.lef WC_DEF=$work/defs/$c.def \
      WC_RULES=$RULES.$r WC_SPEF=$d/$c.$r.spef openroad -exit -no_init $root/tests/wirecap/rcx.tcl > $d/rcx.$r.log 2>&1
  done
}
n=0
for c in $cases; do one $c & n=$((n+1)); [ $((n % 3)) = 0 ] && wait; done; wait
for c in $cases; do
  d=$work/$c; nets=$(sed -n 's/^ *- \(w[0-9]*\) ( PIN.*/\1/p' $work/defs/$c.def)
  [ -s $d/$c.rc.spice ] || { echo "ERROR: Magic extraction of $c failed (see $d/magic.log)"; continue; }
  python3 $root/blocks/netcap.py magic $d/$c.rc.spice $nets \
    | awk -v c=$c '{printf "WC %s %s magic_rc total %s ground %s coupling %.3f (supply %s signal %s internal %s)\n", c, $1, $3, $5, $7+$9+$11, $7, $9, $11}'
  python3 $root/blocks/netcap.py magic $d/$c.c.spice $nets \
    | awk -v c=$c '{printf "WC %s %s magic_c total %s ground %s coupling %.3f (supply %s signal %s internal %s)\n", c, $1, $3, $5, $7+$9+$11, $7, $9, $11}'
  for r in nom.calibre max.calibre nom.magic; do
    python3 $root/blocks/netcap.py spef $d/$c.$r.spef $nets \
      | awk -v c=$c -v r=$r '{printf "WC %s %s rcx_%s total %s ground %s coupling %s\n", c, $1, r, $3, $5, $7}'
  done
done
