SHELL := /bin/bash
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv

HD_CELLS := inv_1 conb_1 tap_1 fill_1 maj3_1 dicelatch_1
HV_CELLS := inv_1 conb_1 tap_1 fill_1 maj3_1 dicelatch_1

# make views CELL=NAME rebuilds one cell's views on both rows, as a fault build does
ifneq ($(filter-out $(HD_CELLS),$(CELL)),)
$(error CELL=$(CELL) is not a source cell; the source cells are $(HD_CELLS))
endif
VIEW_CELLS := $(or $(CELL),$(HD_CELLS))
view_files = build/$(1)/gds/$(2).gds build/$(1)/lef/$(2).lef build/$(1)/pex/$(2).spice
HD_VIEWS := $(foreach cell,$(VIEW_CELLS),$(call view_files,hd,uxret_hd__$(cell)))
HV_VIEWS := $(foreach cell,$(filter $(HV_CELLS),$(VIEW_CELLS)),$(call view_files,hv,uxret_hv__$(cell)) build/hv/verilog/uxret_hv__$(cell).v)
HV_LIBRARY := build/hv/lef/site.lef build/hv/lef/uxret_hv.lef

# reference cells of signoff/compare.toml, drawn by hand on the 4.07 um row
COMPARE_CELLS := plainlatch
COMPARE_VIEWS := $(foreach cell,$(COMPARE_CELLS),$(call view_files,hv,uxret_cmp__$(cell)))

HV_MAGS := $(foreach cell,$(HV_CELLS),build/hv/mag/uxret_hv__$(cell).mag)
HV_SCHEMATICS := $(foreach cell,$(HV_CELLS),build/hv/spice/uxret_hv__$(cell).spice)
RETARGETER := retarget/retarget.tcl retarget/layout.tcl retarget/graph.tcl rules/target.tcl rules/load.tcl rules/checks.tcl

CONFIGURATIONS := uxret_hd uxret_hv kitref compare
JOBS := $(shell nproc)

OPENROAD := openroad -exit -no_init -no_splash
FLOW_HOME ?= /opt/orfs/flow
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LEF := $(KIT)/techlef/sky130_fd_sc_hd__nom.tlef $(KIT)/lef/sky130_fd_sc_hd.lef
KIT_LIBERTY := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
REGISTERS := enable_flop flop_mux
netlist_enable_flop := tests/fixtures/reg8_enable_flop.v
netlist_flop_mux := tests/cases/area/reg8_flop_mux.v
kit_floorplan = build/kit/results/sky130hd/reg8_$(1)/base/2_floorplan.odb

timed = /usr/bin/time -f "stage $(1): wall %e s, cpu %U s user + %S s system, peak %M kB" $(2)

HARDENED := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.hardening.tcl)))

.PHONY: all rules views update-views retarget lib corners kit-stress check-rows check-pins check-uncoded area block test unit check-separation signoff strike-report pending clean

all: rules views retarget

rules:
	tclsh rules/load.tcl rules/target.tcl

views: $(HD_VIEWS) $(HV_VIEWS) $(if $(CELL),,$(HV_LIBRARY) $(COMPARE_VIEWS))

# A step that fails leaves none of the cell's files but its logs, so that
# nothing of this run or of an earlier good one looks finished.
cell_files = $(call view_files,$(1),$(2)) build/$(1)/mag/$(2).mag build/$(1)/mag/$(2).drc \
	build/$(1)/spice/$(2).spice build/$(1)/verilog/$(2).v build/$(1)/ext/$(2)
# $(call step,FOLDER,CELL,STEP,ERRORS,COMMAND) runs one step into its log and
# prints the log's lines that match ERRORS if it fails
step = mkdir -p build/$(1)/log; \
	$(5) > build/$(1)/log/$(2).$(3).log 2>&1 || { \
	    grep -h '$(4)' build/$(1)/log/$(2).$(3).log >&2; \
	    rm -rf $(call cell_files,$(1),$(2)); \
	    echo "$(2): $(3) failed, and no view of the cell is kept; the log is build/$(1)/log/$(2).$(3).log" >&2; \
	    exit 1; }

