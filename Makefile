# sram64x4 build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= tt_1p20V_27C
CONFIG := signoff/sram64x4.toml

.PHONY: all build netlists check-generated test macro bench signoff pending check clean layout layout-png

all: build

# compile the sequencer's RTL for the logic bench, and its routed netlist for d_cosim
build: build/seq/sram_seq.vvp build/seq/sram_seq_gate.vvp build/flow/sram_seq_slow.sdf

build/seq/sram_seq.vvp: rtl/sram_seq.sv
	mkdir -p build/seq
	$(IVERILOG) -g2012 -o $@ $<

# run the sequencer through the OpenROAD flow, about a minute
FLOW_FILES := rtl/sram_seq.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/delays.tcl \
	flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/canonicalize.tcl flow/cells_latch.v

build/flow/6_final.v: $(FLOW_FILES)
	flow/run_flow.sh build/flow

# write the routed sequencer's SDF at the slow and fast Liberty for the logic bench's glitch check
build/flow/sram_seq_slow.sdf build/flow/sram_seq_fast.sdf &: build/flow/6_final.v flow/write_sdf.tcl
	FLOW_WORK=$(CURDIR)/build/flow openroad -no_init -exit flow/write_sdf.tcl > build/flow/sdf.log 2>&1 \
	  || { cat build/flow/sdf.log; exit 1; }

# Compile the routed netlist on the kit's cell models at zero delay, after checking that
# the sequencer delays in cells/sram64x4.spice are the flow's latest output delays. The compiler's
# 68 warnings about the cells' specify blocks, which zero delay leaves out, go to
# build/seq/sram_seq_gate.log.
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

build/seq/sram_seq_gate.vvp: build/flow/6_final.v rtl/sram_seq_gate.v cells/sram64x4.spice
	$(PYTHON) -m sram_meas.flow --check cells/sram64x4.spice build/flow
	mkdir -p build/seq
	$(IVERILOG) -g2012 -s sram_seq_gate -o $@ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v \
	  build/flow/6_final.v rtl/sram_seq_gate.v 2> build/seq/sram_seq_gate.log \
	  || { cat build/seq/sram_seq_gate.log; exit 1; }

# rewrite the generated netlists and bench inputs
netlists:
	$(PYTHON) scripts/array_gen.py
	$(PYTHON) -m sram_meas.pattern

# fail when a committed generated file differs from its generator's output
check-generated:
	rm -rf build/generated && mkdir -p build/generated
	cp -r cells tests build/generated/
	$(MAKE) --no-print-directory netlists
	diff -r build/generated/cells cells
	diff -r build/generated/tests/cases tests/cases

# run the measurement tests
test: build check-generated
	$(PYTHON) -m pytest -q tests

# run the whole-macro bench at one corner; it simulates the drawn slice, so it draws it first
macro: build layout
	@echo "== macro bench at $(CORNER): two whole-macro runs side by side (the corner, and the corner at -40 C for"
	@echo "   the cold rows), each about 15 to 20 CPU-minutes; signoff prints the figures when both have ended"
	signoff sim $(CONFIG) macro --corner $(CORNER)

# run any one bench at one corner: make bench BENCH=slice_read
bench: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# sign off every configuration
signoff: build layout
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

# list what is not met yet
pending:
	@echo "== signoff/pending: rows not met and parts not built yet"
	@cat signoff/pending

# everything that CI runs
check: test signoff pending

# draw the slice, the bitcell, the array and the fixtures into build/gds; it takes a few seconds, so it always runs
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/slice.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/bitcell.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/array.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/fixtures.py

# picture of the drawn slice for the documents
layout-png: layout
	$(KLAYOUT) -zz -r layout/picture.py

clean:
	rm -rf build spec

# crossings outside CI: each bench once at each crossing, at most JOBS runs at a time,
# then the table doc/crossings.md; runs are named BENCH@CORNER or BENCH@CORNER@SAMPLES
JOBS ?= 2
CROSSINGS_CONFIG := crossings/sram64x4_crossings.toml
CROSSING_BENCHES ?= stage slice_read decoder cell reset macro
CROSSING_CORNERS ?= ff_1p08V_125C tt_1p20V_27C_wcs tt_1p20V_27C_bcs
CROSSING_MISMATCH ?= slice_read@ss_1p08V_m40C@30 slice_read@sf_1p08V_m40C@30
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)@$(corner))) \
	$(CROSSING_MISMATCH)

.PHONY: crossings crossing-runs FORCE access-sweep

crossings: build layout
	$(MAKE) --no-print-directory -j $(JOBS) crossing-runs
	$(PYTHON) -m sram_meas.crossings build/crossings doc/crossings.md $(CROSSING_RUNS)

