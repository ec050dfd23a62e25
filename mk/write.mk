#==============================================================================
# write.mk    Write path: leaf tables and bench tests
#==============================================================================

.PHONY: write-leaves test-write

# retype the write-path schematics from their device tables
write-leaves:
	tclsh scripts/leafdraw.tcl

test-write:
	tclsh tests/write_bench.tcl

TESTS += test-write
