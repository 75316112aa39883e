# ginstrobe: build, loop run and tests
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

include rtl/Makefile.inc
include model/Makefile.inc

.PHONY: setup build test loop wake signoff ci crossings layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib numpy

build: cosim layout

# Drawn blocks; KLayout's Python holds the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: build/layout/fine_interp.gds

build/layout/fine_interp.gds: layout/fine_interp.py
	$(KLAYOUT_PYTHON) layout/fine_interp.py --out $@

test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# Transistor loop at typical, with the lock-transient plot
loop: setup build
	PYTHONPATH=. SIGNOFF_DIR=$(CURDIR)/build/loop $(PYTHON) benches/loop.py --plot doc/plots/lock_transient.png

# Transistor wake from standby at one corner, run by hand
CORNER ?= typical
wake: setup build
	PYTHONPATH=. SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/wake/$(CORNER) $(PYTHON) benches/wake.py

signoff: build
	signoff run signoff/ginstrobe.toml

ci:
	bash .ci/run

# Shortest bench of every block at the crossings of the specification's ranges, outside CI
CROSSINGS_DIR ?= build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS = slow_cold,fast_hot,slow_bcs,fast_wcs

crossings: build
	signoff validate crossings/crossings.toml
	signoff sim crossings/crossings.toml coarse fine bias pd --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) \
		--out $(CROSSINGS_DIR)
