#==============================================================================
# qs_colio_extract.tcl    Flat capacitance extraction of the drawn core
#==============================================================================

# Run under magic -dnull -noconsole with the kit's magicrc. QS_GDS names the
# core's GDS and QS_SPICE the netlist to write.

crashbackups stop
drc off
gds readonly true
if {[catch {gds read $env(QS_GDS)} problem]} {
    puts stderr "qs_colio_extract: $problem"
    exit 1
}

# Flatten first: Magic's hierarchical extraction misses much of the coupling
# between the devices' cells and the routing above them.
load qs_colio
flatten qs_colio_flat
load qs_colio_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $env(QS_SPICE)
quit -noprompt
