#==============================================================================
# layout.mk    Drawn column periphery
#==============================================================================

MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COLIO_GDS := build/layout/qs_colio.gds
COLIO_SRC := layout/qs_colio.tcl spice/qs_colio.spice \
             $(addprefix build/cells/,qs_precharge.spice qs_wdrv.spice qs_boost.spice qs_sa.spice)

COLIO_CIF := build/layout/qs_colio.cif
COLIO_PEX := build/layout/pex/qs_colio.spice

BUILD += $(COLIO_GDS) $(COLIO_CIF)
TESTS += kitrules-test wiring-test

.PHONY: layout
layout: $(COLIO_GDS)

# Magic leaves its own files in the folder it starts in
$(COLIO_GDS): $(COLIO_SRC)
	@mkdir -p build/layout/run
	rm -f $(COLIO_CIF)
	cd build/layout/run && QS_ROOT=$(CURDIR) QS_GDS=$(CURDIR)/$@.tmp QS_CIF=$(CURDIR)/$(COLIO_CIF) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/qs_colio.tcl \
	    > ../magic.log 2>&1 < /dev/null; \
	    status=$$?; grep '^qs_colio' ../magic.log; exit $$status
	@test -s $@.tmp || { echo "qs_colio: no layout written, see build/layout/magic.log"; exit 1; }
	mv $@.tmp $@

$(COLIO_CIF): $(COLIO_GDS)
	@test -s $@ || { echo "qs_colio: no flat CIF written, see build/layout/magic.log"; exit 1; }

# the kit's LU.b and wide-line spacing, measured by the project's own script
.PHONY: kitrules-test kit-rules
kitrules-test: $(COLIO_CIF) scripts/kitrules.tcl tests/kitrules.test
	tclsh tests/kitrules.test $(COLIO_CIF)

kit-rules: $(COLIO_CIF)
	tclsh scripts/kitrules.tcl $(COLIO_CIF)

# wiring of the bitlines and kick input on the extracted core
$(COLIO_PEX): $(COLIO_GDS) layout/qs_colio_extract.tcl
	@mkdir -p build/layout/pex
	rm -f $@
	cd build/layout/pex && QS_GDS=$(CURDIR)/$(COLIO_GDS) QS_SPICE=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/qs_colio_extract.tcl \
	    > extract.log 2>&1 < /dev/null
	@test -s $@ || { echo "qs_colio: no extracted netlist, see build/layout/pex/extract.log"; exit 1; }

.PHONY: wiring wiring-test
wiring: $(COLIO_PEX) scripts/wiring.tcl
	tclsh scripts/wiring.tcl -mismatch 10 $(COLIO_PEX)

wiring-test: $(COLIO_PEX) scripts/wiring.tcl tests/wiring.test
	tclsh tests/wiring.test $(COLIO_PEX)

# picture for the documentation, committed beside its script
.PHONY: layout-png
layout-png: $(COLIO_CIF) layout/qs_colio_png.tcl
	tclsh layout/qs_colio_png.tcl $(COLIO_CIF) doc/qs_colio.png
