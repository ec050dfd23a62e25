#==============================================================================
# bench.mk    Stimulus modules of the transistor benches
#==============================================================================

PINS_VVP := build/bench/function_pins.vvp build/bench/energy_pins.vvp

BUILD += $(PINS_VVP)

# gen_benches.tcl types the module out with the deck
build/bench/%_pins.vvp: bench/%_pins.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s $*_pins $<
