SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= channel
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all rtl sim channel signoff pending test check clean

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

clean:
	rm -rf build
