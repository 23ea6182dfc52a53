SHELL := /bin/bash
PYTHON ?= python3

include rtl/rtl.mk

.PHONY: all deps convert test plots sizing layout layout-png clean

all: rtl layout

# the registry packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# flash bank GDS, never committed
layout: deps
	$(PYTHON) layout/guimon_flash.py

# layout pictures for the docs, read from that GDS with KLayout
layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/guimon_flash.gds guimon_flash docs/img/guimon_flash_layout.png
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/guimon_flash.gds guimon_cmp docs/img/guimon_cmp_layout.png

sizing:
	$(MAKE) -C sizing tables sizes

CONVERT_RUN = build/signoff/guimon.sim.conv08/spec/conv08/tt

convert: deps rtl layout
	signoff sim signoff/guimon.toml conv08 --corner tt --samples 0
	$(PYTHON) -m guimon.conv_post --range 0.8 --file $(CONVERT_RUN)/conv.txt --table

test: deps
	bash tests/run_all.sh

# the datasheet's plots, from a whole signoff run (RUN, the folder of signoff/guimon.toml's run)
RUN ?= build/signoff/guimon
plots: deps
	$(PYTHON) docs/plots.py $(RUN)

clean:
	rm -rf build

# each block's shortest bench at the crossings of benches/crossings.toml; outside CI
CROSSINGS = ff_hot_lowv ss_cold_highv tt_rc_high tt_rc_low
CROSSING_BENCHES ?= cmp_delay hold taps

.PHONY: crossings
crossings: rtl layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: failed" ; \
	    done ) & \
	done; wait
	grep -h -E '^[a-z0-9_]+ [a-z_]+: ' build/crossings/*.log

# the converter at tt with the logic as its transistors; outside CI
.PHONY: conv-gates
conv-gates: rtl layout
	mkdir -p build/gates
	/usr/bin/time -v signoff sim benches/gates.toml conv_gates --corner tt --samples 0 \
	  > build/gates/conv_gates.log 2>&1
	grep -E 'conv_gates tt' build/gates/conv_gates.log
