#==============================================================================
# Makefile    Quell-Store build and tests
#==============================================================================

SHELL   := /bin/bash
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells clean

all: cells

# leaf schematics
cells: $(NETLIST)

build/cells/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

clean:
	rm -rf build
