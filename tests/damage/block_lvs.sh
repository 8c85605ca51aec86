#!/bin/bash
# the routed allcells block against a netlist in which one seeded instance's first input is moved
# to another signal net: the block LVS (netgen, extraction vs Verilog + CDL) must fail
source "$(dirname "$0")/common.sh"
R=$B/blocks/allcells
[ -s $R/allcells.lvs.spice ] || { fail allcells "no routed allcells block in $R"; exit; }
inst=$(pick $(grep -o '^ ovtac_hv__[a-z0-9_]* u_[a-z0-9_]*' $R/allcells.pwr.v | grep -v 'tie' | awk '{print $2}'))
python3 - $R/allcells.pwr.v $D/swapped.v $inst $RANDOM > $D/swap.txt <<'PY'
import re, sys
src, dst, inst, seed = sys.argv[1:]
s = open(src).read()
m = re.search(r'(\s%s\s*\()(.*?)(\);)' % re.escape(inst), s, re.S)
conns = re.findall(r'\.(\w+)\(([^)]*)\)', m.group(2))
p1, n1 = [(p, n) for p, n in conns if p not in ("VPWR", "VGND", "VPB", "VNB")][0]
nets = sorted(set(re.findall(r'\.\w+\(([^)]*)\)', s)) - {n1, "VPWR", "VGND", ""} - {n for p, n in conns})
n2 = nets[int(seed) % len(nets)]
body = m.group(2).replace(".%s(%s)" % (p1, n1), ".%s(%s)" % (p1, n2))
open(dst, "w").write(s[:m.start(2)] + body + s[m.end(2):])
print("%s: pin %s moved from %s to %s" % (inst, p1, n1, n2))
PY
msg=$(bash tests/lvs.sh $R/allcells.lvs.spice $B/lib/ovtac_hv.cdl allcells $D/lvs.txt $D/swapped.v 2>&1); rc=$?
if [ $rc != 0 ] && [[ "$msg" == *"LVS allcells: "* ]] && ! cmp -s $D/swapped.v $R/allcells.pwr.v; then
  pass allcells "$(cat $D/swap.txt): caught by block LVS: ${msg:0:110}"
else fail allcells "$(cat $D/swap.txt): block LVS said: $msg"; fi
