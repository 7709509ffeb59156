# ----------------------------------------------------------------------------
# Makefile    Ovnix build, models and checks
# ----------------------------------------------------------------------------

# Rust: cargo on PATH, or rustup's own place in HOME or /root
CARGO         ?= $(or $(shell command -v cargo 2>/dev/null),$(wildcard $(HOME)/.cargo/bin/cargo),$(wildcard /root/.cargo/bin/cargo))
export PATH   := $(if $(CARGO),$(dir $(CARGO)):)$(PATH)
ifeq ($(RUSTUP_HOME),)
export RUSTUP_HOME := $(firstword $(wildcard $(HOME)/.rustup) $(wildcard /root/.rustup))
endif

# Process kit: PDK_ROOT names the folder that holds ihp-sg13g2. ngspice
# reads PDK, which the machine sets to another kit.
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# Worker threads of every ovnix command: RAYON_NUM_THREADS where it is
# set, every core otherwise
JOBS          ?= $(or $(RAYON_NUM_THREADS),$(shell nproc))
OVNIX         := target/release/ovnix --jobs $(JOBS)
PRESETS       := hot-slow typical cold-fast
ALL_PRESETS   := hot-slow,typical,cold-fast
# Holding models of every kit cell with an output; glitch tables of the library
HOLD_CELLS    := kit
LIB_CELLS     := sg13g2_a21oi_1,sg13g2_nand3_1,sg13g2_mux2_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8,sg13g2_inv_1,sg13g2_nand2_1
SAMPLE_CELLS  := sg13g2_nand3_1,sg13g2_xnor2_1
SAMPLE_PRESET := hot-slow
PREDICT_SAMPLE := sg13g2_nand3_1
# Pin capacitance of every kit cell outside the library, and its CI
# sample with a cell of each side-state rule and of two outputs
PINCAP_CELLS  := kit
PINCAP_SAMPLE := sg13g2_a21o_1,sg13g2_mux4_1,sg13g2_einvn_2,sg13g2_dfrbp_1,sg13g2_sdfbbp_1,sg13g2_lgcp_1

# Netlist replacements, as --netlist CELL=FILE
NETLISTS      :=

.PHONY: all setup build test misses hold sample predict-sample pincap-sample lib models validate check signoff clean

# ---------------------------------------------------------------- Main job

all: sample predict-sample check

setup:
	CARGO="$(CARGO)" bash scripts/setup.sh

build:
	$(CARGO) build --release --locked

test: build
	$(CARGO) test --release --locked

# Listed misses: ignored tests of known failing cases, each with its row in
# signoff/pending. They are run and printed, and never gate.
misses: build
	-$(CARGO) test --release --locked -- --ignored

# ---------------------------------------------------------------- Models

hold: build
	$(OVNIX) hold --cells $(HOLD_CELLS) --use $(ALL_PRESETS) $(NETLISTS)

# The CI sample: rebuilt fragments beside the committed ones.
# A sample cell that missed its tables has no fragment, and fails here.
# Earlier fragments in build/char would replace committed ones in the
# merge, so the sample starts from an empty folder.
sample: hold
	rm -rf build/char
	$(OVNIX) char --cells $(SAMPLE_CELLS) --use $(SAMPLE_PRESET) $(NETLISTS)
	for c in $$(echo $(SAMPLE_CELLS) | tr , ' '); do \
	  test -f build/char/$(SAMPLE_PRESET)/$$c.lib || { echo "sample: $$c missed its tables at $(SAMPLE_PRESET), see build/char/$(SAMPLE_PRESET)/$$c.check.csv"; exit 1; }; \
	done
	$(MAKE) lib
	$(MAKE) pincap-sample

# The pin capacitance sample: the kit file's rows of a fixed set of cells
# rebuilt at hot-slow and held to the committed ones within 0.5 %. It
# reads the holding results of make hold, which make sample has run.
pincap-sample: build
	rm -rf build/pincap
	$(OVNIX) pincap --cells $(PINCAP_SAMPLE) --use $(SAMPLE_PRESET) $(NETLISTS) --against lib > build/pincap-sample.out
	grep '^pincap' build/pincap-sample.out

# The glitch sample: the tables of one cell rebuilt and held to the
# committed ones within 0.5 % or 0.5 mV. It reads the holding results of
# make hold, which make sample has run.
predict-sample: build
	rm -rf build/predict
	$(OVNIX) predict --cells $(PREDICT_SAMPLE) --use $(SAMPLE_PRESET) $(NETLISTS) > build/predict-sample.out
	tail -n 25 build/predict-sample.out
	$(OVNIX) check tables --cells $(PREDICT_SAMPLE) --use $(SAMPLE_PRESET)

lib: build
	for p in $(PRESETS); do $(OVNIX) lib --use $$p --fragments lib --fresh build/char || exit 1; done

