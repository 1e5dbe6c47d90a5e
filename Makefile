SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := iwf_cmp iwf_ladder iwf_srl iwf_mux2 iwf_clkdrv iwf_cin
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.DELETE_ON_ERROR:

.PHONY: all build netlists seq stim layout blocks typical test pytest signoff pending clean doc-figures layout-figure
.PHONY: crossings mismatch offset-ss100 flow cm-sweep clock-stops source-impedance

all: build typical

build: netlists seq stim layout blocks

netlists: $(NETLISTS)

# xschem comments out the top .subckt line unless it writes an LVS netlist,
# which would drop the junction areas, so the markers are restored here.
# Its exit code is not reliable, so the converter fails on a missing netlist.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(HOME)/.xschem build/xschem/$*
	@rm -f build/xschem/$*/$*.spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/xschem/$* $< > build/xschem/$*/xschem.log 2>&1 || true
	$(PYTHON) scripts/subckt_from_xschem.py build/xschem/$*/$*.spice $* > $@

# the drawn leaves: each layout/NAME.tcl writes build/layout/NAME.gds; the bank's schematic for
# LVS is one file of the comparator and the bank, the other leaves' are their xschem netlists
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/iwf_draw.tcl,$(wildcard layout/*.tcl)))

layout: $(DRAWN:%=build/layout/%.gds) build/layout/iwf_bank.spice

build/layout/%.gds: layout/%.tcl layout/iwf_draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@

build/layout/iwf_bank.spice: build/xschem/iwf_cmp.spice spice/iwf_bank.spice
	@mkdir -p build/layout
	cat build/xschem/iwf_cmp.spice spice/iwf_bank.spice > $@

stim: build/stim/codes.inc

build/stim/codes.inc: scripts/gen_stimuli.py
	$(PYTHON) scripts/gen_stimuli.py build/stim

# the IP with each analog block's vdda on a net of its own, for the power by block in the sndr bench
blocks: build/blocks/iwf_top_blocks.spice

build/blocks/iwf_top_blocks.spice: spice/iwf_adc.spice spice/iwf_top.spice scripts/block_supplies.py
	@mkdir -p build/blocks
	$(PYTHON) scripts/block_supplies.py spice/iwf_adc.spice spice/iwf_top.spice > $@

seq: build/seq/iwf_seq.spice

build/seq/kit_cells.v: scripts/kit_cells.py
	@mkdir -p build/seq
	$(PYTHON) scripts/kit_cells.py verilog $(STDCELLS) > $@

build/seq/iwf_seq.cir: rtl/iwf_seq.sv rtl/iwf_seq_synth.tcl build/seq/kit_cells.v
	TMPDIR=/tmp HD_LIB=$(HD_LIB) yosys -q -l build/seq/yosys.log -c rtl/iwf_seq_synth.tcl

# the benches take their kit buffers from this file too
SEQ_PORTS := vccd vssd clk pd d2 d1 d0 code2 code1 code0 ready

build/seq/iwf_seq.spice: build/seq/iwf_seq.cir scripts/kit_cells.py
	$(PYTHON) scripts/kit_cells.py spice $(STDCELLS) $< --ports "$(SEQ_PORTS)" \
		--extra sky130_fd_sc_hd__buf_1 > $@

# the typical benches run side by side, each into its own folder and log, printed when all are done
TYPICAL ?= codes sndr ramp

typical: build
	@mkdir -p build/typical
	@status=0; pids=""; for bench in $(TYPICAL); do \
		signoff sim signoff/iwf.toml $$bench --corner tt_1v80_27C --out build/typical/$$bench \
			> build/typical/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(TYPICAL); do cat build/typical/$$bench.log; done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# the sequencer through the stock OpenROAD flow, into build/flow; the flow bench runs the same script
flow:
	sh flow/run.sh

# the configurations run side by side, each into its own log, which is printed when all are done
signoff: build
	@status=0; pids=""; for c in $(CONFIGS); do \
		signoff run $$c > build/$$(basename $$c .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for c in $(CONFIGS); do cat build/$$(basename $$c .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: build
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# datasheet plots and CI time log from the last whole sign-off run
RUN ?= the last signoff run of signoff/iwf.toml in this work tree
SPEC ?= build/signoff/iwf/spec
SIGNOFF_CORNERS := --corner tt_1v80_27C --corner ss_1v62_0C --corner ff_1v98_70C
doc-figures:
	$(PYTHON) scripts/plot_sndr.py $(SPEC)/sndr/tt_1v80_27C build/stim/sndr.json 1.8 doc/sndr_tt.png
	$(PYTHON) scripts/plot_datasheet.py transfer $(SPEC) build/stim doc/transfer.png $(SIGNOFF_CORNERS)
	$(PYTHON) scripts/plot_datasheet.py wake $(SPEC) build/stim doc/wake_tt.png --corner tt_1v80_27C
	$(PYTHON) scripts/plot_datasheet.py offset $(SPEC) build/stim doc/offset.png $(SIGNOFF_CORNERS)
	$(PYTHON) scripts/plot_datasheet.py spectra $(SPEC) build/stim doc/spectrum_tt.png --corner tt_1v80_27C
	$(PYTHON) scripts/plot_model.py $(SPEC)/model/tt_1v80_27C doc/model_spectrum_tt.png \
		doc/model_linearity_tt.png
	$(PYTHON) scripts/steady_trips.py $(SPEC) "The run is $(RUN)." > doc/steady_trips.rst
	$(PYTHON) scripts/ci_time.py "Sign-off run time" "$(RUN)" build/signoff/iwf/spec build/signoff/iwf_bank/spec \
		> doc/ci_time.rst

# outside CI: the offset search with 100 samples at ss, recorded with its failures
JOBS ?= $(shell nproc)
offset-ss100: build
	signoff sim signoff/iwf.toml offset --corner ss_1v62_0C --samples 100 -j $(JOBS) \
		--out build/offset_ss100 > build/offset_ss100.log 2>&1 || true
	$(PYTHON) scripts/offset_record.py build/offset_ss100/spec/offset "Offset at ss, 100 samples" \
		"$(RUN)" > doc/offset_ss100.rst

# pictures of the drawn bank and of the other drawn leaves for the documents
LEAF_FIGURE := iwf_ladder iwf_cin iwf_clkdrv iwf_srl iwf_mux2
layout-figure: layout
	$(PYTHON_EXE) scripts/plot_layout.py 1600 doc/iwf_bank.png build/layout/iwf_bank.gds
	$(PYTHON_EXE) scripts/plot_layout.py 1600 doc/iwf_leaves.png $(LEAF_FIGURE:%=build/layout/%.gds)

# corners beyond the sign-off three, and mismatch on the ramp; neither is part of CI
CROSSINGS_CONFIG := crossings/iwf_crossings.toml
CROSSINGS := $(shell $(PYTHON) scripts/corner_names.py $(CROSSINGS_CONFIG))
CROSSINGS_BENCHES := codes wake pd steady delay
CROSSINGS_OUT ?= build/crossings

# the corners run side by side, one core each
crossings: build
	@mkdir -p $(CROSSINGS_OUT)
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | wc -l; \
		date -u +%Y-%m-%d; } > $(CROSSINGS_OUT)/run_stamp
	@status=0; pids=""; for corner in $(CROSSINGS); do \
		signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner -j 1 \
			--out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) scripts/collect_crossings.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) \
		"make crossings" > $(CROSSINGS_OUT)/crossings.rst || status=1; \
	if [ -s $(CROSSINGS_OUT)/crossings.rst ]; then cp $(CROSSINGS_OUT)/crossings.rst doc/crossings.rst; fi; \
	exit $$status

# the stamp is written after the run because signoff empties its folder first
MISMATCH_CONFIG := crossings/iwf_mismatch.toml
MISMATCH_CORNER := ss_1v62_0C
MISMATCH_OUT ?= build/mismatch
SAMPLES ?= 8

mismatch: build
	@stamp="$$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | wc -l) $$(date -u +%Y-%m-%d)"; \
	status=0; \
	signoff sim $(MISMATCH_CONFIG) ramp --corner $(MISMATCH_CORNER) --samples $(SAMPLES) -j $(JOBS) \
		--out $(MISMATCH_OUT) || status=1; \
	echo $$stamp > $(MISMATCH_OUT)/run_stamp; \
	$(PYTHON) scripts/collect_mismatch.py $(MISMATCH_CONFIG) $(MISMATCH_OUT) $(MISMATCH_CORNER) \
		"make mismatch SAMPLES=$(SAMPLES)" > $(MISMATCH_OUT)/mismatch.rst || status=1; \
	if [ -s $(MISMATCH_OUT)/mismatch.rst ]; then cp $(MISMATCH_OUT)/mismatch.rst doc/mismatch.rst; fi; \
	exit $$status

# outside CI: the input common mode swept at the three sign-off corners, two runs at a time.
# Each step simulates about 27 us, five to eight CPU minutes, so the sweep takes over two hours.
CM_SWEEP_CONFIG := crossings/iwf_cm_sweep.toml
CM_SWEEP_OUT ?= build/cm_sweep
CM_SWEEP_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_70C
CM_SWEEP_STEPS ?= -0.3,-0.25,-0.2,-0.15,-0.1,-0.05,0,0.05,0.1,0.15,0.2,0.25,0.3
CM_SWEEP_JOBS ?= 2
comma := ,
empty :=
space := $(empty) $(empty)

cm-sweep: build
	@mkdir -p $(dir $(CM_SWEEP_OUT))
	@stamp="$$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | wc -l) $$(date -u +%Y-%m-%d)"; \
	status=0; \
	signoff sim $(CM_SWEEP_CONFIG) cm_sweep --corner $(subst $(space),$(comma),$(CM_SWEEP_CORNERS)) \
		--at input_cm=$(CM_SWEEP_STEPS) -j $(CM_SWEEP_JOBS) --out $(CM_SWEEP_OUT) \
		> $(CM_SWEEP_OUT).log 2>&1 || status=1; \
	echo $$stamp > $(CM_SWEEP_OUT)/run_stamp; \
	$(PYTHON) scripts/cm_range.py $(CM_SWEEP_CONFIG) $(CM_SWEEP_OUT) "make cm-sweep" \
		$(CM_SWEEP_CORNERS:%=--corner %) > $(CM_SWEEP_OUT)/cm_range.rst || status=1; \
	if [ -s $(CM_SWEEP_OUT)/cm_range.rst ]; then cp $(CM_SWEEP_OUT)/cm_range.rst doc/cm_range.rst; fi; \
	exit $$status

# outside CI: clk held high, and in a second run low, for 1.5 us with pd low, at the sign-off corners.
# Each run simulates about 4.2 us, under a CPU minute at ff.
CLOCK_STOPS_CONFIG := crossings/iwf_clock_stops.toml
CLOCK_STOPS_OUT ?= build/clock_stops
CLOCK_STOPS_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_70C
CLOCK_STOPS_JOBS ?= 2

clock-stops: build
	@mkdir -p $(dir $(CLOCK_STOPS_OUT))
	@stamp="$$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | wc -l) $$(date -u +%Y-%m-%d)"; \
	status=0; \
	signoff sim $(CLOCK_STOPS_CONFIG) stop_high stop_low --corner $(subst $(space),$(comma),$(CLOCK_STOPS_CORNERS)) \
		-j $(CLOCK_STOPS_JOBS) --out $(CLOCK_STOPS_OUT) > $(CLOCK_STOPS_OUT).log 2>&1 || status=1; \
	echo $$stamp > $(CLOCK_STOPS_OUT)/run_stamp; \
	$(PYTHON) scripts/clock_stops.py $(CLOCK_STOPS_OUT) "make clock-stops" \
		$(CLOCK_STOPS_CORNERS:%=--corner %) > $(CLOCK_STOPS_OUT)/clock_stops.rst || status=1; \
	if [ -s $(CLOCK_STOPS_OUT)/clock_stops.rst ]; then cp $(CLOCK_STOPS_OUT)/clock_stops.rst doc/clock_stops.rst; fi; \
	exit $$status

# outside CI: the codes bench behind each source resistance, the pins' capacitance, and the kick
# behind a slow source with an outside capacitor on each pin, at the sign-off corners
SOURCE_CONFIG := crossings/iwf_source.toml
SOURCE_OUT ?= build/source_impedance
SOURCE_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_70C
SOURCE_STEPS ?= 1k,2k,5k,10k
SENSOR_SOURCES ?= 1k,10k
SENSOR_CAPACITORS ?= 0,22p,100p
SOURCE_JOBS ?= 2

source-impedance: build
	@mkdir -p $(SOURCE_OUT)
	@stamp="$$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | wc -l) $$(date -u +%Y-%m-%d)"; \
	status=0; corners=$(subst $(space),$(comma),$(SOURCE_CORNERS)); \
	signoff sim $(SOURCE_CONFIG) source_codes --corner $$corners --at rsrc=$(SOURCE_STEPS) -j $(SOURCE_JOBS) \
		--out $(SOURCE_OUT)/codes > $(SOURCE_OUT)/codes.log 2>&1 || status=1; \
	signoff sim $(SOURCE_CONFIG) pin_cap --corner $$corners -j $(SOURCE_JOBS) \
		--out $(SOURCE_OUT)/pin_cap > $(SOURCE_OUT)/pin_cap.log 2>&1 || status=1; \
	signoff sim $(SOURCE_CONFIG) sensor_kick --corner $$corners --at rsrc=$(SENSOR_SOURCES) \
		--at cext=$(SENSOR_CAPACITORS) -j $(SOURCE_JOBS) --out $(SOURCE_OUT)/sensor > $(SOURCE_OUT)/sensor.log 2>&1 || status=1; \
	echo $$stamp > $(SOURCE_OUT)/run_stamp; \
	$(PYTHON) scripts/source_impedance.py $(SOURCE_OUT) "make source-impedance" \
		$(SOURCE_CORNERS:%=--corner %) > $(SOURCE_OUT)/source_impedance.rst || status=1; \
	if [ -s $(SOURCE_OUT)/source_impedance.rst ]; then cp $(SOURCE_OUT)/source_impedance.rst doc/source_impedance.rst; fi; \
	exit $$status
