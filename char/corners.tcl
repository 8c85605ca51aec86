# Characterization corners: name {model-section temperature-C supply-V}
# Models: libs.tech/combined/sky130.lib.spice (stated in each Liberty file).
set ::OV_CORNERS {
    tt_025C_3v30 {tt 25 3.3}
    ss_125C_3v00 {ss 125 3.0}
    ff_n40C_3v60 {ff -40 3.6}
}
# input slews (ns, 20-80 %) and output loads (pF, scaled by drive)
proc char_slews {} { return {0.05 0.1 0.25 0.5 1.0} }
proc char_loads {drive} { return [lmap l {0.002 0.005 0.01 0.02 0.04} { expr {$l*$drive} }] }
