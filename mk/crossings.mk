#==============================================================================
# crossings.mk    Block benches at the crossings, outside CI
#==============================================================================

# corner, supply and temperature of each crossing
CROSSINGS := ss_cold_top:1.32:-40 ff_hot_low:0.95:85 ff_hot_mid:1.08:85 \
             ss_bcs:0.95:-40 ff_wcs:1.32:85
CROSSING_BENCHES := snm write bitline sa_offset sa_read retention access
CROSSING_SAMPLES := 6
CROSSING_RELTOL  := 1e-4

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@for entry in $(CROSSINGS); do \
	    IFS=: read -r corner supply temp <<<"$$entry"; \
	    echo "crossing $$corner, $$supply V, $$temp C"; \
	    signoff sim signoff/sweeps/crossings.toml $(CROSSING_BENCHES) \
	        --corner $$corner --at vdd=$$supply --at temp=$$temp \
	        --samples $(CROSSING_SAMPLES) -D reltol=$(CROSSING_RELTOL) \
	        --out build/crossings/$$corner \
	        > build/crossings/$$corner.log 2>&1 || exit 1; \
	    grep '^row' build/crossings/$$corner.log; \
	done
