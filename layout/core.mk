# ----------------------------------------------------------------------
# core.mk  layout of the residue stage's active core, into build/layout
# ----------------------------------------------------------------------
# Included by the Makefile. Each cell's script writes its .mag and .gds
# into build/layout; a cell that places others loads theirs from there.

MAGIC_CORE := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := astep_ota astep_bootstrap astep_cm_replica astep_residue_logic astep_residue_cmfb \
              astep_residue_core
CORE_MAG   := $(CORE_CELLS:%=build/layout/%.mag)

.PHONY: layout layout-core
layout: layout-core
layout-core: $(CORE_MAG)

# The switch cell reads the OTA's port positions; the core places every cell.
build/layout/astep_residue_cmfb.mag: build/layout/astep_ota.mag
build/layout/astep_residue_core.mag: $(filter-out build/layout/astep_residue_core.mag,$(CORE_MAG))

# Magic exits 0 after a script error, so the cell must appear.
$(CORE_MAG): build/layout/%.mag: layout/%.tcl layout/draw_mos.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC_CORE) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	test -f $@ || { tail -20 build/layout/$*.log; exit 1; }
