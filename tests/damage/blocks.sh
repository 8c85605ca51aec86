# tests/damage/blocks.sh — sourced by the block damage cases (block_drc, block_lvs, tap_sparse) after
# common.sh: where a block's results are in a make test run.
#   ORFS's block orfs_add4 (tests/orfs.sh): its final GDS and DEF in
#     <testdir>/orfs/work/results/ovtac_hv/orfs_add4/base/6_final.{gds,def}, the Magic extraction of
#     that GDS, its drc(full) report, the netlist written from its database with supplies and
#     netgen's report in <testdir>/orfs/chk/ (orfs_add4.lvs.spice, magic_drc.rpt, orfs_add4.pwr.v,
#     lvs.rpt)
#   any other block, of make block or make macro (blocks/block.sh; make test builds allcells,
#     allcells_x6, add4, rca4, rca8, rca4_x2): <build>/blocks/<name>/<name>.{gds,def,pwr.v,lvs.spice},
#     its checks in report.txt (judged by signoff/block_judge.sh) and magic_drc.rpt
# The platform's views (platform/ovtac_hv/config.mk) are the committed ones in lib/ (absolute paths:
# KLayout reads the LEFs of a DEF relative to the DEF's folder).
TLEF=$PWD/lib/ovtac_hv_tech.tlef; SLEF=$PWD/lib/ovtac_hv.lef; CDL=$PWD/lib/ovtac_hv.cdl
LMAP=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map
# block <design> <need>: sets BG (merged GDS), BDEF, BPWR (netlist with supplies), BEXT (Magic
# extraction for LVS), BMDRC (the block's own Magic drc(full) report on BG) and BLVSOK (1 when the
# block's own LVS of BEXT against BPWR matched, as its flow reported it); returns 1 (after printing
# this item's FAIL line) when a file of <need> (the names of the variables the case reads) is
# missing or empty
block() {
  local d=$1 need=$2 v miss=""
  BG=; BDEF=; BPWR=; BEXT=; BMDRC=; BLVSOK=0
  case $d in
    orfs_add4)
      local r=$T/orfs/work/results/ovtac_hv/$d/base c=$T/orfs/chk
      BG=$r/6_final.gds; BDEF=$r/6_final.def; BPWR=$c/$d.pwr.v; BEXT=$c/$d.lvs.spice; BMDRC=$c/magic_drc.rpt
      grep -q "Circuits match uniquely" $c/lvs.rpt 2>/dev/null &&
        ! grep -q "Property errors were found" $c/lvs.rpt && BLVSOK=1;;
    *)
      local r=$B/blocks/$d
      BG=$r/$d.gds; BDEF=$r/$d.def; BPWR=$r/$d.pwr.v; BEXT=$r/$d.lvs.spice; BMDRC=$r/magic_drc.rpt
      [ -s $r/report.txt ] && bash signoff/block_judge.sh $r/report.txt | grep -q '^lvs|PASS|' && BLVSOK=1;;
  esac
  for v in $need; do [ -s "${!v}" ] || miss+=" ${!v}"; done
  [ -z "$miss" ] || { fail "$d" "the block's results are missing:$miss"; return 1; }
}
