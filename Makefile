# ----------------------------------------------------------------------
# Makefile  astep build, tests and sign-off
# ----------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERTER := build/signoff/astep.sim.converter/spec/converter/tt

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT   := build/layout/astep_residue.gds

.PHONY: all converter rtl layout tests check signoff pending crossings clean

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
# Layout of the residue stage
# ----------------------------------------------------------------------
# The core's rules are in layout/core.mk. Magic exits 0 after a script
# error, so the script exits 1 itself and the GDS must appear.

layout: $(LAYOUT)

$(LAYOUT): layout/astep_residue.tcl layout/astep_residue_dac.tcl layout/astep_capacitor_array.tcl \
           layout/astep_dac_unit.tcl layout/draw.tcl build/layout/astep_residue_core.mag
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/astep_residue.tcl < /dev/null > build/layout/astep_residue.log 2>&1 \
	    || { tail -20 build/layout/astep_residue.log; exit 1; }
	test -f $@ || { tail -20 build/layout/astep_residue.log; exit 1; }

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
	    done; \
	done

clean:
	rm -rf build

include layout/core.mk