# $(call write_views,CELL,LAYOUT,SCHEMATIC,FOLDER) writes the GDS, LEF and
# extracted netlist of one cell; a cell of a user's own may have no schematic
write_views = $(call step,$(4),$(1),views,^views/,CELL=$(1) MAG=$(2) SCHEMATIC=$(3) OUT=build/$(4) \
	    $(MAGIC) views/write.tcl < /dev/null); \
	grep -h '^views/' build/$(4)/log/$(1).views.log || true

# source row views
define hd_cell
$(call view_files,hd,uxret_hd__$(1)) &: cells/$(1)/uxret_hd__$(1).mag cells/$(1)/uxret_hd__$(1).spice views/write.tcl
	@$$(call write_views,uxret_hd__$(1),$$<,cells/$(1)/uxret_hd__$(1).spice,hd)
endef
$(foreach cell,$(HD_CELLS),$(eval $(call hd_cell,$(cell))))

# target row views
define hv_views
$(call view_files,hv,uxret_hv__$(1)) &: build/hv/mag/uxret_hv__$(1).mag build/hv/spice/uxret_hv__$(1).spice views/write.tcl
	@$$(call write_views,uxret_hv__$(1),$$<,build/hv/spice/uxret_hv__$(1).spice,hv)

build/hv/verilog/uxret_hv__$(1).v: cells/$(1)/uxret_hd__$(1).v views/verilog.tcl
	tclsh views/verilog.tcl $$< $$@
endef
$(foreach cell,$(HV_CELLS),$(eval $(call hv_views,$(cell))))

# the reference cells of signoff/compare.toml, whose views go beside the target library's
define compare_views
$(call view_files,hv,uxret_cmp__$(1)) &: twins/$(1)/uxret_cmp__$(1).mag twins/$(1)/uxret_cmp__$(1).spice views/write.tcl
	@$$(call write_views,uxret_cmp__$(1),$$<,twins/$(1)/uxret_cmp__$(1).spice,hv)
endef
$(foreach cell,$(COMPARE_CELLS),$(eval $(call compare_views,$(cell))))

build/hv/lef/site.lef: views/site.tcl rules/target.tcl rules/load.tcl rules/checks.tcl
	tclsh views/site.tcl $@

build/hv/lef/uxret_hv.lef: views/library.tcl build/hv/lef/site.lef $(foreach cell,$(HV_CELLS),build/hv/lef/uxret_hv__$(cell).lef)
	tclsh views/library.tcl $@ $(filter-out $<,$^)

# the committed views, after a change that moves them
update-views: $(HV_LIBRARY) $(COMMITTED_LIBERTY) $(COMMITTED_VERILOG)
	cp build/hv/lef/site.lef views/site.lef
	cp build/hv/lef/uxret_hv.lef lef/uxret_hv.lef
	cp $(COMMITTED_LIBERTY) lib/
	cp $(COMMITTED_VERILOG) verilog/

# Each cell is written even when Magic's DRC finds errors, so that a fault
# build still reaches its check. The retarget target then removes every
# cell with errors and fails once all cells are judged.
# $(call retarget_cell,SOURCE,NAME) runs the retargeter and prints its summary
retarget_cell = $(call step,hv,$(2),retarget,^retarget,SOURCE=$(1) OUT=build/hv \
	    /usr/bin/time -f "$(2): retarget wall %e s" $(MAGIC) retarget/retarget.tcl); \
	grep -h '^uxret_hv__\|^retarget' build/hv/log/$(2).retarget.log
# $(call convert,SOURCE,NAME) writes the target schematic
convert = $(call step,hv,$(2),schematic,.,tclsh retarget/schematic.tcl $(1) build/hv/spice/$(2).spice)
# $(call drc_clean,NAMES) fails on any of the named cells with errors
drc_clean = status=0; \
	for name in $(1); do \
	    read name count < build/hv/mag/$$name.drc; \
	    [ "$$count" = 0 ] && continue; \
	    echo "retarget: $$name has $$count DRC errors, so no view of it is kept; the log is build/hv/log/$$name.retarget.log" >&2; \
	    rm -rf $(call cell_files,hv,$$name); \
	    status=1; \
	done; \
	exit $$status

