* vitreg sibling: a follower regulator on its leader's code, 1 mA load each
* ------------------------------------------------------------------------------
* sibling.sp                        leader and follower from 0 V
* ------------------------------------------------------------------------------

.include spice/vitreg_core.spice
.include spice/vitreg_pair.spice

.param tramp = 10u
.param t0    = {tramp*min(1, 1.62/vdd)}

* Input ramp, power-on reset 1 us after 1.62 V, and the reference input
vsupply vsupply 0    pwl(0 0 {tramp} {vdd})
rsupply vsupply vin  0.2
vpor    npor    0    pwl(0 0 {t0+1u} 0 {t0+1u+10n} {vdd})
rpor1   npor    rst_first   1k
rpor2   npor    rst_second  1k
vbgsrc  vbgsrc  0    {vbg}
rbgsrc1 vbgsrc  vbg_first   1k
rbgsrc2 vbgsrc  vbg_second  1k

* Calibration clock, 1 MHz with 5 ns edges. With track low the clock is
* needed only until done, so it stops two edges after the follower's done
* (edge 30 after t0) to save time steps.
vclk    nclk    0    pulse(0 {vdd} {t0} 5n 5n 495n 1u 33)
rclk    nclk    clk  1k

* The leader searches and the follower takes its code and done, track low
xdut vin 0 clk
+    rst_first vbg_first vout_first 0 0 0 0 0 0 0 0 0
+    lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 ldone
+    rst_second vbg_second vout_second 0 vin
+    lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 ldone
+    fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 fdone
+    vitreg_pair

* 1 mA on each output, and sibling inputs on the follower's pins
rload1  vout_first   0  1.1k
rload2  vout_second  0  1.1k
cfcode5 fcode5 0 20f
cfcode4 fcode4 0 20f
cfcode3 fcode3 0 20f
cfcode2 fcode2 0 20f
cfcode1 fcode1 0 20f
cfcode0 fcode0 0 20f
cfdone  fdone  0 20f

* XSPICE lowers trtol to 1 in any deck with A devices, which doubles the
* points. The default of 7 is restored, as in the tracking bench, and KLU is
* faster on two regulators.
.options klu

.control
set xtrtol=7
save vout_first vout_second ldone fdone
save xdut.xfirst_core.vref xdut.xfirst_core.vflt xdut.xsecond_core.vref xdut.xsecond_core.vflt
save lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0

* The follower's done comes about 40 us in at ss_cold, and the last 8 us
* show both outputs settled. A 100 ns step limit gave the figures of a 10 ns
* one within 0.1 mV at tt, in 40% less time.
tran 100n 48u
set wr_singlescale
set wr_vecnames
wrdata sibling.txt vout_first vout_second ldone fdone xdut.xfirst_core.vref xdut.xfirst_core.vflt xdut.xsecond_core.vref xdut.xsecond_core.vflt lcode0 lcode1 lcode2 lcode3 lcode4 lcode5 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5
.endc
.end
