* vitreg noise: output noise at the calibrated code, 1 mA load
* ------------------------------------------------------------------------------
* noise.sp                          output noise density and integral
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

.param iload = 1m
vtie  vout fb 0
* No load reads as 1 GOhm
rload vout 0 {1.1/max(iload, 1.1n)}

.control
option sparse
noise v(vout) vsupply dec 50 1k 10meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
