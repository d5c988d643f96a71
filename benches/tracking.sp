* vitreg tracking: code follows vbg after done, track high, short test period
* ------------------------------------------------------------------------------
* tracking.sp                       vbg moved by two steps and back
* ------------------------------------------------------------------------------

.include spice/vitreg_core.spice
.include build/cosim_track/vitreg_logic.spice
.include spice/vitreg.spice

.param tramp = 10u
.param t0    = {tramp*min(1, 1.62/vdd)}

* ------------------------------------------------------------------------------
* vbg schedule
* ------------------------------------------------------------------------------

* done rises 26 us after t0 and a test starts every 16 cycles from 42 us after
* t0, down first. Each move ends 2 us before a test in its own direction, so
* the code moves at once and the second half of each hold sees no move.
* The holds are kept short because the run costs about 0.5 s of CPU for
* every us after done.
* The move is a fixed 32 mV, about two steps at every corner, where the tests
* read steps of 15.0 to 16.0 mV.
.param vmove = 32m
.param tup   = {t0+84u}
.param tdown = {t0+228u}
.param tedge = 4u
.param tlast = 128u
.param tstop = {tdown+tedge+tlast}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------

* Input ramp, power-on reset 1 us after 1.62 V
vsupply vsupply 0    pwl(0 0 {tramp} {vdd})
rsupply vsupply vin  0.2
vpor    npor    0    pwl(0 0 {t0+1u} 0 {t0+1u+10n} {vdd})
rpor    npor    rst_n 1k

* Reference input through its source resistance, up and back down
vbgsrc  vbgsrc  0    pwl(0 {vbg} {tup} {vbg} {tup+tedge} {vbg+vmove}
+                        {tdown} {vbg+vmove} {tdown+tedge} {vbg})
rbgsrc  vbgsrc  vbg  1k

* Calibration clock, 1 MHz with 5 ns edges
vclk    nclk    0    pulse(0 {vdd} {t0} 5n 5n 495n 1u)
rclk    nclk    clk  1k

* ------------------------------------------------------------------------------
* regulator
* ------------------------------------------------------------------------------

* track tied high to the input, follow low, leader pins unused
rtrack  vin     track 1k
xdut vin 0 vbg vout clk rst_n track 0 0 0 0 0 0 0 0
+    code5 code4 code3 code2 code1 code0 done vitreg

* 1 mA load and sibling inputs on code and done
rload   vout    0    1.1k
ccode5  code5   0    20f
ccode4  code4   0    20f
ccode3  code3   0    20f
ccode2  code2   0    20f
ccode1  code1   0    20f
ccode0  code0   0    20f
cdone   done    0    20f

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------

* XSPICE lowers trtol to 1 in any deck with A devices, which doubles the
* points here. The default of 7 is restored because the test moves it gives
* agree with trtol = 1 within 0.01 mV. KLU is a further 15% faster.
.options klu

.control
set xtrtol=7
save vout vbg vbgsrc vin done xdut.xcore.vref code5 code4 code3 code2 code1 code0
+    xdut.cmpen xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
tran 10n $&tstop 0 100n
set wr_singlescale
set wr_vecnames
wrdata tracking.txt vout vbg vbgsrc vin done xdut.xcore.vref code5 code4 code3 code2 code1 code0
+      xdut.cmpen xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
.endc
.end
