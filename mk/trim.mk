#==============================================================================
# trim.mk    Trim logic synthesis and tests
#==============================================================================

TRIM_NETLIST := build/trim/qs_trim_synth.v
TRIM_CELLS   := build/trim/sg13g2_cells_icarus.v

BUILD += $(TRIM_NETLIST)
TESTS += trim-test trim-gates

.PHONY: trim-test trim-gates

$(TRIM_NETLIST): rtl/qs_trim.sv scripts/trim_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TRIM_OUT=$@ yosys -q -c scripts/trim_synth.tcl -l build/trim/synth.log > /dev/null

$(TRIM_CELLS): scripts/icarus_cells.tcl
	tclsh scripts/icarus_cells.tcl $@

# the model runs the logic, so every case and parameter file is an input
LOGIC_BENCH := bench/logic.tcl model/qs_macro_model.sv tests/qs_macro_model_tb.sv \
               tests/cases/model_cases.txt tests/cases/model_bad_params.txt \
               $(wildcard tests/cases/*.params)

# failures and unknowns must both be zero
define trim_judge
	tclsh bench/logic.tcl $(1) | tee $(2) && grep -qx 'failures = 0' $(2) && grep -qx 'reset_unknowns = 0' $(2)
endef

trim-test: rtl/qs_trim.sv $(LOGIC_BENCH)
	@mkdir -p build/trim
	$(call trim_judge,,build/trim/logic.txt)

trim-gates: $(TRIM_NETLIST) $(TRIM_CELLS) $(LOGIC_BENCH)
	$(call trim_judge,$(TRIM_NETLIST) $(TRIM_CELLS),build/trim/gates.txt)

# stock flow, about a minute; signoff runs it as the flow bench
.PHONY: trim-flow
trim-flow: rtl/qs_trim.sv flow/qs_trim/config.mk flow/qs_trim/constraint.sdc
	tclsh bench/flow.tcl

# views for the transistor benches
TRIM_SPICE := build/trim/qs_trim_synth.spice
BUILD += $(TRIM_SPICE)

$(TRIM_SPICE): $(TRIM_NETLIST) scripts/trim_spice.tcl
	tclsh scripts/trim_spice.tcl $< $@
