#==============================================================================
# datasheet.mk    Datasheet pictures and their script tests
#==============================================================================

# sign-off tables of a whole run and the name it goes by in the titles
VALUES       ?= build/signoff/quell/spec/values.csv
COLIO_VALUES ?= build/signoff/colio/spec/values.csv
RUN          ?= signoff run of this checkout

SNM_CURVES := build/butterfly/spec/snm/tt_vdd_0.95

.PHONY: datasheet-plots butterfly timing charts-test

TESTS += charts-test

charts-test:
	tclsh tests/charts.test

datasheet-plots: scripts/datasheet_plots.tcl scripts/chart.tcl
	tclsh scripts/datasheet_plots.tcl $(VALUES) $(COLIO_VALUES) "$(RUN)" doc

# nominal read noise margin at tt, 0.95 V, with the curves kept
butterfly: cells scripts/butterfly.tcl scripts/chart.tcl scripts/snm.tcl
	rm -rf build/butterfly
	signoff sim signoff/quell.toml snm --corner tt --at vdd=0.95 --samples 0 --out build/butterfly
	tclsh scripts/butterfly.tcl $(SNM_CURVES)/curve_a.dat $(SNM_CURVES)/curve_b.dat \
	    doc/butterfly.png "Read butterfly, tt, 0.95 V, 25 C, schematic"

# The fourth write of the main job's pattern and the two reads after it,
# from make function-tt. At tt the pattern starts on the cycle after
# trim_done, and the second read is the first to change dout.
TIMING_WINDOW := 143 175

timing: scripts/plot.tcl
	@test -s $(WAVES) || { echo "timing: no waveforms, run make function-tt first"; exit 1; }
	tclsh scripts/plot.tcl -window $(TIMING_WINDOW) $(WAVES) doc/timing.png \
	    "Write, then reads of 0x5555 and 0xAAAA, tt, 1.2 V, 25 C, periphery extracted (make function-tt)" \
	    clk - - - - wl_en sae kick dout0 dout1

# Kick depth and write flip on the drawn core at every code, at the corners
# of signoff/colio.toml and both ends of the supply range, outside CI.
KICK_TABLE := build/kick_code/kick_code.txt

.PHONY: kick-code
kick-code: cells layout bench/kick_code.sp signoff/sweeps/kick_code.toml scripts/kick_plot.tcl
	rm -rf build/kick_code
	signoff sim signoff/sweeps/kick_code.toml kick_code --at vdd=0.95,1.32 -j 1 \
	    --out build/kick_code > build/kick_code.log 2>&1 || { cat build/kick_code.log; exit 1; }
	grep '^kick_code ' build/kick_code.log > $(KICK_TABLE)
	cat $(KICK_TABLE)
	tclsh scripts/kick_plot.tcl $(KICK_TABLE) doc/kick_code.png doc/write_code.png "make kick-code"
