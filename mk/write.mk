#==============================================================================
# write.mk    Write path: leaf tables and bench tests
#==============================================================================

.PHONY: write-leaves write-bitcol test-write

# retype the leaf schematics from their device tables
write-leaves:
	tclsh scripts/leafdraw.tcl

test-write:
	tclsh tests/write_bench.tcl

TESTS += test-write

# retype the array column netlist
write-bitcol:
	tclsh scripts/bitcol.tcl > spice/qs_bitcol.spice
