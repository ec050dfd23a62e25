#==============================================================================
# bench.mk    Stimulus modules of the transistor benches
#==============================================================================

PINS_VVP := build/bench/function_pins.vvp

BUILD += $(PINS_VVP)

# gen_benches.tcl types the module out with the deck
$(PINS_VVP): bench/function_pins.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s function_pins $<
