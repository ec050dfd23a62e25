#==============================================================================
# trim_synth.tcl    Trim logic mapped to kit standard cells
#==============================================================================
# yosys -c scripts/trim_synth.tcl, with TRIM_OUT naming the netlist

yosys -import

set cells   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty [file join $cells sg13g2_stdcell_typ_1p20V_25C.lib]
set output  $::env(TRIM_OUT)

read_liberty -lib -ignore_miss_dir $liberty
read_slang rtl/qs_trim.sv
hierarchy -check -top qs_trim
synth -top qs_trim -flatten -nofsm

# reset-to-one flops become reset flops with inverters around them
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $output
