#==============================================================================
# datasheet.mk    Datasheet pictures, outside CI
#==============================================================================

# sign-off tables of a whole run and the name it goes by in the titles
VALUES       ?= build/signoff/quell/spec/values.csv
COLIO_VALUES ?= build/signoff/colio/spec/values.csv
RUN          ?= signoff run of this checkout

SNM_CURVES := build/butterfly/spec/snm/tt_vdd_0.95

.PHONY: datasheet-plots butterfly timing

datasheet-plots: scripts/datasheet_plots.tcl scripts/chart.tcl
	tclsh scripts/datasheet_plots.tcl $(VALUES) $(COLIO_VALUES) "$(RUN)" doc

# nominal read noise margin at tt, 0.95 V, with the curves kept
butterfly: cells scripts/butterfly.tcl scripts/chart.tcl scripts/snm.tcl
	rm -rf build/butterfly
	signoff sim signoff/quell.toml snm --corner tt --at vdd=0.95 --samples 0 --out build/butterfly
	tclsh scripts/butterfly.tcl $(SNM_CURVES)/curve_a.dat $(SNM_CURVES)/curve_b.dat \
	    doc/butterfly.png "Read butterfly, tt, 0.95 V, 25 C, schematic"

# one write and one read of the main job's pattern, from make function-tt
timing: scripts/plot.tcl
	@test -s $(WAVES) || { echo "timing: no waveforms, run make function-tt first"; exit 1; }
	tclsh scripts/plot.tcl -window $(TIMING_WINDOW) $(WAVES) doc/timing.png \
	    "Write then read at tt, 1.2 V, 25 C, column periphery extracted (make function-tt)" \
	    clk wl_en kick sae dout0 dout1
