PYTHON ?= python3
JOBS ?= 2

.PHONY: all tables sizes
all: sizes

tables:
	$(PYTHON) sweep.py --jobs $(JOBS)

sizes:
	$(PYTHON) size.py