# Full characterisation, committed under lib/. A cell that missed its tables
# is left out of lib/ and must be listed in signoff/pending with its error.
# The pin capacitance of every other kit cell goes to lib/<preset>/kit.pincap.csv.
models: hold
	$(OVNIX) char --cells $(LIB_CELLS) --use $(ALL_PRESETS) $(NETLISTS)
	$(OVNIX) pincap --cells $(PINCAP_CELLS) --use $(ALL_PRESETS) $(NETLISTS) > build/pincap.out
	grep "^pincap" build/pincap.out
	for p in $(PRESETS); do \
	  mkdir -p lib/$$p && \
	  cp build/pincap/$$p/kit.pincap.csv lib/$$p/ || exit 1; \
	  for c in $$(echo $(LIB_CELLS) | tr , ' '); do \
	    cp build/char/$$p/$$c.pincap.csv lib/$$p/ || exit 1; \
	    if [ -f build/char/$$p/$$c.lib ]; then cp build/char/$$p/$$c.lib lib/$$p/; \
	    else rm -f lib/$$p/$$c.lib; echo "models: $$c left out at $$p, list it in signoff/pending"; fi; \
	  done; \
	done
	$(MAKE) lib
	$(OVNIX) predict --cells $(LIB_CELLS) --use $(ALL_PRESETS) $(NETLISTS) > build/predict.out
	for p in $(PRESETS); do \
	  mkdir -p models/$$p && rm -f models/$$p/*.glitch.csv models/$$p/*.glitch.histogram.csv && \
	  for c in $$(echo $(LIB_CELLS) | tr , ' '); do \
	    cp build/predict/$$p/$$c.glitch.histogram.csv models/$$p/ || exit 1; \
	    if [ -f build/predict/$$p/$$c.glitch.csv ]; then cp build/predict/$$p/$$c.glitch.csv models/$$p/; \
	    else echo "models: no glitch table of $$c at $$p, list it in signoff/pending"; fi; \
	  done; \
	done
	grep -A3 'Tables left out' build/predict.out || true

# The glitch tables rebuilt and judged at the wider list of unseen points,
# under build/validate. What it writes is not committed, and its list
# decides nothing that is.
validate: hold
	$(OVNIX) predict --cells $(LIB_CELLS) --use $(ALL_PRESETS) $(NETLISTS) \
	  --unseen tests/cases/predict/validate.csv --out build/validate/predict > build/validate.out
	grep '^Worst of every table' build/validate.out

# ---------------------------------------------------------------- Checks

# Every written library: OpenSTA, Yosys linking and ABC mapping of
# synth/map.v. The project's SPEF is read against the hot-slow library.
# Routed designs whose every coupled net design-wide glitch must analyse at
# hot-slow, or name in signoff/pending. Input ports are driven by
# sg13g2_buf_1, output ports loaded by 5 fF.
DESIGNS       := tests/fixtures/routed_core/routed_core.spef tests/fixtures/openrcx/xtalk_small.spef
DESIGN_FLAGS  := --aggr-slew 40ps --port-driver sg13g2_buf_1:X --port-load 5fF

check: lib
	$(OVNIX) check benches
	for s in $(DESIGNS); do $(OVNIX) --use hot-slow check nets --spef $$s $(DESIGN_FLAGS) || exit 1; done
	OVNIX_LIB=build/lib/hot-slow/ovnix_sg13g2_hot-slow.lib OVNIX_VERILOG=tests/cases/bus3.v OVNIX_TOP=bus3 \
	  OVNIX_SPEF=tests/cases/bus3.spef OVNIX_NET=n7 sta -no_init -exit sta/read_spef.tcl
	for p in $(PRESETS); do \
	  lib=build/lib/$$p/ovnix_sg13g2_$$p.lib; \
	  OVNIX_LIBS=$$lib sta -no_init -exit sta/read_liberty.tcl || exit 1; \
	  OVNIX_LIB=$$lib TMPDIR=/tmp yosys -q -c synth/link.tcl || exit 1; \
	  OVNIX_LIB=$$lib TMPDIR=/tmp yosys -q -c synth/map.tcl > build/lib/$$p/map.out 2>&1 || { cat build/lib/$$p/map.out; exit 1; }; \
	  grep '^map: library cells used' build/lib/$$p/map.out | sed "s/^map:/check: $$p: ABC mapped with/"; \
	done
	# A library whose mapping uses three cells, one short of the limit
	rm -rf build/mapcheck && mkdir -p build/mapcheck/fragments/hot-slow
	for c in sg13g2_nand2_1 sg13g2_nand3_1 sg13g2_inv_1 sg13g2_buf_8; do cp lib/hot-slow/$$c.lib lib/hot-slow/$$c.pincap.csv build/mapcheck/fragments/hot-slow/ || exit 1; done
	$(OVNIX) --build build/mapcheck lib --use hot-slow --fragments build/mapcheck/fragments > /dev/null
	if OVNIX_LIB=build/mapcheck/lib/hot-slow/ovnix_sg13g2_hot-slow.lib TMPDIR=/tmp yosys -q -c synth/map.tcl > build/mapcheck/map.out 2>&1; then \
	  echo "check: map.tcl passed a design mapped on three cells"; exit 1; fi
	grep -q 'map: 3 library cells used, at least 4 expected' build/mapcheck/map.out || { cat build/mapcheck/map.out; exit 1; }
	echo "check: map.tcl refuses a design mapped on three cells"

signoff:
	signoff run signoff/ovnix.toml

clean:
	rm -rf build
