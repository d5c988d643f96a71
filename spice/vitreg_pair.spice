* ------------------------------------------------------------------------------
* vitreg_pair.spice                 two regulators sharing one logic instance
* ------------------------------------------------------------------------------

* Two d_cosim instances in one deck crash ngspice, so both copies of the
* calibration logic run in one instance of the pair library. $ROOT is replaced
* by signoff as in vitreg_logic.spice.

* ------------------------------------------------------------------------------
* logic of both regulators
* ------------------------------------------------------------------------------

.subckt vitreg_pair_logic vin gnd clk
+ first_rst_n first_cmp first_track first_follow first_done_in
+ first_code_in5 first_code_in4 first_code_in3 first_code_in2 first_code_in1 first_code_in0
+ first_trim5 first_trim4 first_trim3 first_trim2 first_trim1 first_trim0
+ first_code5 first_code4 first_code3 first_code2 first_code1 first_code0
+ first_cal first_cmpen first_done
+ second_rst_n second_cmp second_track second_follow second_done_in
+ second_code_in5 second_code_in4 second_code_in3 second_code_in2 second_code_in1 second_code_in0
+ second_trim5 second_trim4 second_trim3 second_trim2 second_trim1 second_trim0
+ second_code5 second_code4 second_code3 second_code2 second_code1 second_code0
+ second_cal second_cmpen second_done

* inputs of the first copy
xfirst_clk_buf     clk             gnd gnd vin vin first_clk_b      sky130_fd_sc_hd__buf_2
xfirst_rst_buf     first_rst_n     gnd gnd vin vin first_rst_b      sky130_fd_sc_hd__buf_2
xfirst_cmp_buf     first_cmp       gnd gnd vin vin first_cmp_b      sky130_fd_sc_hd__buf_2
xfirst_track_buf   first_track     gnd gnd vin vin first_track_b    sky130_fd_sc_hd__buf_2
xfirst_follow_buf  first_follow    gnd gnd vin vin first_follow_b   sky130_fd_sc_hd__buf_2
xfirst_donein_buf  first_done_in   gnd gnd vin vin first_done_in_b  sky130_fd_sc_hd__buf_2
xfirst_codein5_buf first_code_in5  gnd gnd vin vin first_code_in5_b sky130_fd_sc_hd__buf_2
xfirst_codein4_buf first_code_in4  gnd gnd vin vin first_code_in4_b sky130_fd_sc_hd__buf_2
xfirst_codein3_buf first_code_in3  gnd gnd vin vin first_code_in3_b sky130_fd_sc_hd__buf_2
xfirst_codein2_buf first_code_in2  gnd gnd vin vin first_code_in2_b sky130_fd_sc_hd__buf_2
xfirst_codein1_buf first_code_in1  gnd gnd vin vin first_code_in1_b sky130_fd_sc_hd__buf_2
xfirst_codein0_buf first_code_in0  gnd gnd vin vin first_code_in0_b sky130_fd_sc_hd__buf_2

* inputs of the second copy
xsecond_clk_buf     clk             gnd gnd vin vin second_clk_b      sky130_fd_sc_hd__buf_2
xsecond_rst_buf     second_rst_n    gnd gnd vin vin second_rst_b      sky130_fd_sc_hd__buf_2
xsecond_cmp_buf     second_cmp      gnd gnd vin vin second_cmp_b      sky130_fd_sc_hd__buf_2
xsecond_track_buf   second_track    gnd gnd vin vin second_track_b    sky130_fd_sc_hd__buf_2
xsecond_follow_buf  second_follow   gnd gnd vin vin second_follow_b   sky130_fd_sc_hd__buf_2
xsecond_donein_buf  second_done_in  gnd gnd vin vin second_done_in_b  sky130_fd_sc_hd__buf_2
xsecond_codein5_buf second_code_in5 gnd gnd vin vin second_code_in5_b sky130_fd_sc_hd__buf_2
xsecond_codein4_buf second_code_in4 gnd gnd vin vin second_code_in4_b sky130_fd_sc_hd__buf_2
xsecond_codein3_buf second_code_in3 gnd gnd vin vin second_code_in3_b sky130_fd_sc_hd__buf_2
xsecond_codein2_buf second_code_in2 gnd gnd vin vin second_code_in2_b sky130_fd_sc_hd__buf_2
xsecond_codein1_buf second_code_in1 gnd gnd vin vin second_code_in1_b sky130_fd_sc_hd__buf_2
xsecond_codein0_buf second_code_in0 gnd gnd vin vin second_code_in0_b sky130_fd_sc_hd__buf_2

