PYTHON ?= python3
CORNER ?= tt
MODE ?= ilcm
N ?= 8
BAND ?=
LOOP_RUN ?= build/loop/$(CORNER)
TUNING_RUN ?= build/blocks/{corner}
SIGNOFF_RUNS ?= build/signoff/realock build/signoff/ringcore
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all blocks loop logic layout isf budget noise-plot test plots datasheet clean

all: logic-cosim

include mk/logic.mk
include mk/model.mk
include mk/flow.mk

# BLOCK DECKS, LINEAR LOOP AND COLD STARTS
# Outside sign-off the benches take the extracted ring core from build/extracted, as sign-off does.
blocks: build/extracted/ringcore.spice
	$(PYTHON) -m analysis.blocks --corner $(CORNER) --extracted $<

# CLOSED LOOP
loop: logic-cosim build/extracted/ringcore.spice
	$(PYTHON) -m analysis.loop --corner $(CORNER) --mode $(MODE) --n $(N) --extracted build/extracted/ringcore.spice

# ISF AND DEVICE NOISE
# Every node of the extracted core, kicked at two charge sizes, and .noise of the cell, vtoi,
# bias, filter and pump. Without BAND the band search's own band for N runs, in build/isf/CORNER.
ISF_DEPS := build/extracted/ringcore.spice benches/ring_isf.spice benches/ring_noise.spice \
            benches/ring_tune.spice analysis/jitter.py $(wildcard spice/*.spice)
isf: $(ISF_DEPS)
	$(PYTHON) -m analysis.jitter --corner $(CORNER) --n $(N) $(if $(BAND),--band $(BAND) \
	  --folder build/isf/$(CORNER)-band$(BAND))

build/isf/%/isf.json: $(ISF_DEPS)
	$(PYTHON) -m analysis.jitter --corner $* --folder build/isf/$*

build/extracted/ringcore.spice: build/ringcore.gds
	signoff extract signoff/ringcore.toml ringcore

# JITTER BUDGET
# Leeson fit of the ring, every source through its transfer function, 10 kHz to 50 MHz at N = 8.
# The block decks whose figures it needs run once into build/budget/CORNER.
BUDGET_DECKS := benches/ring_tune.spice benches/inj_beta.spice benches/cp_pump.spice benches/blocks_lpf.spice \
                benches/blocks_delays.spice benches/pulsegen_tb.spice
build/budget/%/blocks.json: build/extracted/ringcore.spice $(BUDGET_DECKS) $(wildcard spice/*.spice)
	$(PYTHON) -m analysis.budget decks --corner $*

budget: build/isf/$(CORNER)/isf.json build/budget/$(CORNER)/blocks.json
	$(PYTHON) -m analysis.budget --corner $(CORNER) --mode $(MODE)

noise-plot: budget
	$(PYTHON) -m analysis.plot_noise build/budget/$(CORNER)/budget.json doc/phase_noise.png

# RING CORE LAYOUT
layout: build/ringcore.gds

build/ringcore.gds: layout/ringcore.py
	@mkdir -p build
	$(KLAYOUT_PYTHON) layout/ringcore.py $@

# LOGIC ON THE MODEL
logic: logic-bench

# PLOTS
plots: layout
	$(PYTHON) -m analysis.plot_lock $(LOOP_RUN) doc/lock_transient.png
	$(PYTHON) -m analysis.plot_layout build/ringcore.gds doc/ringcore_layout.png
	$(PYTHON) -m analysis.plot_tuning '$(TUNING_RUN)' doc/tuning.png

# DATASHEET
# Reads the tables that the last sign-off runs left. A configuration with no table yet gets a
# whole sign-off run first, which took about 53 minutes on eight cores in the last CI run.
datasheet: $(addsuffix /spec/table.md,$(SIGNOFF_RUNS))
	$(PYTHON) -m analysis.datasheet $(SIGNOFF_RUNS) --output doc/datasheet.md

build/signoff/%/spec/table.md: | logic-cosim layout
	signoff run signoff/$*.toml; test -f $@

# TESTS AND SIGN-OFF
test: logic-cosim layout
	@status=0; \
	$(MAKE) -s logic-test || status=1; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
