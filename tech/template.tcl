# OVTAC template: the one table of fixed numbers (µm unless stated).
# Every other file reads these values; docs/template.md is generated from this table.
# Columns: key value unit meaning
set ::TPL_TABLE {
    lib          ovtac_hv   -   "library name; cells are <lib>__<cell>_<drive>"
    site_name    ovtac_hv_site -  "the library's own SITE (CORE, symmetry Y)"
    site_w       0.48   um  "site width = li1/met2 vertical track pitch"
    cell_h       4.07   um  "cell height = 11 x met1 pitch"
    m1_pitch     0.37   um  "met1 horizontal track pitch"
    m1_offset    0.185  um  "first met1 track above the cell's lower edge"
    li_pitch     0.48   um  "li1 vertical track pitch"
    li_offset    0.24   um  "first li1 track right of the cell's left edge"
    rail_w       0.48   um  "met1 rail width, centred on the cell's lower (VGND) and upper (VPWR) edge"
    li_rail_w    0.22   um  "li1 rail width under the met1 rail, centred on the edge"
    mcon_step    0.48   um  "rail mcon pitch (one mcon per site, at li1 track x)"
    ndiff_y0     0.30   um  "mvndiff lower edge (nfet W counted from here)"
    wn           0.75   um  "nfet finger width (X1 finger)"
    pdiff_y1     3.31   um  "mvpdiff upper edge (lower edge = pdiff_y1 - wp, >= nwell_y0 + 0.33: hvdifftap.17)"
    wp           1.50   um  "pfet finger width (X1 finger)"
    nwell_y0     1.48   um  "n-well lower edge, >= ndiff top + 0.43 (hvdifftap.18/.24); n-well runs to the upper cell edge (shared with the flipped row)"
    sdm_y        1.48   um  "NSDM (below) / PSDM (above) edge in logic cells (at the n-well edge); mask hints run to the cell edges"
    tap_psdm_y1  1.10   um  "tap cell: PSDM upper edge (>= 0.38 below sdm_y: nsdm.1/psdm.1 across the abutment)"
    tap_nsdm_y0  1.86   um  "tap cell: NSDM lower edge (>= 0.38 above sdm_y)"
    sdm_band     0.38   um  "every cell, the tap too, has NSDM in its lowest and PSDM in its highest band of this height (nsdm.2/psdm.2), so rows offset by any number of sites meet implant to like implant"
    hvntm_y1     1.235  um  "HVNTM mask-hint upper edge (ndiff top + 0.185)"
    wn_hold      0.42   um  "nfet width of the state-holding (Q-gated) devices of C-elements"
    wp_hold      0.42   um  "pfet width of the state-holding (Q-gated) devices of C-elements"
    wn_in        0.48   um  "nfet width of buf_2's input stage (input capacitance within 1.2x the kit's)"
    wp_in        0.96   um  "pfet width of buf_2's input stage"
    wn_nor       0.42   um  "nfet width of OR2's NOR2 stage (input capacitance within 1.2x the kit's)"
    wp_nor       0.62   um  "pfet width of OR2's NOR2 stage"
    wn_rst       0.42   um  "nfet width of EOFA's int3 NAND (its sums reset later than its carries: the macro's relative-timing margin)"
    wp_rst       1.50   um  "pfet width of EOFA's int3 NAND (full: the forward path unchanged)"
    col_jog      0.34   um  "source/drain column where the diffusion steps between gates of different W: 0.25 wide diffusion past the wider gate (poly.7, holding the contact 0.055 from that gate and 0.04 inside the step) + 0.075 to the narrower gate's poly (poly.4)"
    gate_l       0.50   um  "gate length (poly.13 MV minimum)"
    col_sd       0.28   um  "source/drain column: 0.055 + 0.17 licon + 0.055"
    margin_x     0.15   um  "diffusion keep-out from left/right cell edge (half of diff/tap.15a 0.30)"
    brk_w        0.30   um  "diffusion break column (diff/tap.15a)"
    pc_y0        1.27   um  "poly contact lower edge (middle channel)"
    pad_y0       1.19   um  "li1 input pad lower edge"
    pad_y1       1.52   um  "li1 input pad upper edge"
    polybar_y0   1.22   um  "poly strap joining fingers of one input, lower edge"
    polybar_y1   1.49   um  "poly strap upper edge"
    m1_route_tracks {7 1 6 2 5 8 9} - "met1 tracks (index k: y = m1_offset + k*m1_pitch) the tiler may use inside a cell, in order of preference; 3 and 4 (the middle channel) stay free for pin access, 0 and 10 are the rails"
    m1_extra_tracks {3 4} - "middle-channel met1 tracks a cell uses only when the tracks above cannot join its nets (the adder cells), and then nowhere over a pin terminal (a router reaches every pin)"
    pin_li_y0    0.28   um  "li1 pin shapes lie between pin_li_y0 ..."
    pin_li_y1    3.33   um  "... and pin_li_y1"
    tap_w        2.40   um  "tap_1 width (5 sites; its p-tap, 0.3 wide, 1.05 from either edge): the hole the p-tap cuts in Magic's generated HVNTM stays clear of the neighbours' HVNTM whatever the row across VGND holds (an inner row's tap; hvntm.1/.2). Taps of 2 to 4 sites failed (tests/cases/tap_hvntm_sweep.tcl)"
    tap_max      30.0   um  "maximum distance between tap columns: LU.2/LU.3 need every diffusion within 15 um of a tap of its row or of the row sharing its substrate or well (inner rows keep every second column, alternating)"
    drives       {1 2 4} -  "drive strengths built by adding fingers"
}
namespace eval tpl {}
foreach {k v u d} $::TPL_TABLE { set ::tpl::$k $v }
proc tpl {k} {
    if {![info exists ::tpl::$k]} { error "template: no key '$k' in tech/template.tcl" }
    return [set ::tpl::$k]
}
# sanity: the height really is 11 met1 pitches, sites are whole
if {abs([tpl cell_h] - 11*[tpl m1_pitch]) > 1e-6} { error "template: cell_h is not 11 x m1_pitch (fix tech/template.tcl)" }
# thick-oxide well rules (periphery rules; sky130A.lydrc checks them, Magic and sky130A_mr.drc do not)
if {[tpl ndiff_y0] + [tpl wn] + 0.43 > [tpl nwell_y0] + 1e-6} {
    error "template: mvndiff top [expr {[tpl ndiff_y0]+[tpl wn]}] is closer than 0.43 to nwell_y0 [tpl nwell_y0] (hvdifftap.18): fix tech/template.tcl" }
if {[tpl pdiff_y1] - [tpl wp] - 0.33 < [tpl nwell_y0] - 1e-6} {
    error "template: mvpdiff bottom [expr {[tpl pdiff_y1]-[tpl wp]}] is enclosed by less than 0.33 by nwell_y0 [tpl nwell_y0] (hvdifftap.17): fix tech/template.tcl" }
