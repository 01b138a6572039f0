# ----------------------------------------------------------------------
# Makefile  astep build, tests and sign-off
# ----------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERTER := build/signoff/astep.sim.converter/spec/converter/tt

.PHONY: all converter rtl layout tests check signoff pending clean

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
# Layout: Magic in batch with the kit's generators, into build/layout
# ----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := astep_ota astep_bootstrap

layout: $(DRAWN:%=build/layout/%.mag)

# Magic exits 0 after a script error, so the cell must appear.
build/layout/%.mag: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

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

clean:
	rm -rf build