# The schematic is converted first, so that a bad netlist fails before placement.
define hv_cell
build/hv/spice/uxret_hv__$(1).spice: cells/$(1)/uxret_hd__$(1).spice retarget/schematic.tcl rules/target.tcl rules/load.tcl
	@$$(call convert,$$<,uxret_hv__$(1))

build/hv/mag/uxret_hv__$(1).mag: cells/$(1)/uxret_hd__$(1).mag $(wildcard cells/$(1)/uxret_hd__$(1).hardening.tcl) $(RETARGETER) | build/hv/spice/uxret_hv__$(1).spice
	@$$(call retarget_cell,$$<,uxret_hv__$(1))
endef
$(foreach cell,$(HV_CELLS),$(eval $(call hv_cell,$(cell))))

# make retarget SRC=path/to/cell.mag takes a user's own cell, and its schematic
# beside it. Files of an earlier run under the same name go first.
ifneq ($(SRC),)
SRC_NAME := uxret_hv__$(patsubst uxret_hd__%,%,$(notdir $(basename $(SRC))))
SRC_SCHEMATIC := $(wildcard $(basename $(SRC)).spice)
retarget:
	@rm -rf $(call cell_files,hv,$(SRC_NAME)) build/hv/log/$(SRC_NAME).*.log
	@$(if $(SRC_SCHEMATIC),$(call convert,$(SRC_SCHEMATIC),$(SRC_NAME)))
	@$(call retarget_cell,$(SRC),$(SRC_NAME))
	@$(call drc_clean,$(SRC_NAME))
	@$(call write_views,$(SRC_NAME),build/hv/mag/$(SRC_NAME).mag,$(if $(SRC_SCHEMATIC),build/hv/spice/$(SRC_NAME).spice),hv)
	@echo "$(SRC_NAME): $(call view_files,hv,$(SRC_NAME))"
else
retarget: $(HV_MAGS) $(HV_SCHEMATICS)
	@$(call drc_clean,$(foreach cell,$(HV_CELLS),uxret_hv__$(cell)))
endif

# Characterisation. The cells, corners and table points come from
# char/library.tcl; kitref is the kit's own cells, characterised the same way.
CHARACTERISER := char/library.tcl char/function.tcl char/deck.tcl char/latch.tcl char/measure.tcl char/liberty.tcl char/characterise.tcl
LIBRARIES := uxret_hd uxret_hv kitref
$(foreach library,$(LIBRARIES),$(eval $(library)_PREFIX := $(shell tclsh char/library.tcl prefix $(library))))
$(foreach library,$(LIBRARIES),$(eval $(library)_CHARACTERISED := $(shell tclsh char/library.tcl cells $(library))))
$(foreach library,$(LIBRARIES),$(eval $(library)_CORNERS := $(shell tclsh char/library.tcl corners $(library))))
$(foreach library,$(LIBRARIES),$(eval $(library)_MORE_CORNERS := $(shell tclsh char/library.tcl more_corners $(library))))
$(foreach library,$(LIBRARIES),$(eval $(library)_MODEL := $(shell tclsh char/library.tcl model $(library))))
$(foreach library,$(LIBRARIES),$(if $($(library)_CORNERS),,$(error char/library.tcl gives no corners for $(library))))
TYPICAL = $(firstword $($(1)_CORNERS))
# $(call model,LIBRARY,CELL) is the cell's function model, empty for the kit's cells
model = $(subst {cell},$($(1)_PREFIX)$(2),$(subst {base},$(2),$($(1)_MODEL)))
cell_group = build/lib/$(1)/$(2)/$($(1)_PREFIX)$(3).lib
corner_cells = $(foreach cell,$(or $(filter $($(1)_CHARACTERISED),$(CELL)),$($(1)_CHARACTERISED)),$(call cell_group,$(1),$(2),$(cell)))
LIBERTY := $(foreach library,$(LIBRARIES),$(foreach corner,$($(library)_CORNERS),build/lib/$(library)__$(corner).lib))
COMMITTED_LIBERTY := $(filter build/lib/uxret_%,$(LIBERTY))
COMMITTED_VERILOG := build/verilog/uxret_hd.v build/verilog/uxret_hv.v

