#!/bin/bash
# blocks/spef.sh <blockdir> <top> <corner> : the SPEF a block's STA reads at a corner: <top>.magic.spef,
# which blocks/block.sh writes with its capacitance from Magic's flat R+C extraction of the routed block
# (the netlist the macro's ngspice figures come from; blocks/spef_magic.py, docs/wirecap.md), read at
# every corner as ngspice reads that one netlist at every corner. OpenRCX's SPEFs (<top>.spef,
# <top>.max.spef) are still written but not read: OpenRCX sees none of the cells' geometry under the
# routes (docs/wirecap.md). No fallback: a block without it (routed before) has its STA fail on the
# missing file; route it again.
echo "$1/$2.magic.spef"
