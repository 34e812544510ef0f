# sown-ring own tests

SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),python3)
ROOT := $(abspath ..)
export FLOW_HOME ?= /opt/orfs/flow
CELLS := sr_ring_stage_1 sr_arbiter_1

.PHONY: all image image-check pinaccess pinaccess-check lefpins lefpins-check char crosscheck benches doc block template rings

all: image-check image pinaccess-check pinaccess lefpins-check lefpins char crosscheck benches doc block template rings

# Image rule on every built cell
image-check:
	@echo "tests: image check on built cells"
	cd $(ROOT) && $(PYTHON) layout/check_image.py build/gds $(CELLS)

# Image check against damaged copies
image:
	@echo "tests: image check cases"
	cd $(ROOT) && $(PYTHON) tests/image/test_check_image.py build/gds tests/cases/image build/tests/image

# Router's pin access on every built cell, beside kit cells
pinaccess-check:
	@echo "tests: pin access check on built cells"
	cd $(ROOT) && PIN_ACCESS_LEFS="$(foreach cell,$(CELLS),build/lef/$(cell).lef)" PIN_ACCESS_WORK=build/pinaccess \
		openroad -no_splash -exit -no_init layout/check_pin_access.tcl

# Pin access check against its cases
pinaccess:
	@echo "tests: pin access check cases"
	$(MAKE) -C pinaccess

# LEF pins on every built cell, against each built Liberty
lefpins-check:
	@echo "tests: LEF pin check on built cells"
	cd $(ROOT) && for liberty in build/lib/*.lib; do \
		tclsh layout/check_lef_pins.tcl $$liberty $(foreach cell,$(CELLS),build/lef/$(cell).lef cells/$(cell).spice) || exit 1; \
	done

# LEF pin check against damaged copies
lefpins:
	@echo "tests: LEF pin check cases"
	$(MAKE) -C lefpins

# Characteriser
char:
	@echo "tests: characteriser"
	$(MAKE) -C char

# Liberty against independent figures
crosscheck:
	@echo "tests: Liberty against an independent deck and a hand calculation"
	$(MAKE) -C crosscheck

# Benches' own checks: ring frequency from Liberty, arbiter bisection and resolution
benches:
	@echo "tests: ring frequency from Liberty"
	cd $(ROOT) && tclsh tests/benches/test_ring_liberty.tcl
	@echo "tests: arbiter bench and its second deck"
	cd $(ROOT) && tclsh tests/benches/test_arbiter.tcl

# Datasheet figures' tools
doc:
	@echo "tests: mismatch histogram"
	cd $(ROOT) && tclsh tests/doc/test_histogram.tcl
	@echo "tests: arbiter sweep"
	cd $(ROOT) && tclsh tests/doc/test_arbiter_sweep.tcl
	@echo "tests: routed block figures"
	cd $(ROOT) && tclsh tests/doc/test_routed_figures.tcl
	@echo "tests: routed block pictures and template boxes"
	cd $(ROOT) && PYTHON_EXE=$(PYTHON) tclsh tests/doc/test_block_pictures.tcl

# Tracker block: step checker of the gate-level log, netlist and SDF for Icarus,
# block stages with the block selection of sta.tcl, loop cuts, run_cases.tcl
# and the handshake faults
block:
	@echo "tests: step checker of the tracker block"
	cd $(ROOT) && tclsh tests/block/test_check_steps.tcl
	@echo "tests: netlist and SDF for Icarus"
	cd $(ROOT) && tclsh tests/block/test_icarus_sdf.tcl
	@echo "tests: block stages and the block selection of sta.tcl"
	cd $(ROOT) && tclsh tests/block/test_stages.tcl
	@echo "tests: loop cuts of the block's timing"
	cd $(ROOT) && tclsh tests/block/test_loop_cuts.tcl
	@echo "tests: delay chain timing of the block"
	cd $(ROOT) && tclsh tests/block/test_chain.tcl
	@echo "tests: block selection and probe check of the gate-level cases"
	cd $(ROOT) && tclsh tests/block/test_run_cases.tcl
	@echo "tests: gate-level cases against the handshake faults, on copies of the synthesised netlist"
	cd $(ROOT) && tclsh tests/block/test_handshake_faults.tcl

# Template check of the tracker block: its cases, then damaged copies of the routed block
template:
	@echo "tests: template check cases"
	cd $(ROOT) && tclsh tests/template/test_template_check.tcl
	@echo "tests: template check on the routed block"
	cd $(ROOT) && openroad -no_init -no_splash -exit tests/template/test_template_block.tcl

# Rings of the routed block: cut-out, simulation figures, extraction's
# refusals, then deliberate tap loads, in the cut and in the layout
rings:
	@echo "tests: ring cut-out of the extraction"
	cd $(ROOT) && tclsh tests/rings/test_ring_cut.tcl
	@echo "tests: ring simulation figures, findings and logs"
	cd $(ROOT) && tclsh tests/rings/test_ring_sim.tcl
	@echo "tests: ring extraction's refused inputs"
	cd $(ROOT) && tclsh tests/rings/test_ring_extract.tcl
	@echo "tests: ring offset check against a tap load in ring B, 1 to 2 minutes of ngspice"
	cd $(ROOT) && tclsh tests/rings/test_ring_fault.tcl
	@echo "tests: ring offset check against a wire beside ring B's tap in the layout, 1 to 2 minutes of ngspice"
	cd $(ROOT) && PYTHON_EXE=$(PYTHON) tclsh tests/rings/test_ring_layout_fault.tcl
