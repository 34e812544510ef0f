# Liberty cross-check and its tests

SHELL := /bin/bash
ROOT := $(abspath ../..)
RUN := $(ROOT)/build/tests/crosscheck/deck
LIBERTY := $(ROOT)/lib/sown_ring_typ_1p20V_25C.lib

.PHONY: all check tests

all: tests check

# Independent deck, then the comparison
check:
	@echo "crosscheck: independent deck at one grid point"
	rm -rf $(RUN) && mkdir -p $(RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/
	cd $(RUN) && PDK=ihp-sg13g2 ngspice -b $(ROOT)/tests/crosscheck/stage_delay.sp > stage_delay.out 2>&1
	tclsh crosscheck.tcl $(LIBERTY) $(RUN)/stage_delay.out

tests:
	cd $(ROOT) && tclsh tests/crosscheck/test_crosscheck.tcl
