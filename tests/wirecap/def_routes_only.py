#!/usr/bin/env python3
"""def_routes_only.py <in.def> <out.def> [keep_special]: the routed DEF without its cells (COMPONENTS emptied, every
(instance pin) connection dropped from NETS; the signal routes, vias and IO pins kept, the supply
SPECIALNETS dropped unless keep_special), so that an extractor sees the routes alone (docs/wirecap.md)."""
import re, sys
src, dst = sys.argv[1:3]
keep_special = len(sys.argv) > 3 and sys.argv[3] == "keep_special"
txt = open(src).read()
txt = re.sub(r"COMPONENTS \d+ ;.*?END COMPONENTS\n", "COMPONENTS 0 ;\nEND COMPONENTS\n", txt, flags=re.S)
if not keep_special:
    txt = re.sub(r"SPECIALNETS \d+ ;.*?END SPECIALNETS\n", "", txt, flags=re.S)
def strip_conns(m):
    body = m.group(0)
    # a connection is "( <name> <pin> )" whose first token is not a number or '*'; PIN connections kept
    return re.sub(r"\(\s*(?!PIN\b)([A-Za-z_\\][^\s()]*)\s+([^\s()]+)\s*\)", "", body)
txt = re.sub(r"\nNETS \d+ ;.*?END NETS\n", strip_conns, txt, flags=re.S)
open(dst, "w").write(txt)
