# Characterization corners: name {model-section temperature-C supply-V}
# Models: libs.tech/combined/sky130.lib.spice (stated in each Liberty file).
set ::OV_CORNERS {
    tt_025C_3v30 {tt 25 3.3}
    ss_125C_3v00 {ss 125 3.0}
    ff_n40C_3v60 {ff -40 3.6}
}
# input slews (ns, 20-80 %) and output loads (pF, scaled by drive): 7 x 7. Range from the routed
# blocks (OpenSTA with their SPEF at ss): input transitions up to 0.61 ns (allcells, allcells_x6),
# net loads from 0.3 fF to 40 fF (one 200 fF port net in allcells_x6); the tables reach 0.75 ns
# (23 % over 0.61 ns) and 60 fF x drive. Not 1.0 ns: at ff a fast cell's fall delay at a slow
# input and a light load shrinks towards zero and below (inv_2, 0.4 fF: 12 ps at 0.62 ns, -11 ps
# at 1.0 ns), which no 7-point index interpolates within 5 % (the former 1.0 ns grid: 21 % there).
# Points: nearly geometric (ratio ~1.8 in slew, ~2.2 in load), chosen on a simulated 20 x 20
# log-spaced grid (0.01-1.0 ns x 0.2-60 fF per drive) of inv_1/2/4, buf_4, ao21_4, c2_4 at ff, tt
# and ss: worst bilinear error at 8 x 8 points per interval 3.6 % for delays (inv_2 cell_fall, ff,
# 0.6 ns), 3.7 % for transitions once the bench's time-step jitter (up to ~5 % on 12-20 ps
# transitions at ff) is smoothed out; tests/resim_random.tcl, 16 runs of 50 points: worst 2.9 %.
proc char_slews {} { return {0.02 0.037 0.067 0.12 0.22 0.41 0.75} }
proc char_loads {drive} { return [lmap l {0.0005 0.001 0.0024 0.0055 0.012 0.027 0.06} { expr {$l*$drive} }] }