# the netlists that signoff extract writes, which the arcs check simulates too
extracted = $(foreach cell,$($(1)_CHARACTERISED),build/extracted/$($(1)_PREFIX)$(cell).spice)
$(call extracted,uxret_hd) &: $(foreach cell,$(uxret_hd_CHARACTERISED),build/hd/gds/uxret_hd__$(cell).gds cells/$(cell)/uxret_hd__$(cell).spice)
	signoff extract signoff/uxret_hd.toml $(foreach cell,$(uxret_hd_CHARACTERISED),uxret_hd__$(cell))
$(call extracted,uxret_hv) &: $(foreach cell,$(uxret_hv_CHARACTERISED),build/hv/gds/uxret_hv__$(cell).gds build/hv/spice/uxret_hv__$(cell).spice)
	signoff extract signoff/uxret_hv.toml $(foreach cell,$(uxret_hv_CHARACTERISED),uxret_hv__$(cell))
$(foreach cell,$(COMPARE_CELLS),build/extracted/uxret_cmp__$(cell).spice): build/extracted/%.spice: build/hv/gds/%.gds signoff/compare.toml
	signoff extract signoff/compare.toml $*
$(call extracted,kitref) &: signoff/kitref.toml
	signoff extract signoff/kitref.toml $(foreach cell,$(kitref_CHARACTERISED),$(kitref_PREFIX)$(cell))

define characterise_rule
$(call cell_group,$(1),$(2),$(3)): build/extracted/$($(1)_PREFIX)$(3).spice $(call model,$(1),$(3)) $(CHARACTERISER)
	@mkdir -p $$(dir $$@)
	@tclsh char/characterise.tcl $(1) $(3) $(2) $$@
endef
$(foreach library,$(LIBRARIES),$(foreach corner,$($(library)_CORNERS) $($(library)_MORE_CORNERS),$(foreach cell,$($(library)_CHARACTERISED), \
    $(eval $(call characterise_rule,$(library),$(corner),$(cell))))))

define merge_rule
build/lib/$(1)__$(2).lib: $(foreach cell,$($(1)_CHARACTERISED),$(call cell_group,$(1),$(2),$(cell))) char/merge.tcl
	tclsh char/merge.tcl $(1) $(2) $$@ $$(filter-out char/merge.tcl,$$^)
endef
$(foreach library,$(LIBRARIES),$(foreach corner,$($(library)_CORNERS) $($(library)_MORE_CORNERS),$(eval $(call merge_rule,$(library),$(corner)))))

define verilog_rule
build/verilog/$(1).v: build/lib/$(1)__$(call TYPICAL,$(1)).lib char/verilog.tcl \
		$(foreach cell,$($(1)_CHARACTERISED) $(shell tclsh char/library.tcl without_liberty $(1)),$(call model,$(1),$(cell)))
	tclsh char/verilog.tcl $(1) $$< $$@
endef
$(foreach library,uxret_hd uxret_hv,$(eval $(call verilog_rule,$(library))))

# make lib CELL=NAME characterises one cell of both libraries at every corner, and merges nothing
ifneq ($(filter $(CELL),$(uxret_hd_CHARACTERISED) $(uxret_hv_CHARACTERISED)),)
lib: $(foreach library,uxret_hd uxret_hv,$(foreach corner,$($(library)_CORNERS),$(call corner_cells,$(library),$(corner))))
else ifneq ($(CELL),)
lib:
	@echo "make lib: $(CELL) is none of the library's characterised cells, which are $(sort $(uxret_hd_CHARACTERISED) $(uxret_hv_CHARACTERISED)), and a cell of your own is not characterised" >&2; exit 1
else
lib: $(LIBERTY) $(COMMITTED_VERILOG)
endif

