* ------------------------------------------------------------------------------
* vitreg_logic.spice             calibration logic and its interface cells
* ------------------------------------------------------------------------------

* $ROOT is the project root. signoff replaces it in this file too when a deck
* includes it. A deck run by hand needs a copy with $ROOT written out. The
* standard cells come from the configuration's [spice] include, which expands
* $PDK_ROOT.

.subckt vitreg_logic vin gnd clk rst_n cmp track follow done_in
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ code5 code4 code3 code2 code1 code0
+ cal cmpen done

* ------------------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------------------

xclk_buf     clk      gnd gnd vin vin clk_b      sky130_fd_sc_hd__buf_2
xrst_buf     rst_n    gnd gnd vin vin rst_b      sky130_fd_sc_hd__buf_2
xcmp_buf     cmp      gnd gnd vin vin cmp_b      sky130_fd_sc_hd__buf_2
xtrack_buf   track    gnd gnd vin vin track_b    sky130_fd_sc_hd__buf_2
xfollow_buf  follow   gnd gnd vin vin follow_b   sky130_fd_sc_hd__buf_2
xdonein_buf  done_in  gnd gnd vin vin done_in_b  sky130_fd_sc_hd__buf_2
xcodein5_buf code_in5 gnd gnd vin vin code_in5_b sky130_fd_sc_hd__buf_2
xcodein4_buf code_in4 gnd gnd vin vin code_in4_b sky130_fd_sc_hd__buf_2
xcodein3_buf code_in3 gnd gnd vin vin code_in3_b sky130_fd_sc_hd__buf_2
xcodein2_buf code_in2 gnd gnd vin vin code_in2_b sky130_fd_sc_hd__buf_2
xcodein1_buf code_in1 gnd gnd vin vin code_in1_b sky130_fd_sc_hd__buf_2
xcodein0_buf code_in0 gnd gnd vin vin code_in0_b sky130_fd_sc_hd__buf_2

aadc [rst_b cmp_b clk_b track_b follow_b done_in_b
+     code_in5_b code_in4_b code_in3_b code_in2_b code_in1_b code_in0_b]
+    [rst_d cmp_d clk_d track_d follow_d done_in_d
+     code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] vitreg_logic_adc

* ------------------------------------------------------------------------------
* search, tracking and follow state machine
* ------------------------------------------------------------------------------

* node lists follow vitreg_cal_cosim, most significant bit first:
* in_v  = {rst_n, cmp, clk, track, follow, done_in, code_in[5:0]}
* out_v = {done, cal, cmpen, code[5:0], trim[5:0]}
alogic [rst_d cmp_d clk_d track_d follow_d done_in_d
+       code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d]
+      [done_d cal_d cmpen_d code5_d code4_d code3_d code2_d code1_d code0_d
+       trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] vitreg_logic_cosim

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------

adac [done_d cal_d cmpen_d code5_d code4_d code3_d code2_d code1_d code0_d
+     trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+    [done_a cal_a cmpen_a code5_a code4_a code3_a code2_a code1_a code0_a
+     trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] vitreg_logic_dac

xdone_buf  done_a  gnd gnd vin vin done   sky130_fd_sc_hd__buf_2
xcal_buf   cal_a   gnd gnd vin vin cal    sky130_fd_sc_hd__buf_2
xcmpen_buf cmpen_a gnd gnd vin vin cmpen  sky130_fd_sc_hd__buf_2
xcode5_buf code5_a gnd gnd vin vin code5  sky130_fd_sc_hd__buf_2
xcode4_buf code4_a gnd gnd vin vin code4  sky130_fd_sc_hd__buf_2
xcode3_buf code3_a gnd gnd vin vin code3  sky130_fd_sc_hd__buf_2
xcode2_buf code2_a gnd gnd vin vin code2  sky130_fd_sc_hd__buf_2
xcode1_buf code1_a gnd gnd vin vin code1  sky130_fd_sc_hd__buf_2
xcode0_buf code0_a gnd gnd vin vin code0  sky130_fd_sc_hd__buf_2
xtrim5_buf trim5_a gnd gnd vin vin trim5  sky130_fd_sc_hd__buf_2
xtrim4_buf trim4_a gnd gnd vin vin trim4  sky130_fd_sc_hd__buf_2
xtrim3_buf trim3_a gnd gnd vin vin trim3  sky130_fd_sc_hd__buf_2
xtrim2_buf trim2_a gnd gnd vin vin trim2  sky130_fd_sc_hd__buf_2
xtrim1_buf trim1_a gnd gnd vin vin trim1  sky130_fd_sc_hd__buf_2
xtrim0_buf trim0_a gnd gnd vin vin trim0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* models
* ------------------------------------------------------------------------------

* The bridge levels follow the corner's supply through the parameter vdd.
.model vitreg_logic_adc    adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model vitreg_logic_dac    dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
.model vitreg_logic_cosim  d_cosim    simulation="$ROOT/build/cosim/vitreg_cal_cosim.so"

.ends vitreg_logic
