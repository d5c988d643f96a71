* vitreg accuracy: calibrated output error at the load extremes
* ------------------------------------------------------------------------------
* accuracy.sp                       static output error after the trim search
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

.param iload = 1m
vtie  vout fb 0
* No load reads as 1 GOhm
rload vout 0 {1.1/max(iload, 1.1n)}

.control
op
let error = (v(vout) - v(vbg)) * 1000
echo "vout_error_mv = $&error"
.endc
.end
