* ------------------------------------------------------------------------------
* vitreg_logic.spice             calibration logic and its interface cells
* ------------------------------------------------------------------------------

* $ROOT is the project root. signoff replaces it in this file too when a deck
* includes it. A deck run by hand needs a copy with $ROOT written out. The
* standard cells come from the configuration's [spice] include, which expands
* $PDK_ROOT.

.subckt vitreg_logic vin gnd clk rst_n cmp code5 code4 code3 code2 code1 code0 cal done

* ------------------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------------------

xclk_buf   clk    gnd gnd vin vin clk_b    sky130_fd_sc_hd__buf_2
xrst_buf   rst_n  gnd gnd vin vin rst_b    sky130_fd_sc_hd__buf_2
xcmp_buf   cmp    gnd gnd vin vin cmp_b    sky130_fd_sc_hd__buf_2

aadc [rst_b cmp_b clk_b] [rst_d cmp_d clk_d] vitreg_logic_adc

* ------------------------------------------------------------------------------
* search state machine
* ------------------------------------------------------------------------------

* node lists follow vitreg_cal_cosim: in_v = {rst_n, cmp, clk},
* out_v = {done, cal, code[5:0]}, most significant bit first
alogic [rst_d cmp_d clk_d]
+ [done_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d] vitreg_logic_cosim

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------

adac [done_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done_a cal_a code5_a code4_a code3_a code2_a code1_a code0_a] vitreg_logic_dac

xdone_buf  done_a  gnd gnd vin vin done   sky130_fd_sc_hd__buf_2
xcal_buf   cal_a   gnd gnd vin vin cal    sky130_fd_sc_hd__buf_2
xcode5_buf code5_a gnd gnd vin vin code5  sky130_fd_sc_hd__buf_2
xcode4_buf code4_a gnd gnd vin vin code4  sky130_fd_sc_hd__buf_2
xcode3_buf code3_a gnd gnd vin vin code3  sky130_fd_sc_hd__buf_2
xcode2_buf code2_a gnd gnd vin vin code2  sky130_fd_sc_hd__buf_2
xcode1_buf code1_a gnd gnd vin vin code1  sky130_fd_sc_hd__buf_2
xcode0_buf code0_a gnd gnd vin vin code0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* models
* ------------------------------------------------------------------------------

* The bridge levels follow the corner's supply through the parameter vdd.
.model vitreg_logic_adc    adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model vitreg_logic_dac    dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
.model vitreg_logic_cosim  d_cosim    simulation="$ROOT/build/cosim/vitreg_cal_cosim.so"

.ends vitreg_logic