# The thick-oxide library at the corners that CI leaves out, and the DICE
# latch's write bench at each of them, which fails on a lost write. fs is
# the worst corner of benches/write_margin.
corners: $(foreach corner,$(uxret_hv_MORE_CORNERS),build/lib/uxret_hv__$(corner).lib) $(call extracted,uxret_hv)
	@mkdir -p build/write
	@status=0; \
	for corner in $(uxret_hv_MORE_CORNERS); do \
	    echo "write bench at $$corner:"; \
	    tclsh benches/write/write.tcl --corner $$corner --liberty build/lib/uxret_hv__$$corner.lib \
	        | tee build/write/$$corner.txt; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	    grep -q '^fails = 0$$' build/write/$$corner.txt || { echo "corners: writes lost at $$corner" >&2; status=1; }; \
	done; \
	exit $$status

# the kit's inv_1 without and with the stress parameters of its CDL
kit-stress: $(call extracted,kitref) $(foreach corner,$(kitref_CORNERS),build/lib/kitref__$(corner).lib)
	tclsh benches/kit_stress/stress.tcl

# Every target cell between two taps, in Magic's full DRC with the
# latch-up rules. Each reference cell of signoff/compare.toml also abuts
# itself on either side, in a row with taps, because signoff's analog kind
# has no abutment check.
check-rows: retarget
	@status=0; \
	for cell in $(HV_CELLS); do \
	    CELLS="uxret_hv__tap_1 uxret_hv__$$cell uxret_hv__tap_1" MAG=build/hv/mag \
	        $(MAGIC) retarget/row.tcl < /dev/null > build/hv/log/row_$$cell.log 2>&1 || status=1; \
	    grep -h '^row' build/hv/log/row_$$cell.log; \
	done; \
	for cell in $(COMPARE_CELLS); do \
	    name=uxret_cmp__$$cell; \
	    CELLS="uxret_hv__tap_1 $$name $$name $$name:h $$name uxret_hv__tap_1 $$name:h uxret_hv__tap_1" \
	    MAG="build/hv/mag twins/$$cell" \
	        $(MAGIC) retarget/row.tcl < /dev/null > build/hv/log/row_$$name.log 2>&1 || status=1; \
	    grep -h '^row' build/hv/log/row_$$name.log; \
	done; \
	exit $$status

# The kit figures print both values wherever the kit differs from the
# lesson, and pass. The two floorplans must agree with the lesson.
area: $(foreach register,$(REGISTERS),$(call kit_floorplan,$(register)))
	@mkdir -p build/area
	@$(foreach register,$(REGISTERS), \
	    lesson=$$(tclsh report/lesson.tcl $(register)) && \
	    AREA_LEF="$(KIT_LEF)" AREA_LIBERTY=$(KIT_LIBERTY) AREA_VERILOG=$(netlist_$(register)) AREA_TOP=reg8 \
	        AREA_LESSON="$$lesson" $(OPENROAD) report/area.tcl | tee build/area/$(register).txt && \
	    [ $${PIPESTATUS[0]} -eq 0 ] && echo &&) true
	@status=0; \
	for register in $(REGISTERS); do \
	    floorplan=$(call kit_floorplan,$$register); \
	    flow=$$(FLOORPLAN=$$floorplan $(OPENROAD) flow/kit/design_area.tcl | tail -n 1); \
	    [[ $$flow =~ ^[0-9]+\.[0-9]+$$ ]] || { echo "area: no design area from $$floorplan" >&2; exit 1; }; \
	    lesson=$$(tclsh report/lesson.tcl $${register}_floorplan) || exit 1; \
	    AREA_ODB=$$floorplan AREA_FLOW=$$flow AREA_LESSON="$$lesson" \
	        $(OPENROAD) report/area.tcl | tee build/area/$$register.floorplan.txt; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	    grep -q '^lesson: all [0-9]* figures agree$$' build/area/$$register.floorplan.txt \
	        || { echo "area: the $$register floorplan differs from the lesson" >&2; status=1; }; \
	    echo; \
	done; \
	exit $$status

