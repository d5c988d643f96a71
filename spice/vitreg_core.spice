* ------------------------------------------------------------------------------
* vitreg_core.spice                 regulator core without calibration logic
* ------------------------------------------------------------------------------

* The amplifier's inverting input is the port fb, tied to vout one level up,
* so that the loop bench can break the loop there without moving the
* operating point.
.subckt vitreg_core vin gnd vbg vout fb trim5 trim4 trim3 trim2 trim1 trim0
+ cal cmpen done cmp

xref  vin gnd cal cmpen done nbias ntail vref vflt
+     trim5 trim4 trim3 trim2 trim1 trim0     vitreg_ref
xamp  vin gnd ntail done vref vflt fb gate sense  vitreg_erramp
xpass vin gnd gate vout sense ntail cal done  vitreg_pass
xcomp vin gnd nbias vref vbg cmpen cmp        vitreg_comp

.ends vitreg_core
