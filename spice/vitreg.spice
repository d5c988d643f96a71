* ------------------------------------------------------------------------------
* vitreg.spice                      regulator with its calibration logic
* ------------------------------------------------------------------------------

.subckt vitreg vin gnd vbg vout clk rst_n track follow
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 done_in
+ code5 code4 code3 code2 code1 code0 done

xcore  vin gnd vbg vout vout trim5 trim4 trim3 trim2 trim1 trim0
+      cal cmpen done cmp                              vitreg_core
xlogic vin gnd clk rst_n cmp track follow done_in
+      code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+      trim5 trim4 trim3 trim2 trim1 trim0
+      code5 code4 code3 code2 code1 code0
+      cal cmpen done                                  vitreg_logic

.ends vitreg
