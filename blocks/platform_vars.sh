#!/bin/bash
# bash blocks/platform_vars.sh — the platform's exported variables as make reads
# platform/ovtac_hv/config.mk, one "export NAME='value'" line each (paths absolute), for eval.
# Read by blocks/block.sh (the flow's views and corners) and signoff/block_judge.sh (the corners it
# expects in a block's report). Exit 1 when make cannot read the file.
pc=$(cd "$(dirname "$0")/.." && pwd)/platform/ovtac_hv/config.mk
env -u MAKEFLAGS -u MAKELEVEL make -s --no-print-directory -f "$pc" -f - \
    OVTAC_VARS="$(sed -n 's/^export  *\([A-Z][A-Z0-9_]*\).*/\1/p' "$pc")" <<'MK'
$(foreach v,$(OVTAC_VARS),$(info export $v='$($v)'))
all: ;@:
MK
