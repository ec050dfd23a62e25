#==============================================================================
# Makefile    Quell-Store build and tests
#==============================================================================

SHELL   := /bin/bash
export PDK := ihp-sg13g2
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

# fragments add to BUILD and TESTS
BUILD   :=
TESTS   :=

.PHONY: all cells test clean

all: cells build-extra

# leaf schematics
cells: $(NETLIST)

build/cells/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

include $(wildcard mk/*.mk)

.PHONY: build-extra
build-extra: $(BUILD)

test: all $(TESTS)

clean:
	rm -rf build
