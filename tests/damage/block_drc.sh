#!/bin/bash
# the routed allcells GDS with one met1 rectangle added 0.07 um beside a seeded cell's VGND rail
# (m1.2 asks 0.14): the kit KLayout deck on the merged GDS must report m1.2
source "$(dirname "$0")/common.sh"
R=$B/blocks/allcells
[ -s $R/allcells.gds ] || { fail allcells "no routed allcells GDS in $R"; exit; }
inst=$(pick $(awk '/^COMPONENTS/,/^END COMPONENTS/' $R/allcells.def | grep -o '^ *- u_[a-z0-9_]*' | awk '{print $2}'))
cat > $D/cut.rb <<'RB'
ly = RBA::Layout.new; ly.read($src)
dbu = ly.dbu
loc = File.read($def)[/^ *- #{$inst} \S+ .*?\( (\d+) (\d+) \) (\w+)/]
x, y, o = $1.to_i / 1000.0, $2.to_i / 1000.0, $3
# VGND rail: met1 0.24 either side of the row's lower edge (N) or upper edge (FS)
ry = (o == "N") ? y + 0.24 : y + 4.07 - 0.24 - 0.14
ry = (o == "N") ? ry + 0.07 : ry - 0.07
top = ly.top_cell
top.shapes(ly.layer(68, 20)).insert(RBA::DBox.new(x + 0.60, ry, x + 0.74, ry + 0.14))
ly.write($out)
puts "#{$inst} at #{x},#{y} #{o}: met1 0.14 x 0.14 at y #{ry.round(3)}"
RB
klayout -b -r $D/cut.rb -rd src=$R/allcells.gds -rd out=$D/cut.gds -rd def=$R/allcells.def -rd inst=$inst > $D/cut.txt 2>&1
msg=$(bash tests/klayout_drc.sh $D/cut.gds allcells $D/drc.lyrdb 2>&1); rc=$?
if [ $rc != 0 ] && [[ "$msg" == *"m1.2"* ]]; then pass allcells "$(cat $D/cut.txt): caught by the kit KLayout deck on the merged GDS: $msg"
else fail allcells "$(cat $D/cut.txt): KLayout deck said: $msg"; fi
