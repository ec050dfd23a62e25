Range tag of the retained code when rsel changes during the search
*==============================================================================
* range_latch.sp    Trim retention with rsel moved during the search
*==============================================================================

.param tr = 100p

.include $ROOT/spice/qs_tpower.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vdrv   vdrv   0 {vdd}

*------------------------------------------------------------------------------
* Pins through kit buffers
*------------------------------------------------------------------------------
* Reset is held for 100 ns with the clock stopped, then released. The search
* runs for the normal range (rsel low at the release), rsel moves to the
* retention range at 500 ns, the search ends at 1 us with code 2, and rsel
* returns to the normal range at 1.6 us.
Vclk   clk_src 0 PULSE(0 {vdd} 150n {tr} {tr} {10n-tr} 20n)
Xbclk  clk clk_src vdrv 0 sg13g2_buf_4
Vrst   rst_src 0 PWL(0 0 {100n-tr/2} 0 {100n+tr/2} {vdd})
Xbrst  rst_n rst_src vdrv 0 sg13g2_buf_1
Vrsel  rsel_src 0 PWL(0 0 {500n-tr/2} 0 {500n+tr/2} {vdd} {1600n-tr/2} {vdd} {1600n+tr/2} 0)
Xbrsel rsel rsel_src vdrv 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Trim bus from sources through kit buffers on the logic's supply
*------------------------------------------------------------------------------
Vsel   sel_src  0 PWL(0 0 {300n-tr/2} 0 {300n+tr/2} {vdd} {1000n-tr/2} {vdd} {1000n+tr/2} 0)
Xbsel  l_sel sel_src vddt 0 sg13g2_buf_1
Vdone  done_src 0 PWL(0 0 {1000n-tr/2} 0 {1000n+tr/2} {vdd})
Xbdone l_done done_src vddt 0 sg13g2_buf_1
Vc0    c0_src   0 0
Xbc0   l_c0 c0_src vddt 0 sg13g2_buf_1
Vc1    c1_src   0 PWL(0 0 {900n-tr/2} 0 {900n+tr/2} {vdd})
Xbc1   l_c1 c1_src vddt 0 sg13g2_buf_1
Vrest  rest_src 0 0
Xben   l_en rest_src vddt 0 sg13g2_buf_1
Xbwe   l_we rest_src vddt 0 sg13g2_buf_1
Xbpat  l_pat rest_src vddt 0 sg13g2_buf_1
Xbfail l_fail rest_src vddt 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Retention and isolation, with the pin loads
*------------------------------------------------------------------------------
Xtp    rst_n clk rsel l_sel l_en l_we l_pat l_c0 l_c1 l_done l_fail
+      t_sel t_en t_we t_pat tc0 tc1 trim_done trim_fail vddt clk_t rst_t
+      vdd 0 qs_tpower
Xltd   tdl trim_done vdrv 0 sg13g2_inv_1
Xlc0   c0l tc0 vdrv 0 sg13g2_inv_1
Xlc1   c1l tc1 vdrv 0 sg13g2_inv_1

* The step ceiling keeps the supply ramp of the logic from being stepped over,
* which flips the done latch in the simulation alone.
.tran 0.05n 2.2u 0 0.2n uic

.control
save vdd rst_n rsel vddt tc0 tc1 trim_done xtp.range_r xtp.done_r rst_t
run
let half = v(vdd)[0]/2

* reset held: the logic stays unpowered
meas tran vddt_reset max v(vddt) from=20n to=95n
* released: the logic comes up and leaves reset before the search
meas tran vddt_search find v(vddt) at=290n
meas tran rst_t_search find v(rst_t) at=290n
* after the search with rsel in the other range: code 3 and done
meas tran done_a find v(trim_done) at=1.5u
meas tran range_a find v(xtp.range_r) at=1.5u
meas tran c0_a find v(tc0) at=1.5u
meas tran c1_a find v(tc1) at=1.5u
* rsel back in the searched range: the retained code 2
meas tran done_b find v(trim_done) at=2.1u
meas tran c0_b find v(tc0) at=2.1u
meas tran c1_b find v(tc1) at=2.1u

let errors = (vddt_reset gt 0.1) + (vddt_search lt half) + (rst_t_search lt half)
let errors = errors + (done_a lt half) + (range_a gt half) + (c0_a lt half) + (c1_a lt half)
let errors = errors + (done_b lt half) + (c0_b gt half) + (c1_b lt half)
let vddt_reset_mv = vddt_reset*1e3
let range_mv = range_a*1e3
print vddt_reset_mv range_mv c0_a c1_a c0_b c1_b errors
.endc
.end
