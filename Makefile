# Guimon: build, convert and test.
#   make            the logic netlist (build/rtl) and the sizing tables
#   make convert    the converter at typical on the twelve levels: codes against ideal
#   make test       what CI runs: build, pytest, signoff run on each configuration, pending list
SHELL := /bin/bash
PYTHON ?= python3

include rtl/rtl.mk

.PHONY: all convert test sizing clean

all: rtl

sizing:
	$(MAKE) -C sizing tables sizes

CONVERT_RUN = build/signoff/guimon.sim.conv08/spec/conv08/tt

convert: rtl
	signoff sim signoff/guimon.toml conv08 --corner tt --samples 0
	$(PYTHON) -m guimon.conv_post --range 0.8 --file $(CONVERT_RUN)/conv.txt --table

test:
	bash tests/run_all.sh

clean:
	rm -rf build
