# OpenROAD platform ovtac_hv (OpenROAD-flow-scripts layout: one flat folder of small files).
# Paths are relative to the repository root; the block flow (blocks/flow.tcl) reads these.
export PLATFORM          = ovtac_hv
export PLATFORM_DIR      = platform/ovtac_hv
export TECH_LEF          = lib/ovtac_hv_tech.tlef
export SC_LEF            = lib/ovtac_hv.lef
export LIB_FILES         = lib/ovtac_hv__tt_025C_3v30.lib
export LIB_FILES_SS      = lib/ovtac_hv__ss_125C_3v00.lib
export LIB_FILES_FF      = lib/ovtac_hv__ff_n40C_3v60.lib
export SC_CDL            = lib/ovtac_hv.cdl
export GDS_DIR           = build/gds
export PLACE_SITE        = ovtac_hv_site
export TAP_CELL_NAME     = ovtac_hv__tap_1
export ENDCAP_CELL_NAME  = ovtac_hv__tap_1
export FILL_CELLS        = ovtac_hv__fill_4 ovtac_hv__fill_3 ovtac_hv__fill_2 ovtac_hv__fill_1
export TIEHI_CELL_AND_PORT = ovtac_hv__tiehi_1 HI
export TIELO_CELL_AND_PORT = ovtac_hv__tielo_1 LO
export MIN_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met4
export DONT_USE_CELLS    = ovtac_hv__tap_1 ovtac_hv__fill_1 ovtac_hv__fill_2 ovtac_hv__fill_3 ovtac_hv__fill_4
export CORE_UTILIZATION ?= 75
export PLACE_DENSITY    ?= 0.85
export CORE_MARGIN      ?= 4.07
export PDN_STRAP_W       = 1.6
export PDN_STRAP_PITCH   = 20.16