crossing-runs: $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_RUNS)))

# run one bench at one crossing; a run that fails is kept in its log and shown in the table
build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	@bench=$$(echo '$*' | cut -d@ -f1); corner=$$(echo '$*' | cut -d@ -f2); \
	samples=$$(echo '$*' | cut -s -d@ -f3); samples=$${samples:-0}; \
	echo "== $$bench at $$corner, $$samples samples"; \
	signoff sim $(CROSSINGS_CONFIG) $$bench -j 1 --corner $$corner --samples $$samples \
	  --out build/crossings/runs/$* > $@ 2>&1; \
	status=$$?; echo "signoff sim exited with $$status" >> $@; \
	echo "== $$bench at $$corner done, exit $$status"

FORCE:

# run the sequencer and model testbenches in Icarus, as the logic bench does
.PHONY: logic
logic:
	$(PYTHON) -m sram_meas.logic

# access against supply and temperature outside CI: the macro bench at tt, nine runs,
# about 130 CPU-minutes; writes doc/records/access_sweep.md and doc/access_sweep.png
# signoff sim exits 1 when a row misses at a point that the specification does not hold
# (read current at 1.32 V, say); the script then refuses any run without its figures
access-sweep: build layout
	-signoff sim $(CONFIG) macro --corner tt_1p20V_27C --samples 0 --at vdd=1.08,1.2,1.32 \
	  --at temp=-40,27,125 -j $(JOBS) --out build/records/access_sweep
	$(PYTHON) scripts/access_sweep.py build/records/access_sweep

# read path model: its parameters from the model bench at tt and ss, then the records on it
MODEL_CORNERS := tt_1p20V_27C ss_1p08V_125C

.PHONY: model-parameters offset-yield ripple-sweep march records

# run the model bench at each corner and keep the parameter file that it wrote
# signoff sim exits 1 when a row misses, which still leaves a parameter file; a bench that
# did not finish leaves none, and stops the target
model-parameters: build layout
	@mkdir -p model/parameters
	@for corner in $(MODEL_CORNERS); do \
	  echo "== model bench at $$corner"; \
	  rm -f build/model/$$corner/spec/model/$$corner/model_parameters_$$corner.svh; \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner; \
	  cp build/model/$$corner/spec/model/$$corner/model_parameters_$$corner.svh model/parameters/$$corner.svh || exit 1; \
	done

# records on the model, written under doc/records
offset-yield:
	$(PYTHON) -m sram_meas.records offset-yield

ripple-sweep:
	$(PYTHON) -m sram_meas.records ripple-sweep

march:
	$(PYTHON) -m sram_meas.records march

records: offset-yield ripple-sweep march

# rewrite the whole-macro decks' start node sets from the tank bench's start at tt, a few minutes
.PHONY: start-nodesets
start-nodesets: build layout
	signoff sim $(CONFIG) tank --corner tt_1p20V_27C --samples 0 --out build/start
	$(PYTHON) -m sram_meas.start build/start/spec/tank/tt_1p20V_27C/run.log \
	  "the tank bench's operating point at tt_1p20V_27C (signoff sim, extracted slice)" tests/cases/macro_start.spice

# rewrite the start node sets of the bias copy in the macro and wake decks from the
# slice_read bench's start at tt, whose copy is enabled alike, under a minute
.PHONY: biasref-nodesets
biasref-nodesets: build layout
	signoff sim $(CONFIG) slice_read --corner tt_1p20V_27C --samples 0 --out build/start-biasref
	$(PYTHON) -m sram_meas.start --under xbiasref build/start-biasref/spec/slice_read/tt_1p20V_27C/run.log \
	  "the slice_read bench's operating point at tt_1p20V_27C (signoff sim, extracted bias)" \
	  tests/cases/biasref_start.spice

# rewrite the wake bench's start node sets from its own standby start at tt, about five
# CPU-minutes; a node set on a node that no longer exists stops ngspice, so the old file
# is emptied first
.PHONY: wake-nodesets
wake-nodesets: build layout
	echo "* emptied by make wake-nodesets while it reruns the wake bench" > tests/cases/wake_start.spice
	-signoff sim $(CONFIG) wake --corner tt_1p20V_27C --samples 0 --out build/start-wake
	$(PYTHON) -m sram_meas.start build/start-wake/spec/wake/tt_1p20V_27C/run.log \
	  "the wake bench's operating point at tt_1p20V_27C (signoff sim, extracted slice and bias)" \
	  tests/cases/wake_start.spice
