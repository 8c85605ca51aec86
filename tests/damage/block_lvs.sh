#!/bin/bash
# an instance's input on the wrong net, item <block>[:<instance>[:<net>]]: in a copy of the block's
# netlist with supplies, the instance's first signal input (the cell LEF's order) moved to another
# signal net; block LVS (signoff/lvs.sh: the block's Magic extraction against that netlist over the
# cells' CDL), which matched on the real netlist, must fail. Without args: the first instance in
# sorted name order that has a signal input, and the first signal net in sorted order that is on
# none of its pins
source "$(dirname "$0")/common.sh"
source "$(dirname "$0")/blocks.sh"
for it in "${ITEMS[@]}"; do
  item "$it"
  block $DES "BPWR BEXT" || continue
  python3 - $BPWR $D/$DES.pwr.v $SLEF "$A1" "$A2" > $D/move.txt 2>&1 <<'PY'
# deliberate test bug (tests/damage/block_lvs.sh), applied to a copy of the netlist only: one
# instance's first signal input moved to another signal net
import re, sys
src, dst, lef, inst, net = sys.argv[1:]
s = open(src).read()
ins = {}
for m in re.finditer(r'^MACRO (\S+)\n(.*?)^END \1', open(lef).read(), re.M | re.S):
    ins[m.group(1)] = [p.group(1) for p in re.finditer(r'^\s*PIN (\S+)\n(.*?)^\s*END \1', m.group(2), re.M | re.S)
                       if re.search(r'DIRECTION INPUT ;', p.group(2)) and re.search(r'USE SIGNAL ;', p.group(2))]
# an instance: <cell> <name> ( .<pin>(<net>), ... ); a net an identifier or an escaped one (ends in a blank)
conn = re.compile(r'\.(\w+)\(\s*(\\\S+ |[^()\s]*)\s*\)')
insts = [(m.group(2), m.group(1), m) for m in re.finditer(r'^\s*(ovtac_hv__\w+)\s+(\\\S+ |\S+)\s*\((.*?)\)\s*;', s, re.M | re.S)]
pins = {n.strip(): dict((p, v.strip()) for p, v in conn.findall(m.group(3))) for n, c, m in insts}
supply = {v for n, c, m in insts for p, v in conn.findall(m.group(3)) if p in ("VPWR", "VGND", "VPB", "VNB")}
signal = {v.strip() for n, c, m in insts for p, v in conn.findall(m.group(3))} - {v.strip() for v in supply} - {""}
signal = {v for v in signal if "'" not in v}
cand = sorted((n.strip(), c, m) for n, c, m in insts if [p for p in ins.get(c, []) if pins[n.strip()].get(p)])
if inst: cand = [x for x in cand if x[0] in (inst, "\\" + inst)]
if not cand: print("NONE: %s" % ("no instance %s with a signal input" % inst if inst else "no instance with a signal input")); sys.exit(0)
name, cell, m = cand[0]
p1 = [p for p in ins[cell] if pins[name].get(p)][0]
n1 = pins[name][p1]
others = sorted(signal - set(pins[name].values()))
if net: others = [v for v in others if v in (net, "\\" + net)]
if not others: print("NONE: %s" % ("%s is no signal net off the pins of %s" % (net, name) if net else "no other signal net")); sys.exit(0)
n2 = others[0]
body, k = re.subn(r'\.%s\(\s*%s\s*\)' % (p1, re.escape(n1)), lambda _: ".%s(%s)" % (p1, n2 + " " if n2.startswith("\\") else n2), m.group(3), count=1)
if k != 1: print("NONE: pin %s of %s not found in its connections" % (p1, name)); sys.exit(0)
open(dst, "w").write(s[:m.start(3)] + body + s[m.end(3):])
print("MOVED %s (%s): input %s moved from net %s to net %s" % (name, cell, p1, n1, n2))
PY
  mv=$(grep -m1 '^MOVED ' $D/move.txt); mv=${mv#MOVED }
  if [ -z "$mv" ] || cmp -s $D/$DES.pwr.v $BPWR; then fail $DES "no pin moved: $(sed -n 's/^NONE: //p' $D/move.txt | grep -m1 . || tail -2 $D/move.txt | tr '\n' ' ')"; continue; fi
  # (netgen runs in the item's folder, on names without it: a net named in the item, b[1], puts
  # brackets in the folder's name, which netgen's Tcl would read as a command)
  ext=$(readlink -f $BEXT)
  msg=$(cd $D && bash $OLDPWD/signoff/lvs.sh $ext $CDL $DES lvs.rpt $DES.pwr.v 2>&1); rc=$?
  if [ $BLVSOK = 1 ] && [ $rc != 0 ] && [[ "$msg" == "LVS $DES: "* ]] && [[ "$msg" != *"cannot read"* ]] && [[ "$msg" != *"could not read"* ]]; then
    pass $DES "$mv: block LVS matched on the real netlist and fails on the copy: ${msg:0:140}"
  elif [ $BLVSOK != 1 ]; then fail $DES "$mv: the block's own LVS did not match on the real netlist, so this failure proves nothing: ${msg:0:140}"
  else fail $DES "$mv: block LVS on the copy said: $msg"; fi
done
