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

.PHONY: all setup rtl loop bench crossings model budget logic layout extract datasheet sweep test own-tests signoff clean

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

# CROSSINGS
# Outside CI, one bench at a time. A run that misses a row or fails does not stop the others, and the
# target fails at the end if any did. build/crossings/runs.txt collects each run's exit status and minutes.
CROSSINGS_CONFIG := crossings/dll_crossings.toml
CROSSINGS ?= slow_cold fast_hot_low tt_cap_high tt_cap_low
CROSSING_BENCHES ?= rx det div capture vreg sum fine outbuf replica lineunit linebuf standby blocks

crossings:
	@mkdir -p build/crossings
	@failed=0; \
	for crossing in $(CROSSINGS); do \
	  case $$crossing in \
	    slow_cold) where="--corner ss_hot --at temp=-40" ;; \
	    fast_hot_low) where="--corner ff_cold --at temp=110 --at vdd=1.71" ;; \
	    tt_cap_high|tt_cap_low) where="--corner $$crossing" ;; \
	    *) echo "make crossings: no crossing $$crossing" >&2; exit 2 ;; \
	  esac; \
	  mkdir -p build/crossings/$$crossing; \
	  for bench in $(CROSSING_BENCHES); do \
	    start=$$(date +%s); \
	    signoff sim $(CROSSINGS_CONFIG) $$bench $$where --samples 0 -j 1 \
	      --out build/crossings/$$crossing/$$bench > build/crossings/$$crossing/$$bench.log 2>&1; \
	    status=$$?; \
	    minutes=$$(awk -v s=$$(( $$(date +%s) - start )) 'BEGIN {printf "%.1f", s / 60}'); \
	    echo "$$crossing $$bench status=$$status minutes=$$minutes" | tee -a build/crossings/runs.txt; \
	    [ $$status -eq 0 ] || failed=$$((failed + 1)); \
	  done; \
	done; \
	echo "make crossings: $$failed failed runs"; \
	[ $$failed -eq 0 ]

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

# Every ngspice run of the benches takes one of the machine-wide slots in scripts/spice.tcl (one a
# core), which bounds CPU and memory, so signoff may start more bench runs than there are cores. The
# three planted faults share the same cores, three each.
SIGNOFF_JOBS ?= 10
signoff: rtl
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

test: setup rtl own-tests signoff

clean:
	rm -rf build
