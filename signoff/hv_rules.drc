# signoff/hv_rules.drc — thick-oxide rules of the SKY130 periphery rules that none of Magic drc(full),
# sky130A_mr.drc and sky130A.lydrc checks at the foundry value (docs/drc_coverage.md):
#   hvntm.3   n+ diff inside HVI enclosed by HVNTM >= 0.185 (lydrc's "hvntm.3" tests p+ diff)
#   hvntm.5   p+ diff inside HVI to HVNTM >= 0.185, no overlap (lydrc: p+ diff outside HVI only)
#   hvntm.6a  p+ tap to HVNTM >= 0.185, no overlap (lydrc: p+ tap outside HVI only)
#   hvntm.10  HVNTM must overlap HVI
#   hvi.5     HVI to a low-voltage n-well (n-well outside HVI) >= 0.70 (no deck checks it)
# klayout -b -r signoff/hv_rules.drc -rd input=ABS.gds -rd report=ABS.lyrdb
source($input)
report("OVTAC thick-oxide rules no kit deck checks", $report)
flat
diff  = input(65, 20)
tap   = input(65, 44)
nwell = input(64, 20)
hvi   = input(75, 20)
hvntm = input(125, 20)
nsdm  = input(93, 44)
psdm  = input(94, 20)
nd = diff.and(nsdm).and(hvi).not(nwell)
pd = diff.and(psdm).and(hvi)
pt = tap.and(psdm)
nd.not(hvntm).output("hvntm.3", "hvntm.3 : n+ diff inside hvi not covered by hvntm")
hvntm.enclosing(nd, 0.185, euclidian).output("hvntm.3", "hvntm.3 : min. hvntm enclosure of n+ diff inside hvi : 0.185um")
hvntm.and(pd).output("hvntm.5", "hvntm.5 : hvntm overlaps p+ diff")
hvntm.separation(pd, 0.185, euclidian).output("hvntm.5", "hvntm.5 : min. hvntm spacing to p+ diff : 0.185um")
hvntm.and(pt).output("hvntm.6a", "hvntm.6a : hvntm overlaps p+ tap")
hvntm.separation(pt, 0.185, euclidian).output("hvntm.6a", "hvntm.6a : min. hvntm spacing to p+ tap : 0.185um")
hvntm.not(hvi).output("hvntm.10", "hvntm.10 : hvntm outside hvi")
hvi.separation(nwell.not_interacting(hvi), 0.7, euclidian).output("hvi.5", "hvi.5 : min. hvi spacing to LV nwell : 0.7um")
