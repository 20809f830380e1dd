# ============================================================================
# Makefile  netlists, layouts, tests and sign-off of mapgm
# ============================================================================

SHELL := /bin/bash

CELLS    := lvq_cell lvq_pumpbias
SIZES    := spice/lvq_sizes.spice
MAPGM    := bin/mapgm $(wildcard lib/mapgm/*.tcl)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# lvq_learn is a schematic only until its layout is drawn
NETLISTS := $(CELLS) lvq_learn
GDS      := $(CELLS:%=build/gds/%.gds)
NETCHECK := $(NETLISTS:%=build/netcheck/%.ok)

# PDK_ROOT from the environment
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set. Export it as the folder that holds sky130A)
endif
endif

CHAR     := build/char/done build/pelgrom/done
CHARCODE := bin/mapgm $(addprefix lib/mapgm/,mapgm.tcl kit.tcl ngspice.tcl)
LIMITS   := signoff/lvq_column.limits.toml

SIZECODE := $(CHARCODE) $(addprefix lib/mapgm/,lut.tcl pelgrom.tcl store.tcl comparator.tcl size.tcl) \
            spice/lvq_design.tcl spice/lvq_cell.spice spice/lvq_pumpbias.spice $(LIMITS)

.PHONY: all char size resize predict leak layouts netlists tcltest signoff test clean

all: char size layouts netlists

# characterisation
#
# The tables and the fits are rebuilt whole when the code that makes them
# changes. Each build empties its folder first, so no old table remains.
char: $(CHAR)

build/char/done: $(CHARCODE) lib/mapgm/char.tcl $(LIMITS)
	rm -rf build/char
	bin/mapgm char
	touch $@

build/pelgrom/done: $(CHARCODE) lib/mapgm/pelgrom.tcl
	rm -rf build/pelgrom
	bin/mapgm pelgrom
	touch $@

# sizing
#
# The solver writes its sizing file under build/. The committed one must
# equal it; make resize copies it over after a change of the inputs.
build/sizing.tcl: $(CHAR) $(SIZECODE)
	bin/mapgm size

size: build/sizing.tcl
	@diff -u spice/lvq_sizes.spice build/size/lvq_sizes.spice || \
	    { echo "spice/lvq_sizes.spice differs from the solver's output: run make resize"; exit 1; }

resize: build/sizing.tcl
	cp build/size/lvq_sizes.spice spice/lvq_sizes.spice

# The predictions are solved again inside the check, so that a look-up
# outside a table fails the check by name, and its runs simulate the sizes
# just solved.
predict: $(CHAR)
	bin/mapgm predict

# The solver's hold leak against the droop of the extracted cell, read
# from the figures of the last sign-off run.
leak: build/sizing.tcl
	bin/mapgm leak

# layouts
#
# The layout scripts write ../gds/CELL.gds from build/magic themselves, so
# the old GDS is removed first and its absence afterwards fails the rule.
layouts: $(GDS)

build/gds/%.gds: layout/%.tcl $(wildcard layout/*.tcl) $(SIZES) $(MAPGM) | build/gds build/magic
	rm -f $@
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	@test -s $@ || { echo "layout/$*.tcl did not write $@"; exit 1; }

# netlists
netlists: $(NETCHECK)

build/netcheck/%.ok: spice/%.spice $(wildcard spice/*.spice) $(MAPGM) | build/netcheck
	rm -f $@
	bin/mapgm netcheck $*
	cd build/netcheck && OMP_NUM_THREADS=1 ngspice -b $*.sp > $*.log 2>&1 || { cat $*.log; echo "ngspice failed on build/netcheck/$*.sp"; exit 1; }
	bin/mapgm netcheck $* build/netcheck/$*.log
	touch $@

# tests
# Some cases size the comparator from the real tables and fits, so the
# characterisation is built first.
tcltest: $(CHAR)
	tclsh tests/all.tcl

# sign-off
# The run's table and every figure of the step, droop, distance, offset,
# learn, bias and area rows, each corner and mismatch sample on its own line,
# follow the verdict.
FIGURES := build/signoff/lvq_column/spec

signoff: | build
	set -o pipefail; signoff run signoff/lvq_column.toml 2>&1 | tee build/signoff.out
	cat $(FIGURES)/table.md
	grep -E '^(row|step_|droop|cell_area|distance_|row_current|offset|learn_|bias_)' $(FIGURES)/values.csv

# The stages run one after another, also under make -j, and each prints
# its time; a failed stage stops the test with its name.
STAGES := char tcltest size netlists layouts predict signoff leak

test:
	@started=$$SECONDS; \
	for stage in $(STAGES); do \
	    begun=$$SECONDS; \
	    if ! $(MAKE) $$stage; then \
	        echo "stage $$stage $$((SECONDS - begun)) s FAILED"; \
	        exit 1; \
	    fi; \
	    echo "stage $$stage $$((SECONDS - begun)) s"; \
	done; \
	echo "make test $$((SECONDS - started)) s"

# folders
build build/gds build/magic build/netcheck:
	mkdir -p $@

clean:
	rm -rf build
