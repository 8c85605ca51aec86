#!/bin/bash
# blocks/spef.sh <blockdir> <top> <corner> : the SPEF a block's STA reads at a corner. blocks/block.sh
# writes <top>.magic.spef, its capacitance from Magic's flat R+C extraction of the routed block (the
# netlist the macro's ngspice figures come from; blocks/spef_magic.py, docs/wirecap.md), read at every
# corner as ngspice reads that one netlist at every corner. Without it (a block routed before), the
# OpenRCX SPEFs blocks/flow.tcl writes: the kit's maximum rules at ss (<top>.max.spef), the nominal ones
# elsewhere; OpenRCX sees none of the cells' geometry under the routes (docs/wirecap.md).
[ -s "$1/$2.magic.spef" ] && { echo "$1/$2.magic.spef"; exit 0; }
case $3 in ss_*) echo "$1/$2.max.spef";; *) echo "$1/$2.spef";; esac
