# lemur-strobe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/dll.toml
CORNER ?= tt
PRESET ?= 300
FREQ ?=
BLOCK ?= line
MC ?= 0

corner_name = $(if $(filter ss ss_hot,$(1)),ss_hot,$(if $(filter ff ff_cold,$(1)),ff_cold,tt))
SIGNOFF_CORNER_NAME := $(call corner_name,$(CORNER))

.PHONY: all setup rtl loop bench model budget logic layout extract datasheet sweep test own-tests signoff clean

all: rtl

# SET-UP
setup:
	bash scripts/setup.sh

# LOGIC BUILD
rtl: build/rtl/dll_ctrl.vvp

build/rtl/dll_ctrl.vvp: rtl/dll_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# TRANSISTOR RUNS
loop: setup rtl
	PRESET=$(PRESET) FREQ=$(FREQ) signoff sim $(CONFIG) loop --corner $(SIGNOFF_CORNER_NAME)

bench:
	FREQ=$(FREQ) signoff sim $(CONFIG) $(BLOCK) --corner $(SIGNOFF_CORNER_NAME) $(if $(filter 1,$(MC)),--samples 20,)

# MODEL
# Runs from reset unless PRESET is given, which runs the 40-cycle case from a preset error. An empty
# FREQ leaves the benches at their own default, so the model takes 800 MHz for it here.
MODEL_FREQ = $(or $(FREQ),800)
model:
	tclsh model/run.tcl -corner $(SIGNOFF_CORNER_NAME) -freq $(MODEL_FREQ) \
		$(if $(filter command line environment,$(origin PRESET)),-preset $(PRESET),) \
		-dir build/model/$(SIGNOFF_CORNER_NAME)_$(MODEL_FREQ)$(if $(filter command line environment,$(origin PRESET)),_preset,)

# LOGIC
logic:
	@mkdir -p build
	tclsh scripts/logic_bench.tcl | tee build/logic_bench.log
	grep -qx 'failures = 0' build/logic_bench.log
	tclsh scripts/logic_reset.tcl | tee build/logic_reset.log
	grep -qx 'unknown_outputs = 0' build/logic_reset.log
	@echo "make logic: the OpenROAD flow of the logic is not built yet, listed in signoff/pending"; exit 1

# NOT BUILT YET
budget layout extract datasheet sweep:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

# TESTS
own-tests:
	@mkdir -p build
	tclsh tests/run_tests.tcl | tee build/own_tests.log

signoff: rtl
	signoff run $(CONFIG) -j 4

test: setup rtl own-tests signoff

clean:
	rm -rf build
