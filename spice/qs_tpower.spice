* ============================================================================
* qs_tpower.spice    Trim logic supply gate, retention and isolation
* ============================================================================

* The trim logic's kit cells run on vddt from reset until the search ends.
* Always-on latches then keep trim_done, trim_fail, the code and the range
* it was trimmed for, and the logic's header turns off.

.subckt qs_tpower rst_n clk rsel l_sel l_en l_we l_pat l_c0 l_c1 l_done l_fail
+ t_sel t_en t_we t_pat tcode0 tcode1 trim_done trim_fail vddt clk_t rst_t
+ vdd vss

* ----------------------------------------------------------------------------
* header, decap and supply detector
* ----------------------------------------------------------------------------
* The header turns on when reset is released, so that a macro held in reset
* with its clock stopped does not power the logic.
Xpwr   done_n rst_n pwr_n     vdd vss qs_nand2
Xgate  pwr_n vddt vgood       vdd vss qs_tgate
Xivg   vgood vlow             vdd vss qs_inv

* A one-cycle reset can end before vddt is up, so the logic's reset is held
* until the detector sees its supply.
Xnrt   rst_n vgood rst_tn     vdd vss qs_nand2
Xirt   rst_tn rst_t           vdd vss qs_inv

* ----------------------------------------------------------------------------
* search finished: set once the bus has left trim mode, cleared by reset
* ----------------------------------------------------------------------------
* The code changes on the same falling edge as l_sel, so the latches close
* a few gates after the code has settled. The set waits for the logic's own
* reset to end, because the logic's outputs mean nothing while its supply
* comes up.
Xisl   l_sel l_sel_n          vdd vss qs_inv
Xnst   rst_t l_done l_sel_n set_n vdd vss qs_nand3
Xsr1   set_n done_rn done_r   vdd vss qs_nand2
Xsr2   done_r rst_n done_rn   vdd vss qs_nand2
Xidn   done_r done_n          vdd vss qs_inv

* ----------------------------------------------------------------------------
* retention latches, open while the search runs
* ----------------------------------------------------------------------------
Xrc0   l_c0 done_n code0_r    vdd vss qs_latch
Xrc1   l_c1 done_n code1_r    vdd vss qs_latch
Xrfl   l_fail done_n fail_r   vdd vss qs_latch
* The range is taken while the logic is held in reset, as the logic records
* it at its reset release, so a later change of rsel cannot retag the code.
Xrg1   rst_tn done_n rg_n     vdd vss qs_nand2
Xrg2   rg_n rg_en             vdd vss qs_inv
Xrrg   rsel rg_en range_r     vdd vss qs_latch

* ----------------------------------------------------------------------------
* boost code
* ----------------------------------------------------------------------------
* Code 3 while the logic is coming up, the trimmed code afterwards, and
* code 3 again when rsel no longer selects the trimmed range.
Xx1    rsel range_r x1        vdd vss qs_nand2
Xx2    rsel x1 x2             vdd vss qs_nand2
Xx3    range_r x1 x3          vdd vss qs_nand2
Xx4    x2 x3 other            vdd vss qs_nand2
Xf1    done_r other f1        vdd vss qs_nand2
Xf2    done_n vlow f2         vdd vss qs_nand2
Xf3    f1 f2 force3           vdd vss qs_nand2
Xo0    code0_r force3 c0_n    vdd vss qs_nor2
Xo1    code1_r force3 c1_n    vdd vss qs_nor2
Xd0    c0_n tcode0            vdd vss qs_inv
Xd1    c1_n tcode1            vdd vss qs_inv

* ----------------------------------------------------------------------------
* isolation of the trim bus
* ----------------------------------------------------------------------------
* Trim mode with accesses off while the logic is coming up, user mode with
* accesses on once the search has finished.
Xsl1   l_sel_n vgood s1       vdd vss qs_nand2
Xsl2   s1 done_n t_sel_n      vdd vss qs_nand2
Xsl3   t_sel_n t_sel          vdd vss qs_inv
Xen1   vgood l_en done_n e1   vdd vss qs_nand3
Xen2   e1 done_n t_en         vdd vss qs_nand2
Xwe1   vgood l_we done_n w1   vdd vss qs_nand3
Xwe2   w1 t_we                vdd vss qs_inv
Xpt1   vgood l_pat done_n p1  vdd vss qs_nand3
Xpt2   p1 t_pat               vdd vss qs_inv

* ----------------------------------------------------------------------------
* pins and the logic's clock
* ----------------------------------------------------------------------------
Xdon   done_n trim_done       vdd vss qs_inv
Xfl1   fail_r done_r fl_n     vdd vss qs_nand2
Xfl2   fl_n trim_fail         vdd vss qs_inv
* The clock driver sits on vddt, so that it leaks nothing in standby.
Xck1   clk done_n ck_n        vdd vss qs_nand2
Xck2   ck_n ck                vdd vss qs_inv
Xck3   ck clk_t               vddt vss qs_drv

.ends qs_tpower
