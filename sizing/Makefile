# Guimon sizing: device tables from the kit's models, then the block sizes.
#   make -C sizing tables   ngspice sweeps -> tables/*.csv (about a minute on 2 cores)
#   make -C sizing sizes    tables -> sizes.md (fails when a sizing rule is not met)
PYTHON ?= python3
JOBS ?= 2

.PHONY: all tables sizes
all: sizes

tables:
	$(PYTHON) sweep.py --jobs $(JOBS)

sizes:
	$(PYTHON) size.py
