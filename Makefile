#==============================================================================
# Makefile    Quell-Store build and tests
#==============================================================================

SHELL   := /bin/bash
export PDK := ihp-sg13g2
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# fragments add to BUILD and TESTS
BUILD   :=
TESTS   :=

.PHONY: all cells generated test unit signoff clean

all: cells generated build-extra

# leaf schematics
cells: $(NETLIST)

build/cells/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

# regular netlists and decks are typed out by script and committed; under
# CI the build writes them again and stops if they differ from the commit
GENERATED := spice/qs_macro.spice spice/qs_decoder.spice bench/function.sp \
             bench/access.sp bench/leakage.sp bench/leakage_clock_high.sp \
             bench/leakage_reset.sp bench/energy.sp \
             bench/reset_write.sp bench/standby_stop.sp bench/after_sleep.sp \
             bench/function_pins.sv bench/energy_pins.sv
generated:
	tclsh scripts/gen_macro.tcl spice
	tclsh scripts/gen_benches.tcl bench
	@if [ -n "$$CI" ] && ! git diff --quiet -- $(GENERATED); then \
	    echo "generated netlists differ from the committed ones"; exit 1; fi

include $(wildcard mk/*.mk)

.PHONY: build-extra
build-extra: $(BUILD)

# unit tests, then the whole sign-off of every configuration
test: unit signoff

unit: all $(TESTS)

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# main job: the whole macro at the typical corner, with its waveforms
WAVES := build/signoff/quell.sim.function/spec/function/tt/function_waves.txt
.PHONY: function-tt
function-tt: all
	signoff sim signoff/quell.toml function --corner tt -j 1
	tclsh scripts/plot.tcl $(WAVES) build/function_tt.png \
	    "Whole macro at tt, 1.2 V, 25 C, column periphery extracted" \
	    clk rst_n trim_done t_sel vddt wl_en sae kick dout0 dout1
