* vitreg loadstep: output dip for a 0.5 to 4 mA load step
* ------------------------------------------------------------------------------
* loadstep.sp                       load step with 100 ns edges
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

vtie  vout fb 0
iload vout 0 pwl(0 0.5m 20u 0.5m 20.1u 4m)

.control
save vout
tran 5n 30u
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt vout
.endc
.end
