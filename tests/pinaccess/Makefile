# Pin access check tests

ROOT := $(abspath ../..)

.PHONY: all

all:
	@echo "pinaccess: pin access check cases"
	cd $(ROOT) && tclsh tests/pinaccess/test_check_pin_access.tcl
