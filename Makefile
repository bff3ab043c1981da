SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= channel
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all rtl sim channel signoff pending test check clean layout extracted lef device-cells plots crossings records flow curves pair-drift

all: rtl

rtl: build/rtl/lazosc_counter_cosim.vvp build/rtl/lazosc_pair_counter_cosim.vvp

build/rtl/lazosc_counter_cosim.vvp: rtl/lazosc_counter.sv rtl/lazosc_edge_counter.sv rtl/lazosc_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/lazosc_pair_counter_cosim.vvp: rtl/lazosc_pair_counter.sv rtl/lazosc_edge_counter.sv rtl/lazosc_pair_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# one bench at one corner, while designing
sim: rtl extracted
	$(SIGNOFF) sim signoff/lazosc.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

channel:
	$(MAKE) sim BENCH=channel CORNER=tt

# every configuration, side by side: make -k -j signoff
signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: rtl extracted lef
	$(SIGNOFF) run signoff/$*.toml -j $(JOBS)

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test:
	$(PYTHON) -m pytest -q tests

# every step runs, and the target fails at the end if any did
check:
	status=0; $(MAKE) -k -j 4 signoff || status=1; $(MAKE) pending; $(MAKE) test || status=1; exit $$status

# drawn layouts, into build/gds; the pair places the drawn leaf cells
LAYOUT_CELLS := lazosc_amp lazosc_ref lazosc_sqin lazosc_sqbuf
DRAWN_CELLS := $(LAYOUT_CELLS) lazosc_pair
PAIR_SCHEMATICS := spice/lazosc_pair.spice spice/lazosc_ref.spice spice/lazosc_amp.spice spice/lazosc_squarer.spice \
	spice/lazosc_sqin.spice spice/lazosc_sqbuf.spice

layout: $(DRAWN_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON_EXE) $<

build/gds/lazosc_pair.gds: layout/lazosc_pair.py layout/devices.py $(LAYOUT_CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) $<

# Magic's extraction with the sidewall capacitance of the poly bars added, which neither the kit's
# resistor model nor Magic gives; the configurations sign off on this netlist
extracted: $(DRAWN_CELLS:%=build/own/%.spice)

build/own/%.spice: build/gds/%.gds spice/%.spice tools/sidewall.py
	$(SIGNOFF) extract layout/cells.toml $* --to build/magic
	mkdir -p $(@D)
	$(PYTHON) tools/sidewall.py build/magic/$*.spice $@

# the buffer stage has no poly bar, which tools/sidewall.py refuses, so its netlist is Magic's as it is
build/own/lazosc_sqbuf.spice: build/gds/lazosc_sqbuf.gds spice/lazosc_sqbuf.spice
	$(SIGNOFF) extract layout/cells.toml lazosc_sqbuf --to build/magic
	mkdir -p $(@D)
	cp build/magic/lazosc_sqbuf.spice $@

# the pair is extracted flat, its children included, with its own configuration
build/own/lazosc_pair.spice: build/gds/lazosc_pair.gds layout/pair.toml $(PAIR_SCHEMATICS) tools/sidewall.py
	$(SIGNOFF) extract layout/pair.toml lazosc_pair --to build/magic
	mkdir -p $(@D)
	$(PYTHON) tools/sidewall.py build/magic/lazosc_pair.spice $@

# abstract views of the drawn cells, which the configurations' lef check reads; never committed
lef: $(DRAWN_CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && CELL=$* GDS=$(CURDIR)/$< magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/lef.tcl > $*.log 2>&1
	test -s $@

# pictures of the drawn cells for the documents
plots: layout
	for cell in $(DRAWN_CELLS); do \
		$(PYTHON_EXE) layout/plot_cell.py build/gds/$$cell.gds doc/layout/$$cell.png || exit 1; \
	done

# the device test cells have no bench, so only their drc and lvs are run
device-cells:
	$(PYTHON_EXE) layout/device_cells.py
	$(SIGNOFF) run layout/device_cells.toml --only drc,lvs

# block benches at the crossings of the corners, outside CI, on the schematic and on the extracted netlists
CROSSINGS := ss_1v7_70c,ff_1v7_70c,ff_1v9_m20c,sf_1v7_m20c,sf_1v9_70c,fs_1v7_m20c,fs_1v9_70c,tt_rc_high,tt_rc_low
CROSSING_BENCHES := negres noise amp_loop duty squarer_loop ref_enable ref_ramp ref_loop channel

# a missed row ends signoff sim with an error; both runs are still made and recorded
crossings: rtl extracted
	-$(SIGNOFF) sim crossings/lazosc.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --schematic -j $(JOBS) \
		--out build/crossings/schematic
	-$(SIGNOFF) sim crossings/lazosc.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings/extracted

# the counter through the kit's stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

# the datasheet's curves and its disabled current: bench runs on the extracted netlists, then the pictures; the channel
# misses the open swing margin at ff_hot, so its exit status is not taken
CURVE_CORNERS := tt,ss_cold,ff_hot

curves: rtl extracted
	-$(SIGNOFF) sim datasheet/lazosc.toml channel --corner $(CURVE_CORNERS) -j $(JOBS) --out build/curves/channel
	$(SIGNOFF) sim datasheet/lazosc.toml negres_sweep --corner $(CURVE_CORNERS) -j $(JOBS) --out build/curves/negres_sweep
	$(SIGNOFF) sim datasheet/lazosc.toml disabled --corner $(CURVE_CORNERS) -j $(JOBS) --out build/curves/disabled
	$(SIGNOFF) sim datasheet/lazosc.toml duty --corner $(CURVE_CORNERS) --samples 0 -j $(JOBS) \
		--at vin_peak=0.05,0.075,0.11,0.16,0.24,0.36,0.54,0.8 --out build/curves/duty
	$(PYTHON) datasheet/plots.py --negres build/curves/negres_sweep --duty build/curves/duty \
		--startup build/curves/channel --lm-sweep build/records/lm_sweep.csv

# long records on the real-number model, outside CI: the model bench at tt sets its parameters
records: rtl extracted
	$(SIGNOFF) sim signoff/lazosc.toml model --corner tt --out build/records/bench
	$(PYTHON) tools/records.py build/records/bench/spec/model/tt build/records doc/records.rst

# drift of the pair against temperature, outside CI: the pulling bench with the supply held at 1.8 V,
# over fixed-seed mismatch samples; a sample that gives no figure is recorded as such
DRIFT_SAMPLES ?= 5
DRIFT_COMMAND = $(SIGNOFF) sim drift/lazosc.toml pair_pulling --corner tt_m20c,tt_27c,tt_70c --at vstep=0 \
	--samples $(DRIFT_SAMPLES)

pair-drift: rtl extracted
	-$(DRIFT_COMMAND) -j $(JOBS) --out build/pair_drift
	$(PYTHON) tools/pair_drift.py build/pair_drift/spec/pair_pulling doc/records.rst "$(DRIFT_COMMAND)"

clean:
	rm -rf build
