* ------------------------------------------------------------------------------
* vitreg_core.spice                 regulator core without calibration logic
* ------------------------------------------------------------------------------

* The amplifier's inverting input is the port fb, tied to vout one level up,
* so that the loop bench can break the loop there without moving the
* operating point.
.subckt vitreg_core vin gnd vbg vout fb code5 code4 code3 code2 code1 code0
+ cal done cmp

xref  vin gnd cal done nbias ntail vref vflt
+     code5 code4 code3 code2 code1 code0     vitreg_ref
xamp  vin gnd ntail done vref vflt fb gate    vitreg_erramp
xpass vin gnd gate vout                       vitreg_pass
xcomp vin gnd nbias vref vbg cal cmp          vitreg_comp

.ends vitreg_core
