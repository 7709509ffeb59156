# ----------------------------------------------------------------------------
# Makefile    Ovnix build, models and checks
# ----------------------------------------------------------------------------

OVNIX         := target/release/ovnix
PRESETS       := hot-slow typical cold-fast
ALL_PRESETS   := hot-slow,typical,cold-fast
HOLD_CELLS    := sg13g2_a21oi_1,sg13g2_nand3_1,sg13g2_mux2_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8
LIB_CELLS     := sg13g2_nand3_1
SAMPLE_CELLS  := sg13g2_nand3_1
SAMPLE_PRESET := hot-slow

# Netlist replacements, as --netlist CELL=FILE
NETLISTS      :=

.PHONY: all setup build test hold sample lib models check signoff clean

# ---------------------------------------------------------------- Main job

all: sample check

setup:
	bash scripts/setup.sh

build:
	cargo build --release --locked

test: build
	cargo test --release --locked

# ---------------------------------------------------------------- Models

hold: build
	$(OVNIX) hold --cells $(HOLD_CELLS) --use $(ALL_PRESETS) $(NETLISTS)

# The CI sample: rebuilt fragments beside the committed ones.
sample: hold
	$(OVNIX) char --cells $(SAMPLE_CELLS) --use $(SAMPLE_PRESET) $(NETLISTS)
	$(MAKE) lib

lib: build
	for p in $(PRESETS); do $(OVNIX) lib --use $$p --fragments lib --fresh build/char || exit 1; done

# Full characterisation, committed under lib/.
models: hold
	$(OVNIX) char --cells $(LIB_CELLS) --use $(ALL_PRESETS) $(NETLISTS)
	for p in $(PRESETS); do \
	  mkdir -p lib/$$p && \
	  for c in $$(echo $(LIB_CELLS) | tr , ' '); do \
	    cp build/char/$$p/$$c.lib build/char/$$p/$$c.pincap.csv lib/$$p/ || exit 1; \
	  done; \
	done
	$(MAKE) lib

# ---------------------------------------------------------------- Checks

# ABC mapping is a listed miss while signoff/pending holds ovnix:build:yosys-map.
check: lib
	for p in $(PRESETS); do \
	  lib=build/lib/$$p/ovnix_sg13g2_$$p.lib; \
	  OVNIX_LIBS=$$lib sta -no_init -exit sta/read_liberty.tcl || exit 1; \
	  OVNIX_LIB=$$lib TMPDIR=/tmp yosys -q -c synth/link.tcl || exit 1; \
	  if OVNIX_LIB=$$lib TMPDIR=/tmp yosys -q -c synth/map.tcl > build/lib/$$p/map.out 2>&1; then \
	    grep -q '^ovnix:build:yosys-map ' signoff/pending && { echo "check: $$p: ABC maps now, remove ovnix:build:yosys-map"; exit 1; }; \
	    echo "check: $$p: ABC mapping passed"; \
	  else \
	    grep -q '^ovnix:build:yosys-map ' signoff/pending || { cat build/lib/$$p/map.out; exit 1; }; \
	    echo "check: $$p: ABC mapping failed, a listed miss (ovnix:build:yosys-map)"; \
	  fi; \
	done

signoff:
	signoff run signoff/ovnix.toml

clean:
	rm -rf build
