* ------------------------------------------------------------------------------
* vitreg.spice                      regulator with its calibration logic
* ------------------------------------------------------------------------------

.subckt vitreg vin gnd vbg vout clk rst_n code5 code4 code3 code2 code1 code0 done

xcore  vin gnd vbg vout vout code5 code4 code3 code2 code1 code0
+      cal done cmp                                    vitreg_core
xlogic vin gnd clk rst_n cmp code5 code4 code3 code2 code1 code0
+      cal done                                        vitreg_logic

.ends vitreg
