# sown-ring own tests

SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),python3)
ROOT := $(abspath ..)
CELLS := sr_ring_stage_1

.PHONY: all image image-check char crosscheck

all: image-check image char crosscheck

# Image rule on every built cell
image-check:
	@echo "tests: image check on built cells"
	cd $(ROOT) && $(PYTHON) layout/check_image.py build/gds $(CELLS)

# Image check against damaged copies
image:
	@echo "tests: image check cases"
	cd $(ROOT) && $(PYTHON) tests/image/test_check_image.py build/gds tests/cases/image build/tests/image

# Characteriser
char:
	@echo "tests: characteriser"
	$(MAKE) -C char

# Liberty against independent figures
crosscheck:
	@echo "tests: Liberty against an independent deck and a hand calculation"
	$(MAKE) -C crosscheck
