#!/bin/bash
# blocks/spef.sh <blockdir> <top> <corner> : the SPEF a block's STA reads at a corner (blocks/flow.tcl
# writes both): the kit's maximum OpenRCX rules at ss (<top>.max.spef), the nominal ones elsewhere
case $3 in ss_*) echo "$1/$2.max.spef";; *) echo "$1/$2.spef";; esac
