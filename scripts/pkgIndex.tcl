#=======================================================================# pkgIndex.tcl    Project Tcl packages
#=======================================================================
package ifneeded snm 1.0 [list source [file join $dir snm.tcl]]
package ifneeded kitrules 1.0 [list source [file join $dir kitrules.tcl]]
package ifneeded modelfig 1.0 [list source [file join $dir modelfig.tcl]]
package ifneeded chart 1.0 [list source [file join $dir chart.tcl]]
