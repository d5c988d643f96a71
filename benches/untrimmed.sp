* vitreg untrimmed: reference at mid code and the code each corner needs
* ------------------------------------------------------------------------------
* untrimmed.sp                      untrimmed reference level
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

vtie  vout fb 0
rload vout 0 1.1k

.control
alterparam code = 32
reset
op
let error = (v(xdut.vref) - v(vbg)) * 1000
echo "vref_error_mv = $&error"
.endc
.end
