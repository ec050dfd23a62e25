#==============================================================================
# sense.mk    Noise-margin extraction and read-path targets
#==============================================================================

.PHONY: snm-test

TESTS += snm-test

# noise-margin extraction
snm-test:
	tclsh tests/snm.test