aadc [first_rst_b first_cmp_b first_clk_b first_track_b first_follow_b first_done_in_b
+     first_code_in5_b first_code_in4_b first_code_in3_b
+     first_code_in2_b first_code_in1_b first_code_in0_b
+     second_rst_b second_cmp_b second_clk_b second_track_b second_follow_b second_done_in_b
+     second_code_in5_b second_code_in4_b second_code_in3_b
+     second_code_in2_b second_code_in1_b second_code_in0_b]
+    [first_rst_d first_cmp_d first_clk_d first_track_d first_follow_d first_done_in_d
+     first_code_in5_d first_code_in4_d first_code_in3_d
+     first_code_in2_d first_code_in1_d first_code_in0_d
+     second_rst_d second_cmp_d second_clk_d second_track_d second_follow_d second_done_in_d
+     second_code_in5_d second_code_in4_d second_code_in3_d
+     second_code_in2_d second_code_in1_d second_code_in0_d] vitreg_pair_adc

* ------------------------------------------------------------------------------
* both state machines
* ------------------------------------------------------------------------------

* node lists follow vitreg_cal_pair_cosim, most significant bit first:
* in_v  = {first {rst_n, cmp, clk, track, follow, done_in, code_in[5:0]},
*          second {the same}}
* out_v = {first {done, cal, cmpen, code[5:0], trim[5:0]}, second {the same}}
alogic [first_rst_d first_cmp_d first_clk_d first_track_d first_follow_d first_done_in_d
+       first_code_in5_d first_code_in4_d first_code_in3_d
+       first_code_in2_d first_code_in1_d first_code_in0_d
+       second_rst_d second_cmp_d second_clk_d second_track_d second_follow_d second_done_in_d
+       second_code_in5_d second_code_in4_d second_code_in3_d
+       second_code_in2_d second_code_in1_d second_code_in0_d]
+      [first_done_d first_cal_d first_cmpen_d
+       first_code5_d first_code4_d first_code3_d first_code2_d first_code1_d first_code0_d
+       first_trim5_d first_trim4_d first_trim3_d first_trim2_d first_trim1_d first_trim0_d
+       second_done_d second_cal_d second_cmpen_d
+       second_code5_d second_code4_d second_code3_d second_code2_d second_code1_d second_code0_d
+       second_trim5_d second_trim4_d second_trim3_d second_trim2_d second_trim1_d second_trim0_d]
+      vitreg_pair_cosim

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------

adac [first_done_d first_cal_d first_cmpen_d
+     first_code5_d first_code4_d first_code3_d first_code2_d first_code1_d first_code0_d
+     first_trim5_d first_trim4_d first_trim3_d first_trim2_d first_trim1_d first_trim0_d
+     second_done_d second_cal_d second_cmpen_d
+     second_code5_d second_code4_d second_code3_d second_code2_d second_code1_d second_code0_d
+     second_trim5_d second_trim4_d second_trim3_d second_trim2_d second_trim1_d second_trim0_d]
+    [first_done_a first_cal_a first_cmpen_a
+     first_code5_a first_code4_a first_code3_a first_code2_a first_code1_a first_code0_a
+     first_trim5_a first_trim4_a first_trim3_a first_trim2_a first_trim1_a first_trim0_a
+     second_done_a second_cal_a second_cmpen_a
+     second_code5_a second_code4_a second_code3_a second_code2_a second_code1_a second_code0_a
+     second_trim5_a second_trim4_a second_trim3_a second_trim2_a second_trim1_a second_trim0_a]
+    vitreg_pair_dac

* outputs of the first copy
xfirst_done_buf  first_done_a  gnd gnd vin vin first_done  sky130_fd_sc_hd__buf_2
xfirst_cal_buf   first_cal_a   gnd gnd vin vin first_cal   sky130_fd_sc_hd__buf_2
xfirst_cmpen_buf first_cmpen_a gnd gnd vin vin first_cmpen sky130_fd_sc_hd__buf_2
xfirst_code5_buf first_code5_a gnd gnd vin vin first_code5 sky130_fd_sc_hd__buf_2
xfirst_code4_buf first_code4_a gnd gnd vin vin first_code4 sky130_fd_sc_hd__buf_2
xfirst_code3_buf first_code3_a gnd gnd vin vin first_code3 sky130_fd_sc_hd__buf_2
xfirst_code2_buf first_code2_a gnd gnd vin vin first_code2 sky130_fd_sc_hd__buf_2
xfirst_code1_buf first_code1_a gnd gnd vin vin first_code1 sky130_fd_sc_hd__buf_2
xfirst_code0_buf first_code0_a gnd gnd vin vin first_code0 sky130_fd_sc_hd__buf_2
xfirst_trim5_buf first_trim5_a gnd gnd vin vin first_trim5 sky130_fd_sc_hd__buf_2
xfirst_trim4_buf first_trim4_a gnd gnd vin vin first_trim4 sky130_fd_sc_hd__buf_2
xfirst_trim3_buf first_trim3_a gnd gnd vin vin first_trim3 sky130_fd_sc_hd__buf_2
xfirst_trim2_buf first_trim2_a gnd gnd vin vin first_trim2 sky130_fd_sc_hd__buf_2
xfirst_trim1_buf first_trim1_a gnd gnd vin vin first_trim1 sky130_fd_sc_hd__buf_2
xfirst_trim0_buf first_trim0_a gnd gnd vin vin first_trim0 sky130_fd_sc_hd__buf_2

