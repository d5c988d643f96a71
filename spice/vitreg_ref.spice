* ------------------------------------------------------------------------------
* vitreg_ref.spice                  reference core: start-up, bias, diode pair
* ------------------------------------------------------------------------------

.subckt vitreg_ref vin gnd cal cmpen done nbias ntail vref vflt
+ code5 code4 code3 code2 code1 code0

xstartup  vin gnd kick sense kick_tail sense_tail            vitreg_startup
xbias     vin gnd cal cmpen pbias nbias ntail kick sense kick_tail sense_tail trim
+         code5 code4 code3 code2 code1 code0                vitreg_bias
xrefstage vin gnd done pbias trim vref vflt                  vitreg_refstage

.ends vitreg_ref
