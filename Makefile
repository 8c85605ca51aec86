# OVTAC — thick-oxide standard cells for SKY130.   make | make test | make check | make cell CELL=<name>
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export OMP_WAIT_POLICY := passive
# one locale for every tool make runs (the build, make test, make check, make block, make macro; .ci/run
# runs make test), whatever the caller's: with LANG unset (POSIX), ORFS's make drc read the kit deck's
# UTF-8 characters as US-ASCII and stopped; sort order, the decimal point of printf and Tcl's encoding
# of the files it reads follow the locale too. C.UTF-8 is built into Debian's C library (make tools
# fails without it); LC_ALL overrides any LC_* the caller set, and LANGUAGE would still choose the
# language of messages the checks read
export LC_ALL := C.UTF-8
export LANG := C.UTF-8
unexport LANGUAGE
# `make` alone builds everything (the README's first command): the order-only rule of the
# characterizations below comes before `all` and would otherwise be make's first target
.DEFAULT_GOAL := all
LIB := ovtac_hv
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# Magic with address-space randomization off: its extresist sums parasitics in an order that follows
# heap addresses, and the last digit of a capacitance changed from run to run (then the Liberty)
MAGIC := setarch $(shell uname -m) -R magic -dnull -noconsole -rcfile $(MAGICRC)
export MAGIC
B := build
SHARED ?= ../shared
export SHARED
# the kit's hvl figures (README widths, datasheets, make compare): a committed fixture
KITCSV := tests/fixtures/hvl_reference.csv
CELLS := $(shell gen/cells.sh)
# cells drawn and checked (make test) but not yet in the library's views
PENDING := $(shell gen/cells.sh pending)
GEN_SRC := tech/template.tcl tech/layers.tcl gen/env.tcl gen/tile.tcl gen/cells.tcl gen/build.tcl \
           $(wildcard leaves/*.mag)
CORNERS := tt_025C_3v30 ss_125C_3v00 ff_n40C_3v60
CHARCELLS := $(foreach c,$(CELLS),$(if $(findstring __fill_,$(c))$(findstring __tap_,$(c)),,$(c)))
LIBS := $(foreach k,$(CORNERS),$(B)/lib/$(LIB)__$(k).lib)
VIEWS := $(LIBS) $(B)/docs/datasheets.stamp $(B)/lib/$(LIB).lef $(B)/lib/$(LIB).cdl $(B)/lib/$(LIB).v \
         $(B)/lib/$(LIB)_tech.tlef \
         $(B)/docs/template.md $(B)/README.md
MAKEFLAGS += -j$(shell nproc)
# our Tcl writers run through gen/run.tcl: a Tcl error is one ERROR line naming the script (MAGIC and
# TCL are exported for macro/macro.sh)
TCL := tclsh gen/run.tcl
export TCL

.PHONY: all cell test check score lib tools clean compare block macro
.DELETE_ON_ERROR:
.SECONDARY:

# the longest characterizations first (a schedule only; the results do not depend on it): the other
# cells' characterizations wait until eofa_1's three corners are done. With eofa_1 last, its third corner ran alone on one
# of two cores for 20 minutes at the end of make; listed first in `all` alone, make still started
# eofa_1's tt corner after most of the others (commit 960127f)
SLOWCHAR := $(foreach c,eofa_1 eofa_2 enc14_1 cd2_1,$(foreach d,$(filter $(LIB)__$(c),$(CHARCELLS)),$(foreach k,$(CORNERS),$(B)/char/$(d).$(k).char)))
$(filter-out $(SLOWCHAR),$(foreach c,$(CHARCELLS),$(foreach k,$(CORNERS),$(B)/char/$(c).$(k).char))): \
  | $(filter $(B)/char/$(LIB)__eofa_1.%,$(SLOWCHAR))
all: tools $(SLOWCHAR) $(VIEWS) $(foreach c,$(PENDING),$(B)/gds/$(c).gds) $(B)/pending/$(LIB)_pending.cdl
	@echo "built $(words $(CELLS)) cells and views in $(B)/" \
	  "(make lib copies the committed views into lib/, docs/, README.md)"

tools:
	@for t in magic netgen klayout ngspice openroad sta yosys iverilog tclsh; do \
	  command -v $$t >/dev/null || { echo "ERROR: tool '$$t' not on PATH (install it or fix PATH)"; exit 1; }; done
	@[ -r "$(MAGICRC)" ] || { echo "ERROR: PDK not found at $(PDK_ROOT)/$(PDK) (set PDK_ROOT)"; exit 1; }
	@[ "$$(locale charmap 2>/dev/null)" = UTF-8 ] \
	  || { echo "ERROR: locale $(LC_ALL) not installed (locale -a lists those that are)"; exit 1; }

$(B)/gds/%.gds $(B)/mag/%.mag $(B)/lef/%.lef &: $(GEN_SRC)
	@mkdir -p $(B)
	@$(MAGIC) gen/build.tcl $* $(abspath $(B)) > $(B)/build_$*.log 2>&1 \
	  || { grep -h ERROR $(B)/build_$*.log || tail -5 $(B)/build_$*.log; exit 1; }
	@echo "cell $*"

cell:
	@[ -n "$(CELL)" ] || { echo "ERROR: give CELL=<name>, e.g. make cell CELL=$(LIB)__inv_2"; exit 1; }
	@mkdir -p $(B)
	@$(MAGIC) gen/build.tcl $(CELL) $(abspath $(B)) > $(B)/build_cell.log 2>&1; rc=$$?; \
	  if [ $$rc != 0 ] || grep -q ERROR $(B)/build_cell.log; then \
	    grep -h ERROR $(B)/build_cell.log || tail -5 $(B)/build_cell.log; exit 1; fi
	@echo "built $(B)/mag/$(CELL).mag $(B)/gds/$(CELL).gds $(B)/lef/$(CELL).lef"

# extraction with parasitic C (pex: function and figure checks) and with parasitic R and C
# (rc, Magic extresist: what the Liberty is characterized on), each by gen/extract.sh (a fixed
# environment: the extraction is the same on every machine), then one ngspice process per cell
# and corner, on one thread, writing its decks and logs in build/char/<cell>.<corner>/ only and its
# result build/char/<cell>.<corner>.char
$(B)/ext/%.pex.spice: $(B)/mag/%.mag gen/extract.tcl gen/extract.sh
	@bash gen/extract.sh $(B)/mag $(B)/ext pex $* > $(B)/ext_$*.log 2>&1
	@[ -s $@ ] || { echo "ERROR: extraction of $* failed (see $(B)/ext_$*.log)"; exit 1; }
$(B)/ext/%.rc.spice: $(B)/mag/%.mag gen/extract.tcl gen/extract.sh
	@bash gen/extract.sh $(B)/mag $(B)/ext rc $* > $(B)/ext_rc_$*.log 2>&1
	@[ -s $@ ] || { echo "ERROR: R+C extraction of $* failed (see $(B)/ext_rc_$*.log)"; exit 1; }
define CHAR_RULE
$(B)/char/%.$(1).char: $(B)/ext/%.rc.spice char/cellchar.tcl char/leakage.tcl char/corners.tcl
	@mkdir -p $(B)/char; OMP_NUM_THREADS=1 $(TCL) char/cellchar.tcl $(abspath $(B))/ext $(abspath $(B))/char $(1) $$*
$(B)/lib/$(LIB)__$(1).lib: $(foreach c,$(CHARCELLS),$(B)/char/$(c).$(1).char) char/liberty.tcl \
  $(foreach c,$(CELLS),$(B)/lef/$(c).lef)
	@mkdir -p $$(@D); $(TCL) char/liberty.tcl $(abspath $(B))/char $(abspath $(B))/lef $(1) $$@ && echo "liberty $$@"
endef
$(foreach k,$(CORNERS),$(eval $(call CHAR_RULE,$(k))))

# datasheets: one page per cell, its layout picture (every cell) and its delay-versus-load curves
# at tt and ss (cells with timing arcs: not the fill, tap and tie cells)
DS := $(B)/docs/datasheets
ARCCELLS := $(foreach c,$(CHARCELLS),$(if $(findstring __tie,$(c)),,$(c)))
DS_SVGS := $(foreach c,$(CELLS),$(DS)/$(c).layout.svg) $(foreach c,$(ARCCELLS),$(DS)/$(c).delay.svg)
$(DS)/%.layout.svg: $(B)/gds/%.gds gen/layout_svg.py
	@mkdir -p $(@D); python3 gen/layout_svg.py $< $@
$(DS)/%.delay.svg: $(B)/char/%.tt_025C_3v30.char $(B)/char/%.ss_125C_3v00.char char/delay_svg.tcl
	@mkdir -p $(@D); $(TCL) char/delay_svg.tcl $(abspath $(B))/char $* $@
$(B)/docs/datasheets.stamp: $(foreach k,tt_025C_3v30 ss_125C_3v00,$(foreach c,$(CHARCELLS),$(B)/char/$(c).$(k).char)) \
  $(foreach c,$(CELLS),$(B)/lef/$(c).lef) $(DS_SVGS) char/datasheet.tcl $(KITCSV)
	@mkdir -p $(DS); $(TCL) char/datasheet.tcl $(abspath $(B))/char $(abspath $(B))/lef $(KITCSV) $(DS) && touch $@

$(B)/lib/$(LIB).lef: $(foreach c,$(CELLS),$(B)/lef/$(c).lef) gen/leflib.tcl
	@mkdir -p $(@D); $(TCL) gen/leflib.tcl $@ $(filter %.lef,$^)
$(B)/lib/$(LIB).cdl: gen/cdl.tcl gen/cells.tcl tech/template.tcl $(wildcard topologies/*.tcl)
	@mkdir -p $(@D); $(TCL) gen/cdl.tcl $@
$(B)/pending/$(LIB)_pending.cdl: gen/cdl.tcl gen/cells.tcl tech/template.tcl $(wildcard topologies/*.tcl)
	@mkdir -p $(@D); $(TCL) gen/cdl.tcl $@ pending
$(B)/lib/$(LIB).v: gen/verilog.tcl gen/cells.tcl
	@mkdir -p $(@D); $(TCL) gen/verilog.tcl $@
$(B)/lib/$(LIB)_tech.tlef: gen/tlef.tcl tech/template.tcl tech/layers.tcl
	@mkdir -p $(@D); $(TCL) gen/tlef.tcl $@
$(B)/docs/template.md: gen/docs.tcl tech/template.tcl
	@mkdir -p $(@D); $(TCL) gen/docs.tcl template $@
$(B)/README.md: README.md gen/docs.tcl $(KITCSV) $(foreach c,$(CELLS),$(B)/lef/$(c).lef)
	@cp README.md $@.in; $(TCL) gen/docs.tcl readme $@.in $(B)/lef $(KITCSV) && mv $@.in $@ || { rm -f $@.in; exit 1; }

# place and route a gate-level netlist with the library (platform/ovtac_hv), then merged-GDS DRC,
# LVS and STA with the block's SPEF: make block VERILOG=<file> TOP=<module> [SDC=<file>]
VERILOG ?= blocks/allcells/allcells.v
TOP ?= allcells
SDC ?= $(if $(wildcard $(dir $(VERILOG))$(TOP).sdc),$(dir $(VERILOG))$(TOP).sdc,blocks/default.sdc)
# a block's STA reads the capacitance of Magic's flat R+C extraction less its cells' own (build/ext)
block: tools $(foreach c,$(CELLS),$(B)/gds/$(c).gds) $(foreach c,$(CHARCELLS),$(B)/ext/$(c).rc.spice)
	@bash blocks/block.sh "$(VERILOG)" "$(TOP)" "$(SDC)"

# the shuttle macro: make macro [BITS=4] [EOFA=1]: its netlist, P&R with every block check, LEF
# abstract, Liberty models at tt and ss, routed Verilog, GDS, R+C extraction, relative-timing margins
# and datasheet in build/macro/ (macro/macro.sh, its steps named there)
BITS ?= 4
# the adders (60 and 68 sites) sit in the inner rows' segments (blocks/flow.tcl sizes the core for
# them); 60 % as before the platform's taps alternated
MACRO_UTIL ?= 60
# the codes of the relative-timing margin run ("a b cin" triples; empty: macro/rt_margin.tcl's set)
RT_CODES ?=
# the adders' drive: the macro uses eofa_1; make macro EOFA=2 builds the carry-drive sweep's X2 point,
# module rca<BITS>_x2 (docs/rt_sweep.txt)
EOFA ?= 1
macro: tools $(foreach c,$(CELLS),$(B)/gds/$(c).gds) $(foreach c,$(CHARCELLS),$(B)/ext/$(c).rc.spice)
	@bash macro/macro.sh "$(BITS)" "$(EOFA)" "$(MACRO_UTIL)" "$(RT_CODES)"

# copy the regenerated views over the committed ones (then review and commit)
lib: all
	cp $(B)/lib/$(LIB).lef $(B)/lib/$(LIB).cdl $(B)/lib/$(LIB).v $(B)/lib/$(LIB)_tech.tlef $(LIBS) lib/
	cp $(B)/docs/template.md docs/template.md
	mkdir -p docs/datasheets; cp $(B)/docs/datasheets/*.md $(B)/docs/datasheets/*.svg docs/datasheets/
	cp $(B)/README.md README.md
	$(MAKE) -s block VERILOG=blocks/allcells/allcells.v TOP=allcells \
	  && cp $(B)/blocks/allcells/report.txt blocks/allcells/report.txt

# the Liberty reader the checks use (tests/libleak.py): liberty-parser from PyPI, in a virtual
# environment of the build (python3 -m venv; pip's cache is not used, so an empty HOME serves);
# make test makes it after its fresh build (tests/run.sh), make check before it runs
LIBPARSER := liberty-parser==0.0.29
$(B)/venv/ok:
	@mkdir -p $(B); rm -rf $(B)/venv
	@{ python3 -m venv $(B)/venv && $(B)/venv/bin/python -m pip install -q --no-cache-dir \
	     --disable-pip-version-check $(LIBPARSER); } > $(B)/venv.log 2>&1 \
	  || { echo "ERROR: could not install $(LIBPARSER) into $(B)/venv (see $(B)/venv.log)"; exit 1; }
	@touch $@

# every check, with the committed seeds of tests/seeds.sh and the fixed fault list
# tests/damage/faults.txt (SEED is not read)
test: tools
	@env -u SEED bash tests/run.sh

# one stage of make test on the current build (make check STAGE=xor; the stages: tests/stages/), or every
# per-cell check of one cell (make check CELL=ovtac_hv__c2_1); make check alone: every stage, no rebuild
check: tools $(B)/venv/ok
	@env -u SEED bash tests/run.sh $(if $(STAGE),--stage $(STAGE)) $(if $(CELL),--cell $(CELL)) \
	  $(if $(STAGE)$(CELL),,--stage-all)

# the random draws of make test with a new seed (default: from the clock, printed): a score for
# review, never a gate; exits 0 whatever the score
score: all $(B)/venv/ok
	@bash tests/score.sh $(SEED)

# our cells and the kit's hvl counterparts on the same bench (kit GDS for measurement only)
compare: all
	@g=$$(bash gen/hvl_gds.sh) && $(TCL) char/compare.tcl $(abspath $(B)) $(abspath $(KITCSV)) $(abspath $(B))/compare \
	  $$(for f in $$g; do realpath $$f; done)

clean:
	rm -rf $(B)
