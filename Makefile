# sown-ring build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/sown_ring.toml

# Library contents
CELLS := sr_ring_stage_1 sr_arbiter_1
# Bare images, one of each cell width, for the image check
TILES := $(sort $(foreach cell,$(CELLS),$(shell sed -n 's/^set tiles \([0-9]*\)$$/\1/p' layout/cells/$(cell).tcl)))
IMAGES := $(addprefix sr_image_,$(TILES))
CORNERS := typ_1p20V_25C slow_1p08V_125C

GDS := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS) $(IMAGES)))
BUILT_LEF := $(addprefix build/lef/,$(addsuffix .lef,$(CELLS)))
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,$(CELLS)))
BUILT_LIB := $(addprefix build/lib/sown_ring_,$(addsuffix .lib,$(CORNERS)))
BUILT_VERILOG := $(addprefix build/verilog/,$(addsuffix .v,$(CELLS)))

.PHONY: all cells lef extract lib verilog block-netlist block block-rings block-sim views test signoff doc clean
.DELETE_ON_ERROR:
.SECONDARY:

all: cells lef extract lib verilog

# Layout
cells: $(GDS)
lef: $(BUILT_LEF)

build/magic/%.raw.gds: layout/build.tcl layout/image.tcl $(wildcard layout/cells/*.tcl)
	@mkdir -p build/magic
	$(MAGIC) layout/build.tcl $* build/magic > build/magic/$*.log 2>&1 || { tail -20 build/magic/$*.log; exit 1; }
	@test -s $@

build/magic/%.lef: build/magic/%.raw.gds
	@test -s $@

build/gds/%.gds: build/magic/%.raw.gds layout/finish_gds.py
	@mkdir -p build/gds
	$(PYTHON) layout/finish_gds.py $< $@

build/lef/%.lef: build/magic/%.lef
	@mkdir -p build/lef
	cp $< $@

# Extraction by signoff, the netlist that its checks simulate
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# Characterisation and models
lib: $(BUILT_LIB)
verilog: $(BUILT_VERILOG)

build/lib/sown_ring_%.lib: $(EXTRACTED) $(wildcard char/*.tcl char/templates/*)
	@mkdir -p build/lib
	tclsh char/characterise.tcl --corner $* --out $@ $(CELLS)

build/verilog/%.v: build/lib/sown_ring_typ_1p20V_25C.lib char/liberty_to_verilog.tcl
	@mkdir -p build/verilog
	tclsh char/liberty_to_verilog.tcl $< $* $@

# Runs side by side in the block's simulations
BLOCK_JOBS ?= 2

# Ring figures of the routed block, whose ring period the block's timing
# and gate-level cases take
RING_WORK := build/block/rings
RING_FIGURES := $(RING_WORK)/figures.txt

# Tracker block: gate-level netlist, then timing and SDF at each corner
BLOCK_SDF := build/block/puf_tracker_typ.sdf build/block/puf_tracker_slow.sdf

block-netlist: $(BLOCK_SDF)

build/block/puf_tracker.v: block/rtl/puf_tracker.v block/synth.tcl $(wildcard lib/*.lib)
	@mkdir -p build/block
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/block/synth.log -c block/synth.tcl

build/block/puf_tracker_%.sdf: build/block/puf_tracker.v $(RING_FIGURES) block/sta.tcl block/stages.tcl block/loop_cuts.tcl block/chain.tcl \
		signoff/sown_ring.limits.toml $(wildcard lib/*.lib)
	set -o pipefail; PDK_ROOT=$(PDK_ROOT) STA_CORNER=$* sta -no_init -no_splash -exit block/sta.tcl | tee build/block/sta_$*.log

# Routed tracker block with the ring templates, by OpenROAD-flow-scripts
# The flow runs whole each time, from the netlist of block/synth.tcl.
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= $(shell nproc)
FLOW_WORK := build/block/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/puf_tracker/base
BLOCK_FLOW_SOURCES := block/config.mk block/puf_tracker.sdc block/make_tracks.tcl block/connect.tcl \
	block/template.tcl block/template_place.tcl block/template_wire.tcl
BLOCK_ROUTED := $(addprefix build/block/6_final.,odb gds v spef)

# Check that the two ring templates are alike after the flow
block: build/block/template_dump.txt
	tclsh block/template_check.tcl build/block/template_dump.txt

build/block/template_dump.txt: build/block/6_final.odb block/template_dump.tcl
	TEMPLATE_ODB=build/block/6_final.odb TEMPLATE_DUMP=$@ \
		openroad -no_init -no_splash -exit block/template_dump.tcl

build/block/6_final.odb: build/block/puf_tracker.v $(BLOCK_FLOW_SOURCES) $(GDS) $(wildcard lef/*.lef lib/*.lib)
	rm -rf $(FLOW_WORK) $(BLOCK_ROUTED)
	@echo "block: OpenROAD-flow-scripts on $(FLOW_CORES) cores, log in build/block/flow.log"
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		PROJECT=$(CURDIR) WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) \
		> build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }
	@grep '^template:' build/block/flow.log
	@sed -n '/^Log .*Elapsed/,/^Total/p' build/block/flow.log | tail -1
	cp $(addprefix $(FLOW_RESULTS)/6_final.,gds v spef) build/block/
	cp $(FLOW_RESULTS)/6_final.odb $@

$(filter-out %.odb,$(BLOCK_ROUTED)): build/block/6_final.odb

# Rings of the routed block: extraction by Magic, one cut-out for each
# ring, and their frequencies and offset at both corners in ngspice
block-rings: $(RING_FIGURES)

$(RING_WORK)/puf_tracker_rc.spice: build/block/6_final.gds build/block/template_dump.txt block/ring_extract.tcl
	@mkdir -p $(RING_WORK)
	RING_GDS=build/block/6_final.gds RING_DUMP=build/block/template_dump.txt RING_WORK=$(RING_WORK) \
		$(MAGIC) block/ring_extract.tcl > $(RING_WORK)/extract.log 2>&1 || { tail -20 $(RING_WORK)/extract.log; exit 1; }
	@grep '^ring extract:' $(RING_WORK)/extract.log

$(RING_WORK)/ring_a.spice: $(RING_WORK)/puf_tracker_rc.spice block/ring_cut.tcl
	tclsh block/ring_cut.tcl $(RING_WORK)

$(RING_FIGURES): $(RING_WORK)/ring_a.spice block/ring_sim.tcl block/ring_deck.sp \
		build/extracted/sr_ring_stage_1.spice $(wildcard char/*.tcl)
	PDK_ROOT=$(PDK_ROOT) tclsh block/ring_sim.tcl --jobs $(BLOCK_JOBS) $(RING_WORK)

# Routed tracker block: timing and SDF at each corner, with its parasitics
BLOCK_ROUTED_SDF := build/block/routed/puf_tracker_typ.sdf build/block/routed/puf_tracker_slow.sdf

build/block/routed/puf_tracker_%.sdf: build/block/6_final.odb $(RING_FIGURES) block/sta.tcl block/stages.tcl block/loop_cuts.tcl block/chain.tcl \
		signoff/sown_ring.limits.toml $(wildcard lib/*.lib)
	@mkdir -p build/block/routed
	set -o pipefail; PDK_ROOT=$(PDK_ROOT) STA_BLOCK=routed STA_CORNER=$* sta -no_init -no_splash -exit block/sta.tcl | tee build/block/routed/sta_$*.log

# Gate-level cases of the tracker block at both corners, synthesised then routed
block-sim: build/block/puf_tracker.v $(RING_FIGURES) $(BLOCK_SDF) $(BLOCK_ROUTED_SDF)
	PDK_ROOT=$(PDK_ROOT) tclsh block/bench/run_cases.tcl --jobs $(BLOCK_JOBS)
	PDK_ROOT=$(PDK_ROOT) tclsh block/bench/run_cases.tcl --jobs $(BLOCK_JOBS) --block routed

# Committed views from the build
views: all
	cp $(BUILT_LEF) lef/
	cp $(BUILT_LIB) lib/
	cp $(BUILT_VERILOG) cells/

# Central cells, the routed tracker block, its rings, its gate-level cases,
# own tests, then sign-off
test: all
	$(MAKE) block
	$(MAKE) block-rings
	$(MAKE) block-sim
	$(MAKE) -C tests
	signoff run $(CONFIG)

signoff: all
	signoff run $(CONFIG)

# Datasheet figures: the mismatch histogram of the last signoff run, the arbiter's sweep,
# pictures and figures of the routed tracker block
doc: build/extracted/sr_arbiter_1.spice build/block/6_final.odb
	tclsh doc/histogram.tcl build/signoff/sown_ring/spec build/doc/pair_histogram.svg
	for corner in typ slow; do \
		PDK_ROOT=$(PDK_ROOT) tclsh doc/arbiter_sweep.tcl build/extracted/sr_arbiter_1.spice build/doc --corner $$corner || exit 1; \
	done
	TEMPLATE_BOXES_ODB=build/block/6_final.odb TEMPLATE_BOXES_OUT=build/doc/template_boxes.txt \
		openroad -no_splash -no_init -exit doc/template_boxes.tcl
	$(PYTHON) doc/block_pictures.py build/block/6_final.gds build/doc/template_boxes.txt \
		$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp build/doc
	ROUTED_FIGURES_BLOCK=build/block ROUTED_FIGURES_OUT=build/doc/routed_figures.txt \
		openroad -no_splash -no_init -exit doc/routed_figures.tcl

# Arbiter variants: the sweep's time constant and resolution of each
# variant in doc/arbiter_variants and of the drawn schematic, at both
# corners, in two views. The devices view sets the kit model's
# pre_layout to 0, as extraction does: the schematic view adds the
# model's own estimate of overlap and fringe capacitance, and neither
# view has wiring.
VARIANT_NAMES := drawn $(sort $(basename $(notdir $(wildcard doc/arbiter_variants/*.spice))))
VARIANT_WORK := build/doc/variants
VARIANT_RUNS := $(foreach name,$(VARIANT_NAMES),$(foreach view,schematic devices,$(foreach corner,typ slow,\
	$(VARIANT_WORK)/$(name)_$(view)_$(corner).txt)))

.PHONY: arbiter-variants
arbiter-variants: $(VARIANT_RUNS)
	@echo "variant view corner: tau, resolution at 1 ps past the balance"
	@for run in $(VARIANT_RUNS); do \
		echo "$$(basename $$run .txt): $$(sed -n 's/^arbiter sweep: tau \([0-9.]*\) ps.*/tau \1 ps/p' $$run)," \
			"$$(sed -n 's/^arbiter sweep: skew .*, d +1 ps, winner A, resolve \(.*\)/resolve \1/p' $$run)"; \
	done

$(VARIANT_WORK)/drawn_schematic.spice: cells/sr_arbiter_1.spice
	@mkdir -p $(VARIANT_WORK)
	cp $< $@

$(VARIANT_WORK)/%_schematic.spice: doc/arbiter_variants/%.spice
	@mkdir -p $(VARIANT_WORK)
	cp $< $@

$(VARIANT_WORK)/%_devices.spice: $(VARIANT_WORK)/%_schematic.spice
	sed 's/ l=0.13u$$/ l=0.13u pre_layout=0/' $< > $@
	@grep -q pre_layout=0 $@

$(VARIANT_WORK)/%_typ.txt: $(VARIANT_WORK)/%.spice doc/arbiter_sweep.tcl
	set -o pipefail; PDK_ROOT=$(PDK_ROOT) tclsh doc/arbiter_sweep.tcl $< $(VARIANT_WORK)/$* --corner typ | tee $@.part
	mv $@.part $@

$(VARIANT_WORK)/%_slow.txt: $(VARIANT_WORK)/%.spice doc/arbiter_sweep.tcl
	set -o pipefail; PDK_ROOT=$(PDK_ROOT) tclsh doc/arbiter_sweep.tcl $< $(VARIANT_WORK)/$* --corner slow | tee $@.part
	mv $@.part $@

clean:
	rm -rf build
