#==============================================================================
# layout.mk    Drawn column periphery
#==============================================================================

MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COLIO_GDS := build/layout/qs_colio.gds
COLIO_SRC := layout/qs_colio.tcl spice/qs_colio.spice \
             $(addprefix build/cells/,qs_precharge.spice qs_wdrv.spice qs_boost.spice qs_sa.spice)

BUILD += $(COLIO_GDS)

.PHONY: layout
layout: $(COLIO_GDS)

# Magic leaves its own files in the folder it starts in
$(COLIO_GDS): $(COLIO_SRC)
	@mkdir -p build/layout/run
	cd build/layout/run && QS_ROOT=$(CURDIR) QS_GDS=$(CURDIR)/$@.tmp \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/qs_colio.tcl \
	    > ../magic.log 2>&1 < /dev/null; \
	    status=$$?; grep '^qs_colio' ../magic.log; exit $$status
	@test -s $@.tmp || { echo "qs_colio: no layout written, see build/layout/magic.log"; exit 1; }
	mv $@.tmp $@
