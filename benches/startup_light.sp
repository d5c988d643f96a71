* vitreg startup_light: power-up calibration with the load set by rload
* ------------------------------------------------------------------------------
* startup_light.sp                  whole regulator from 0 V, light load
* ------------------------------------------------------------------------------

.include spice/vitreg_core.spice
.include spice/vitreg_logic.spice
.include spice/vitreg.spice

.param tramp = 10u
.param t0    = {tramp*min(1, 1.62/vdd)}
.param tstop = 160u
.csparam tstop = {tstop}

* Input ramp, power-on reset 1 us after 1.62 V, and the reference input
vsupply vsupply 0    pwl(0 0 {tramp} {vdd})
rsupply vsupply vin  0.2
vpor    npor    0    pwl(0 0 {t0+1u} 0 {t0+1u+10n} {vdd})
rpor    npor    rst_n 1k
vbgsrc  vbgsrc  0    {vbg}
rbgsrc  vbgsrc  vbg  1k

* Calibration clock, 1 MHz with 5 ns edges
vclk    nclk    0    pulse(0 {vdd} {t0} 5n 5n 495n 1u)
rclk    nclk    clk  1k

* track and follow low, leader pins unused
xdut vin 0 vbg vout clk rst_n 0 0 0 0 0 0 0 0 0
+    code5 code4 code3 code2 code1 code0 done vitreg

* Load on the output, sibling inputs on code and done
rload   vout    0    {rload}
ccode5  code5   0    20f
ccode4  code4   0    20f
ccode3  code3   0    20f
ccode2  code2   0    20f
ccode1  code1   0    20f
ccode0  code0   0    20f
cdone   done    0    20f

* XSPICE lowers trtol to 1 in any deck with A devices, which doubles the
* points. The default of 7 is restored, as in the startup bench.
.options klu

.control
set xtrtol=7
save vout done code5 code4 code3 code2 code1 code0
tran 10n $&tstop
set wr_singlescale
set wr_vecnames
wrdata startup_light.txt vout done code0 code1 code2 code3 code4 code5
.endc
.end
