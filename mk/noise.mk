#==============================================================================
# noise.mk    Sense-amplifier noise estimate, outside CI
#==============================================================================

SA_NOISE_LOG := build/sa_noise/sa_noise.log
SA_NOISE_OUT := build/sa_noise/sa_noise.txt

.PHONY: sa-noise

# one ngspice run covers 1.2 V and 0.95 V; both figures must come out
sa-noise: build/cells/qs_sa.spice build/cells/qs_dout.spice bench/sa_noise.sp
	@mkdir -p build/sa_noise
	cd build/sa_noise && ngspice -b ../../bench/sa_noise.sp > sa_noise.log 2>&1
	@if grep -qiE '^(error|.*aborted|.*timestep too small)' $(SA_NOISE_LOG); then \
	    echo "sa-noise: ngspice reported an error, see $(SA_NOISE_LOG)"; exit 1; fi
	@grep -E '^[a-z_]+ = -?[0-9]' $(SA_NOISE_LOG) > $(SA_NOISE_OUT)
	@test "$$(grep -cE '^noise_uv = [0-9]' $(SA_NOISE_OUT))" = 2 || \
	    { echo "sa-noise: no noise figure for both supplies, see $(SA_NOISE_LOG)"; exit 1; }
	@cat $(SA_NOISE_OUT)

# the offset beside it, 40 samples at both supplies; the row itself holds
# 0.95 V only
.PHONY: sa-offset
sa-offset: cells
	signoff sim signoff/quell.toml sa_offset --corner tt --at vdd=0.95,1.2 \
	    --samples 40 -j 2 --out build/sa_offset 2>&1 | tee build/sa_offset.log
	@grep -q '^sa_offset tt vdd=1.2 mismatch' build/sa_offset.log || \
	    { echo "sa-offset: no figure at 1.2 V"; exit 1; }