# Each floorplan starts from nothing, because the flow's own dependencies
# do not cover its configuration. MAKEFLAGS is cleared so that this
# project's variables do not reach the flow's make.
define kit_floorplan_rule
$(call kit_floorplan,$(1)): flow/kit/$(1).mk flow/kit/reg8.mk flow/kit/reg8.sdc $(netlist_$(1))
	@[ -f $(FLOW_HOME)/Makefile ] || { echo "area: no OpenROAD-flow-scripts in FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@rm -rf build/kit/*/sky130hd/reg8_$(1)
	@mkdir -p build/kit
	@MAKEFLAGS= $$(call timed,floorplan-$(1),$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/kit/$(1).mk \
	    WORK_HOME=$(CURDIR)/build/kit floorplan) > build/kit/$(1).floorplan.log 2>&1 \
	    || { tail -n 20 build/kit/$(1).floorplan.log >&2; exit 1; }
	@grep -h '^stage floorplan' build/kit/$(1).floorplan.log
endef
$(foreach register,$(REGISTERS),$(eval $(call kit_floorplan_rule,$(register))))

# tmr_reg8 on the 4.07 um row
BLOCK := build/block/tmr_reg8
BLOCK_CELLS := $(foreach cell,$(HV_CELLS),uxret_hv__$(cell))
BLOCK_LEF := $(KIT)/techlef/sky130_fd_sc_hd__nom.tlef views/site.lef $(foreach cell,$(BLOCK_CELLS),build/hv/lef/$(cell).lef)

$(BLOCK).odb $(BLOCK).def $(BLOCK).report &: flow/block.tcl flow/tmr_reg8.v views/site.lef rules/target.tcl rules/load.tcl \
		$(foreach cell,$(BLOCK_CELLS),build/hv/lef/$(cell).lef)
	@mkdir -p build/block
	@BLOCK_OUT=build/block $(call timed,place-and-route,$(OPENROAD) flow/block.tcl) > build/block/flow.log 2>&1 \
	    || { grep -h 'ERROR\|^flow/' build/block/flow.log >&2; exit 1; }
	@grep -h '^stage' build/block/flow.log

$(BLOCK).gds: $(BLOCK).def flow/gds.tcl $(foreach cell,$(BLOCK_CELLS),build/hv/gds/$(cell).gds)
	@BLOCK_OUT=build/block $(call timed,block-gds,$(MAGIC) flow/gds.tcl) < /dev/null > build/block/gds.log 2>&1 \
	    || { grep -h '^flow/' build/block/gds.log >&2; exit 1; }
	@grep -h '^stage' build/block/gds.log

$(BLOCK).v: flow/netlist.tcl
	tclsh flow/netlist.tcl $@

# The report's cell area is OpenROAD's design area, which carries single
# precision. A miss of the 0.0001 um2 bound passes here only while
# signoff/pending lists it as uxret:area:flow_precision, and any other
# failure of the sum fails.
block: $(BLOCK).gds $(BLOCK).report $(BLOCK).v
	@cat $(BLOCK).report
	@echo
	@flow=$$(sed -n 's/^cell area *\([0-9.]*\) um2$$/\1/p' $(BLOCK).report); \
	[ -n "$$flow" ] || { echo "block: no cell area in $(BLOCK).report" >&2; exit 1; }; \
	AREA_LEF="$(BLOCK_LEF)" AREA_DEF=$(BLOCK).def AREA_FLOW=$$flow $(OPENROAD) report/area.tcl \
	    > build/block/area.txt 2>&1; \
	status=$$?; \
	cat build/block/area.txt; \
	listed=$$(grep -c '^uxret:area:flow_precision ' signoff/pending); \
	apart=$$(grep -c '^report/area.tcl: .* and AREA_FLOW .* um2 apart, more than 0.0001 um2$$' build/block/area.txt); \
	if [ $$status -eq 0 ] && [ $$listed -ne 0 ]; then \
	    echo "block: the cell areas agree, so uxret:area:flow_precision must leave signoff/pending" >&2; exit 1; \
	elif [ $$status -ne 0 ] && { [ $$listed -eq 0 ] || [ $$apart -eq 0 ]; }; then \
	    exit 1; \
	elif [ $$status -ne 0 ]; then \
	    echo "block: listed miss uxret:area:flow_precision"; \
	fi

# licon.9, which neither deck that signoff runs codes, on every cell of both
# rows and on the routed block; with CELL=NAME on that cell's two views alone
UNCODED := $(foreach cell,$(VIEW_CELLS),build/hd/gds/uxret_hd__$(cell).gds) \
	$(foreach cell,$(filter $(HV_CELLS),$(VIEW_CELLS)),build/hv/gds/uxret_hv__$(cell).gds) \
	$(if $(CELL),,$(BLOCK).gds)
check-uncoded: $(UNCODED)
	@status=0; \
	for gds in $^; do \
	    $(PYTHON_EXE) checks/uncoded.py $$gds || status=1; \
	done; \
	exit $$status

test: all $(VENV)/bin/pytest
	@mkdir -p build/tests
	$(call timed,lib,$(MAKE) --no-print-directory -j$(JOBS) lib)
	$(call timed,unit,tclsh tests/all.tcl -tmpdir build/tests)
	$(MAKE) --no-print-directory kit-stress
	$(call timed,pytest,$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests)
	$(MAKE) --no-print-directory check-separation
	$(MAKE) --no-print-directory check-rows
	$(MAKE) --no-print-directory check-pins
	$(MAKE) --no-print-directory area
	$(MAKE) --no-print-directory block
	$(MAKE) --no-print-directory check-uncoded
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory strike-report
	$(MAKE) --no-print-directory pending

# pytest in a venv that still sees the klayout module of PYTHON_EXE
$(VENV)/bin/pytest: tests/requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -r tests/requirements.txt
	touch $@

# every cell with a hardening table, on the source row and on the target row
HARDENED_VIEWS := $(foreach cell,$(HARDENED),build/hd/gds/uxret_hd__$(cell).gds) \
	$(foreach cell,$(filter $(HV_CELLS),$(HARDENED)),build/hv/gds/uxret_hv__$(cell).gds)
check-separation: $(HARDENED_VIEWS)
	@[ -n "$(HARDENED)" ] || { echo "check-separation: no hardening table found" >&2; exit 1; }
	@status=0; \
	for gds in $^; do \
	    cell=$$(basename $$gds .gds); \
	    echo "$$cell:"; \
	    $(PYTHON_EXE) checks/separation.py $$gds \
	        cells/$${cell#uxret_h?__}/uxret_hd__$${cell#uxret_h?__}.hardening.tcl || status=1; \
	done; \
	exit $$status

# every signal pin of the target library on a track crossing
check-pins: build/hv/lef/uxret_hv.lef
	tclsh checks/pins.tcl $<

# only SIGNOFF PASS signs off; OPEN passes here while every failure is on signoff/pending
signoff: all lib $(BLOCK).odb $(BLOCK).gds $(BLOCK).v
	@for configuration in $(CONFIGURATIONS); do \
	    $(call timed,signoff-$$configuration,signoff run signoff/$$configuration.toml) \
	        2>&1 | tee build/signoff-$$configuration.txt; \
	    status=$${PIPESTATUS[0]}; \
	    verdict=$$(grep '^SIGNOFF ' build/signoff-$$configuration.txt | tail -n 1); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit 1 ;; \
	        *) echo "signoff/$$configuration.toml: $${verdict:-no verdict}" >&2; exit 1 ;; \
	    esac; \
	done

# The strike bench's line for each strike, as signoff's runs of it printed
# them. signoff's report keeps only the counts.
strike-report:
	@status=0; \
	for configuration in uxret_hv compare; do \
	    logs=$$(ls build/signoff/$$configuration/spec/strike/*/command.log 2>/dev/null); \
	    [ -n "$$logs" ] || { echo "strike-report: signoff/$$configuration.toml left no run of the strike bench" >&2; status=1; continue; }; \
	    for log in $$logs; do \
	        echo "$$log:"; \
	        lines=$$(grep -E '^(single|pair|plain|schematic)_[a-z0-9_]+ = [0-9]+$$' $$log); \
	        [ -n "$$lines" ] || { echo "strike-report: no strike line in $$log" >&2; status=1; continue; }; \
	        echo "$$lines"; \
	    done; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
