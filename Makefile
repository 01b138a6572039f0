# ----------------------------------------------------------------------
# Makefile  astep build, tests and sign-off
# ----------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERTER := build/signoff/astep.sim.converter/spec/converter/tt

.PHONY: all converter rtl tests check signoff pending crossings clean

all: converter

# ----------------------------------------------------------------------
# Whole converter at typical
# ----------------------------------------------------------------------

converter: rtl
	signoff sim signoff/astep.toml converter --corner tt
	cat $(CONVERTER)/summary.txt

# ----------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------

rtl: build/rtl/astep_logic

build/rtl/astep_logic: rtl/astep_logic.sv bench/astep_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^
	yosys -q -p 'read_slang rtl/astep_logic.sv; synth -top astep_logic; stat' > build/rtl/synth.log

# ----------------------------------------------------------------------
# Own tests, then sign-off
# ----------------------------------------------------------------------

tests: rtl
	tclsh tests/measure_test.tcl
	tclsh tests/logic/run.tcl

check: rtl tests signoff pending

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ----------------------------------------------------------------------

CROSSINGS := ss_cold_plow ff_hot_low ff_hot_low_plow tt_hot_high
CROSSING_BENCHES := startup clock comparator residue stability noise

crossings:
	@mkdir -p build/crossings
	@set -e; for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim bench/crossings.toml $$bench --corner $$corner \
	            | tee build/crossings/$$bench.$$corner.txt; \
	        cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log \
	            build/crossings/$$bench.$$corner.log; \
	    done; \
	done

clean:
	rm -rf build
