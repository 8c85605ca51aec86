# klayout -b -r blocks/merge_gds.py -rd in_def=<routed.def> -rd top=<module> -rd lefs="<tech lef> <cell lef>"
#         -rd gdsdir=<cell GDS folder> -rd layermap=<LEF/DEF layer map> -rd out=<top.gds>
# The block's GDS as OpenROAD-flow-scripts streams it: KLayout reads the routed DEF over the LEFs
# (wires, vias and pins on the kit's layers through its LEF/DEF map), then every placed cell's
# layout is its own GDS, as Magic wrote it. Nothing is added in the parent: Magic's own GDS writer
# does add shapes there (it re-derives HVNTM across cells; where a cell sits over a tap of the next
# row its bridge stopped 0.205 um short of the neighbour's HVNTM, an hvntm.2 notch), while every
# cell's HVNTM runs to its edges by itself (mask hints). A placed cell without a GDS stops the merge.
import pya, os, sys, glob
opt = pya.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = layermap
cfg.read_lef_with_def = False
cfg.lef_files = lefs.split()
ly = pya.Layout()
ly.read(in_def, opt)
topc = ly.cell(top)
if topc is None:
    print("ERROR: no cell %s in %s" % (top, in_def)); sys.exit(1)
# the LEF abstracts of the cells are replaced by their GDS (KLayout names its via cells VIA_*)
for c in ly.each_cell():
    if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA"):
        c.clear()
for f in sorted(glob.glob(os.path.join(gdsdir, "*.gds"))):
    ly.read(f)
res = pya.Layout(); res.dbu = ly.dbu
res.create_cell(top).copy_tree(topc)
bad = [c.name for c in res.each_cell() if c.is_empty()]
if bad:
    print("ERROR: placed cells without a GDS in %s: %s" % (gdsdir, " ".join(sorted(bad)))); sys.exit(1)
res.write(out + ".tmp.gds")
os.replace(out + ".tmp.gds", out)
print("merged %s: %d cells" % (out, res.cells()))
