* ============================================================================
* qs_trim_cosim.spice    Trim logic RTL in Icarus through d_cosim
* ============================================================================
* Needs build/trim/qs_trim_cosim.vvp (make trim-cosim) and the kit's cells.

.subckt qs_trim_logic clk rst_n rsel rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9
+ rd10 rd11 rd12 rd13 rd14 rd15 t_sel t_en t_we t_pat tc0 tc1 trim_done
+ trim_fail vdd vss

* bridges, with explicit delays because XSPICE defaults to 1 ns
* One input threshold, because a band between in_low and in_high passes each
* rising clock as 0-X-1, which the RTL takes as two rising edges.
.model qs_trim_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+                             rise_delay=1p fall_delay=1p)
.model qs_trim_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                             t_rise=20p t_fall=20p)
.model qs_trim_rtl d_cosim simulation="ivlng"
+                  sim_args=["$ROOT/build/trim/qs_trim_cosim.vvp"]

* kit buffers load the analog nets as the synthesised logic's inputs would
Xiclk    b_clk    clk    vdd vss sg13g2_buf_1
Xirst_n  b_rst_n  rst_n  vdd vss sg13g2_buf_1
Xirsel   b_rsel   rsel   vdd vss sg13g2_buf_1
Xird0    b_rd0    rd0    vdd vss sg13g2_buf_1
Xird1    b_rd1    rd1    vdd vss sg13g2_buf_1
Xird2    b_rd2    rd2    vdd vss sg13g2_buf_1
Xird3    b_rd3    rd3    vdd vss sg13g2_buf_1
Xird4    b_rd4    rd4    vdd vss sg13g2_buf_1
Xird5    b_rd5    rd5    vdd vss sg13g2_buf_1
Xird6    b_rd6    rd6    vdd vss sg13g2_buf_1
Xird7    b_rd7    rd7    vdd vss sg13g2_buf_1
Xird8    b_rd8    rd8    vdd vss sg13g2_buf_1
Xird9    b_rd9    rd9    vdd vss sg13g2_buf_1
Xird10   b_rd10   rd10   vdd vss sg13g2_buf_1
Xird11   b_rd11   rd11   vdd vss sg13g2_buf_1
Xird12   b_rd12   rd12   vdd vss sg13g2_buf_1
Xird13   b_rd13   rd13   vdd vss sg13g2_buf_1
Xird14   b_rd14   rd14   vdd vss sg13g2_buf_1
Xird15   b_rd15   rd15   vdd vss sg13g2_buf_1

Ain  [ b_clk b_rst_n b_rsel b_rd0 b_rd1 b_rd2 b_rd3 b_rd4 b_rd5 b_rd6
+ b_rd7 b_rd8 b_rd9 b_rd10 b_rd11 b_rd12 b_rd13 b_rd14 b_rd15 ]
+    [ d_clk d_rst_n d_rsel d_rd0 d_rd1 d_rd2 d_rd3 d_rd4 d_rd5 d_rd6 d_rd7
+ d_rd8 d_rd9 d_rd10 d_rd11 d_rd12 d_rd13 d_rd14 d_rd15 ] qs_trim_adc
Artl [ d_clk d_rst_n d_rsel d_rd0 d_rd1 d_rd2 d_rd3 d_rd4 d_rd5 d_rd6 d_rd7
+ d_rd8 d_rd9 d_rd10 d_rd11 d_rd12 d_rd13 d_rd14 d_rd15 ]
+    [ d_t_sel d_t_en d_t_we d_t_pat d_tc0 d_tc1 d_trim_done d_trim_fail ] qs_trim_rtl
Aout [ d_t_sel d_t_en d_t_we d_t_pat d_tc0 d_tc1 d_trim_done d_trim_fail ]
+    [ a_t_sel a_t_en a_t_we a_t_pat a_tc0 a_tc1 a_trim_done a_trim_fail ] qs_trim_dac

* kit buffers give the outputs a real drive and edge
Xot_sel      t_sel      a_t_sel      vdd vss sg13g2_buf_1
Xot_en       t_en       a_t_en       vdd vss sg13g2_buf_1
Xot_we       t_we       a_t_we       vdd vss sg13g2_buf_1
Xot_pat      t_pat      a_t_pat      vdd vss sg13g2_buf_1
Xotc0        tc0        a_tc0        vdd vss sg13g2_buf_1
Xotc1        tc1        a_tc1        vdd vss sg13g2_buf_1
Xotrim_done  trim_done  a_trim_done  vdd vss sg13g2_buf_1
Xotrim_fail  trim_fail  a_trim_fail  vdd vss sg13g2_buf_1

.ends qs_trim_logic
