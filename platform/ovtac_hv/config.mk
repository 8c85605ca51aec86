# OpenROAD platform ovtac_hv (OpenROAD-flow-scripts layout: one flat folder of small files).
# Read as is by OpenROAD-flow-scripts (make -C $FLOW_HOME PLATFORM=ovtac_hv PLATFORM_DIR=<this folder>
# DESIGN_CONFIG=<config.mk>) and by our block flow (blocks/block.sh, blocks/flow.tcl).
# Every path is absolute, derived from this file's own location (the repository is two levels up),
# never from the current directory or from PLATFORM_DIR: views from the repository's lib/, per-cell
# GDS from its build/gds/ (built by make), the KLayout tech, layer map, DRC deck and RCX rules
# from the PDK ($PDK_ROOT/$PDK). This line must stay first: it reads the name of this file.
OVTAC_PLATFORM_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
OVTAC_ROOT         := $(abspath $(OVTAC_PLATFORM_DIR)/../..)
OVTAC_PDK          := $(or $(PDK_ROOT),/opt/pdk)/$(or $(PDK),sky130A)
export OVTAC_GDS_DIR ?= $(OVTAC_ROOT)/build/gds

export PLATFORM         ?= ovtac_hv
export PLATFORM_DIR     ?= $(OVTAC_PLATFORM_DIR)
export PROCESS           = 130

# ---- library views (committed in lib/), cell GDS (build/gds/, make)
export TECH_LEF          = $(OVTAC_ROOT)/lib/ovtac_hv_tech.tlef
export SC_LEF            = $(OVTAC_ROOT)/lib/ovtac_hv.lef
export LIB_FILES         = $(OVTAC_ROOT)/lib/ovtac_hv__tt_025C_3v30.lib $(ADDITIONAL_LIBS)
export LIB_FILES_SS      = $(OVTAC_ROOT)/lib/ovtac_hv__ss_125C_3v00.lib
export LIB_FILES_FF      = $(OVTAC_ROOT)/lib/ovtac_hv__ff_n40C_3v60.lib
export SC_CDL            = $(OVTAC_ROOT)/lib/ovtac_hv.cdl
export CDL_FILE          = $(SC_CDL)
export GDS_DIR           = $(OVTAC_GDS_DIR)
# one GDS per cell of the LEF: a missing one stops the GDS merge with "No rule to make target"
OVTAC_CELLS             := $(shell sed -n 's/^MACRO *//p' $(OVTAC_ROOT)/lib/ovtac_hv.lef)
export GDS_FILES         = $(foreach c,$(OVTAC_CELLS),$(OVTAC_GDS_DIR)/$(c).gds) $(ADDITIONAL_GDS)

# ---- cells
export PLACE_SITE        = ovtac_hv_site
export TAP_CELL_NAME     = ovtac_hv__tap_1
export ENDCAP_CELL_NAME  = ovtac_hv__tap_1
export FILL_CELLS       ?= ovtac_hv__fill_4 ovtac_hv__fill_3 ovtac_hv__fill_2 ovtac_hv__fill_1
export TIEHI_CELL_AND_PORT = ovtac_hv__tiehi_1 HI
export TIELO_CELL_AND_PORT = ovtac_hv__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = ovtac_hv__buf_2 A X
export DONT_USE_CELLS   += ovtac_hv__tap_1 ovtac_hv__fill_1 ovtac_hv__fill_2 ovtac_hv__fill_3 ovtac_hv__fill_4
export REMOVE_CELLS_FOR_LEC ?= ovtac_hv__tap_1 ovtac_hv__fill_*
# synthesis (Yosys/ABC): driver of the inputs and load of the outputs (about one inv_1 input, fF)
export ABC_DRIVER_CELL   = ovtac_hv__buf_2
export ABC_LOAD_IN_FF    = 5

# ---- floorplan, taps, PDN, pins (Tcl in this folder; numbers from the repository's tech/)
export CORE_UTILIZATION ?= 75
export PLACE_DENSITY    ?= 0.85
export CORE_MARGIN      ?= 4.07
export MAKE_TRACKS       = $(OVTAC_PLATFORM_DIR)/make_tracks.tcl
export LAYER_PARASITICS_FILE ?= $(OVTAC_PLATFORM_DIR)/setRC.tcl
# taps in columns at the same x in every row, inner rows every second one (tapcell.tcl)
export TAPCELL_TCL       = $(OVTAC_PLATFORM_DIR)/tapcell.tcl
export PDN_TCL          ?= $(OVTAC_PLATFORM_DIR)/pdn.tcl
export PDN_STRAP_W       = 1.6
export PDN_STRAP_PITCH   = 20.16
export IO_PLACER_H      ?= met3
export IO_PLACER_V      ?= met2

# ---- routing
export MIN_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met4

# ---- finishing: GDS merge (KLayout, the kit's tech and LEF/DEF layer map), RCX, DRC, LVS netlist
export KLAYOUT_TECH_FILE = $(OVTAC_PDK)/libs.tech/klayout/tech/sky130A.lyt
export GDS_LAYER_MAP     = $(OVTAC_PDK)/libs.tech/klayout/tech/sky130A.map
export RCX_RULES        ?= $(OVTAC_PDK)/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
export RCX_RULES_MAX    ?= $(OVTAC_PDK)/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export KLAYOUT_DRC_FILE  = $(OVTAC_PLATFORM_DIR)/drc.drc
export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER    ?= met1
