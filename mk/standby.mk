#==============================================================================
# standby.mk    Array ground and retention tests
#==============================================================================

.PHONY: test-retention

TESTS += test-retention

test-retention:
	tclsh tests/retention_bench.tcl