* outputs of the second copy
xsecond_done_buf  second_done_a  gnd gnd vin vin second_done  sky130_fd_sc_hd__buf_2
xsecond_cal_buf   second_cal_a   gnd gnd vin vin second_cal   sky130_fd_sc_hd__buf_2
xsecond_cmpen_buf second_cmpen_a gnd gnd vin vin second_cmpen sky130_fd_sc_hd__buf_2
xsecond_code5_buf second_code5_a gnd gnd vin vin second_code5 sky130_fd_sc_hd__buf_2
xsecond_code4_buf second_code4_a gnd gnd vin vin second_code4 sky130_fd_sc_hd__buf_2
xsecond_code3_buf second_code3_a gnd gnd vin vin second_code3 sky130_fd_sc_hd__buf_2
xsecond_code2_buf second_code2_a gnd gnd vin vin second_code2 sky130_fd_sc_hd__buf_2
xsecond_code1_buf second_code1_a gnd gnd vin vin second_code1 sky130_fd_sc_hd__buf_2
xsecond_code0_buf second_code0_a gnd gnd vin vin second_code0 sky130_fd_sc_hd__buf_2
xsecond_trim5_buf second_trim5_a gnd gnd vin vin second_trim5 sky130_fd_sc_hd__buf_2
xsecond_trim4_buf second_trim4_a gnd gnd vin vin second_trim4 sky130_fd_sc_hd__buf_2
xsecond_trim3_buf second_trim3_a gnd gnd vin vin second_trim3 sky130_fd_sc_hd__buf_2
xsecond_trim2_buf second_trim2_a gnd gnd vin vin second_trim2 sky130_fd_sc_hd__buf_2
xsecond_trim1_buf second_trim1_a gnd gnd vin vin second_trim1 sky130_fd_sc_hd__buf_2
xsecond_trim0_buf second_trim0_a gnd gnd vin vin second_trim0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* models
* ------------------------------------------------------------------------------

.model vitreg_pair_adc    adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model vitreg_pair_dac    dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
.model vitreg_pair_cosim  d_cosim    simulation="$ROOT/build/cosim_pair/vitreg_cal_pair_cosim.so"

.ends vitreg_pair_logic

* ------------------------------------------------------------------------------
* two regulators
* ------------------------------------------------------------------------------

* Each regulator has its own reset, so that a bench can reset one while the
* other, following it, must hold its code and done.
.subckt vitreg_pair vin gnd clk
+ first_rst_n first_vbg first_vout first_track first_follow
+ first_code_in5 first_code_in4 first_code_in3 first_code_in2 first_code_in1 first_code_in0
+ first_done_in
+ first_code5 first_code4 first_code3 first_code2 first_code1 first_code0 first_done
+ second_rst_n second_vbg second_vout second_track second_follow
+ second_code_in5 second_code_in4 second_code_in3 second_code_in2 second_code_in1 second_code_in0
+ second_done_in
+ second_code5 second_code4 second_code3 second_code2 second_code1 second_code0 second_done

xfirst_core  vin gnd first_vbg first_vout first_vout
+            first_trim5 first_trim4 first_trim3 first_trim2 first_trim1 first_trim0
+            first_cal first_cmpen first_done first_cmp              vitreg_core
xsecond_core vin gnd second_vbg second_vout second_vout
+            second_trim5 second_trim4 second_trim3 second_trim2 second_trim1 second_trim0
+            second_cal second_cmpen second_done second_cmp          vitreg_core

xlogic vin gnd clk
+      first_rst_n first_cmp first_track first_follow first_done_in
+      first_code_in5 first_code_in4 first_code_in3 first_code_in2 first_code_in1 first_code_in0
+      first_trim5 first_trim4 first_trim3 first_trim2 first_trim1 first_trim0
+      first_code5 first_code4 first_code3 first_code2 first_code1 first_code0
+      first_cal first_cmpen first_done
+      second_rst_n second_cmp second_track second_follow second_done_in
+      second_code_in5 second_code_in4 second_code_in3 second_code_in2 second_code_in1 second_code_in0
+      second_trim5 second_trim4 second_trim3 second_trim2 second_trim1 second_trim0
+      second_code5 second_code4 second_code3 second_code2 second_code1 second_code0
+      second_cal second_cmpen second_done                           vitreg_pair_logic

.ends vitreg_pair
