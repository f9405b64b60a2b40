# =============================================================================
# Makefile  EMBER-LATCH build, demo and test
# =============================================================================

SIGNOFF    ?= signoff
PYTHON_EXE ?= python3
JOBS       ?= $(shell nproc)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build demo logic test unit plot plots crossings drift common-mode flow clean

all: build

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

build: build/el_cal_cosim.vvp build/gds/el_core.gds

build/el_cal_cosim.vvp: rtl/el_cal.sv rtl/el_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/gds/el_core.gds: layout/el_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/el_core.py $@

# -----------------------------------------------------------------------------
# Layout picture for the README, committed with its generator
# -----------------------------------------------------------------------------

plot: build/gds/el_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/el_core.gds doc/el_core_layout.png

# Datasheet curves from the run folder of the last signoff run (needs
# matplotlib, which CI does not install, since CI draws no plots)
RUN ?= build/signoff/ember_latch
plots:
	python3 doc/plot_datasheet.py $(RUN) doc

# -----------------------------------------------------------------------------
# Demo: whole circuit at tt
# -----------------------------------------------------------------------------

demo: build
	$(SIGNOFF) sim signoff/ember_latch.toml function --corner tt --out build/demo > build/demo.log 2>&1 || (cat build/demo.log; exit 1)
	@grep -h -E "^(ready_cycles|code|judged|errors) |^decision at" build/demo/spec/function/tt/run.log

# -----------------------------------------------------------------------------
# Controller bench and reset test in Icarus
# -----------------------------------------------------------------------------

logic:
	@status=0; \
	$(SIGNOFF) sim signoff/ember_latch.toml logic || status=1; \
	$(SIGNOFF) sim signoff/ember_latch.toml reset || status=1; \
	exit $$status

# -----------------------------------------------------------------------------
# Test: own tests, sign-off of every configuration, open items
# -----------------------------------------------------------------------------

test: build
	@status=0; \
	python3 tests/run_tests.py || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

unit: build
	python3 tests/run_tests.py

# -----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# -----------------------------------------------------------------------------

# The crossings configuration includes no locked limits, so only its rows run.
crossings: build
	$(SIGNOFF) run crossings/ember_latch_crossings.toml --only spec -j $(JOBS)

# -----------------------------------------------------------------------------
# Flow of the controller, into build/flow (CI runs it as the bench flow)
# -----------------------------------------------------------------------------

flow:
	env -u SIGNOFF_DIR bash flow/run.sh

# -----------------------------------------------------------------------------
# Sweeps too long for CI, recorded in the datasheet
# -----------------------------------------------------------------------------

# Calibrates at ss_cold and ff_hot and measures at the far temperature and
# supply with the kept code, 20 samples each.
drift: build
	$(SIGNOFF) run sweeps/ember_latch_drift.toml --only spec -j $(JOBS)

common-mode: build
	$(SIGNOFF) run sweeps/ember_latch_common_mode.toml --only spec -j $(JOBS)

clean:
	rm -rf build
