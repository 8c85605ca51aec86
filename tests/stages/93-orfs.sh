#!/bin/bash
# stage: ORFS (orfs_add4 RTL to GDS, DRC, LVS)
# The platform in OpenROAD-flow-scripts as shipped: RTL to GDS, then DRC and LVS of ORFS's final GDS
# (tests/orfs.sh).
source "$(dirname "$0")/common.sh"
bash tests/orfs.sh $B $T/orfs >> $RES 2> $T/log/orfs.log
exit 0
