SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= channel
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all rtl sim channel signoff pending test check clean layout device-cells

all: rtl

rtl: build/rtl/lazosc_counter_cosim.vvp

build/rtl/lazosc_counter_cosim.vvp: rtl/lazosc_counter.sv rtl/lazosc_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# one bench at one corner, while designing
sim: rtl
	$(SIGNOFF) sim signoff/lazosc.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

channel:
	$(MAKE) sim BENCH=channel CORNER=tt

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test:
	$(PYTHON) -m pytest -q tests

check: signoff pending test

# drawn layouts, into build/gds
layout:
	$(PYTHON_EXE) layout/device_cells.py

# the device test cells have no bench, so only their drc and lvs are run
device-cells: layout
	$(SIGNOFF) run layout/device_cells.toml --only drc,lvs

clean:
	rm -rf build
