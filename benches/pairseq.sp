* vitreg pairseq: both copies of the logic in one d_cosim instance, leader reset
* ------------------------------------------------------------------------------
* pairseq.sp                        pair pins sampled for the RTL replay
* ------------------------------------------------------------------------------

.include spice/vitreg_core.spice
.include spice/vitreg_pair.spice

.param tramp = 10u
.param t0    = {tramp*min(1, 1.62/vdd)}

* Input ramp and the reference input
vsupply vsupply 0    pwl(0 0 {tramp} {vdd})
rsupply vsupply vin  0.2
vbgsrc  vbgsrc  0    {vbg}
rbgsrc1 vbgsrc  vbg_first   1k
rbgsrc2 vbgsrc  vbg_second  1k
vlow    low     0    0

* Calibration clock, 1 MHz with 5 ns edges, rising on whole microseconds
* after t0
vclk    nclk    0    pulse(0 {vdd} {t0} 5n 5n 495n 1u)
rclk    nclk    clk  1k

* Resets. Every reset edge lies a quarter period before a clock edge, so
* that the replay in Icarus sees the same order of reset and clock. The
* leader is reset again after the follower's done and held for two edges.
vpor1   npor1   0    pwl(0 0 {t0+1.75u} 0 {t0+1.75u+10n} {vdd}
+                        {t0+31.75u} {vdd} {t0+31.75u+10n} 0
+                        {t0+33.75u} 0 {t0+33.75u+10n} {vdd})
rpor1   npor1   first_rst_n   1k
vpor2   npor2   0    pwl(0 0 {t0+1.75u} 0 {t0+1.75u+10n} {vdd})
rpor2   npor2   second_rst_n  1k

* The leader searches and the follower takes its code and done, track low
xdut vin 0 clk
+    first_rst_n vbg_first vout_first low low low low low low low low low
+    first_code5 first_code4 first_code3 first_code2 first_code1 first_code0 first_done
+    second_rst_n vbg_second vout_second low vin
+    first_code5 first_code4 first_code3 first_code2 first_code1 first_code0 first_done
+    second_code5 second_code4 second_code3 second_code2 second_code1 second_code0 second_done
+    vitreg_pair

rload1  vout_first   0  1.1k
rload2  vout_second  0  1.1k

* XSPICE lowers trtol to 1 in any deck with A devices, which doubles the
* points. The default of 7 is restored, as in the tracking bench, and KLU is
* faster on two regulators.
.options klu

.control
set xtrtol=7
save clk first_rst_n second_rst_n low vin
save first_code5 first_code4 first_code3 first_code2 first_code1 first_code0 first_done
save second_code5 second_code4 second_code3 second_code2 second_code1 second_code0 second_done
save xdut.xlogic.first_cmp_b xdut.first_cal xdut.first_cmpen
save xdut.first_trim5 xdut.first_trim4 xdut.first_trim3 xdut.first_trim2 xdut.first_trim1 xdut.first_trim0
save xdut.xlogic.second_cmp_b xdut.second_cal xdut.second_cmpen
save xdut.second_trim5 xdut.second_trim4 xdut.second_trim3 xdut.second_trim2 xdut.second_trim1 xdut.second_trim0
tran 100n 47u

* pins by the names of the replay, cmp as the logic's input buffer passes it
let first_cmp        = xdut.xlogic.first_cmp_b
let first_track      = low
let first_follow     = low
let first_done_in    = low
let first_code_in5   = low
let first_code_in4   = low
let first_code_in3   = low
let first_code_in2   = low
let first_code_in1   = low
let first_code_in0   = low
let first_cal        = xdut.first_cal
let first_cmpen      = xdut.first_cmpen
let first_trim5      = xdut.first_trim5
let first_trim4      = xdut.first_trim4
let first_trim3      = xdut.first_trim3
let first_trim2      = xdut.first_trim2
let first_trim1      = xdut.first_trim1
let first_trim0      = xdut.first_trim0
let second_cmp       = xdut.xlogic.second_cmp_b
let second_track     = low
let second_follow    = vin
let second_done_in   = first_done
let second_code_in5  = first_code5
let second_code_in4  = first_code4
let second_code_in3  = first_code3
let second_code_in2  = first_code2
let second_code_in1  = first_code1
let second_code_in0  = first_code0
let second_cal       = xdut.second_cal
let second_cmpen     = xdut.second_cmpen
let second_trim5     = xdut.second_trim5
let second_trim4     = xdut.second_trim4
let second_trim3     = xdut.second_trim3
let second_trim2     = xdut.second_trim2
let second_trim1     = xdut.second_trim1
let second_trim0     = xdut.second_trim0

set wr_singlescale
set wr_vecnames
wrdata pairseq.txt clk first_rst_n first_cmp first_track first_follow first_done_in first_code_in5 first_code_in4 first_code_in3 first_code_in2 first_code_in1 first_code_in0 first_done first_cal first_cmpen first_code5 first_code4 first_code3 first_code2 first_code1 first_code0 first_trim5 first_trim4 first_trim3 first_trim2 first_trim1 first_trim0 second_rst_n second_cmp second_track second_follow second_done_in second_code_in5 second_code_in4 second_code_in3 second_code_in2 second_code_in1 second_code_in0 second_done second_cal second_cmpen second_code5 second_code4 second_code3 second_code2 second_code1 second_code0 second_trim5 second_trim4 second_trim3 second_trim2 second_trim1 second_trim0
.endc
.end
