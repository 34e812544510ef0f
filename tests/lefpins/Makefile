# LEF pin check tests

ROOT := $(abspath ../..)

.PHONY: all
all:
	cd $(ROOT) && tclsh tests/lefpins/test_check_lef_pins.tcl
