* vitreg drift: output over temperature with the code found at 27 C held
* ------------------------------------------------------------------------------
* drift.sp                          held code from 0 to 100 C
* ------------------------------------------------------------------------------

* The search runs at 27 C whatever the corner's temperature, as a calibration
* at room temperature would. The search's reset drops a temperature set by
* option in the control section, so it is set here, after the corner's own
* .temp line, which it overrides.
.temp 27

.include benches/core_fixture.inc

vtie  vout fb 0
rload vout 0 1.1k

.control

* held code at 27, 0 and 100 C
option temp=27
op
let level = v(vout)
set vout27 = "$&level"
let level = v(xdut.vref)
set vref27 = "$&level"

option temp=0
op
let level = v(vout)
set vout0 = "$&level"
let level = v(xdut.vref)
set vref0 = "$&level"

option temp=100
op
let level = v(vout)
set vout100 = "$&level"
let level = v(xdut.vref)
set vref100 = "$&level"

* one step up at 27 C, for the tracking bench's move
let next = $trial + 1
alterparam code = $&next
reset
option temp=27
op
let level = v(xdut.vref)
set vrefnext = "$&level"

* figures
let drift = ($vout0 - $vout27) * 1000
echo "vout_drift_0c_mv = $&drift"
let drift = ($vout100 - $vout27) * 1000
echo "vout_drift_100c_mv = $&drift"
let slope = ($vout100 - $vout0) * 10
echo "vout_slope_mv_per_k = $&slope"
let drift = ($vref0 - $vref27) * 1000
echo "vref_drift_0c_mv = $&drift"
let drift = ($vref100 - $vref27) * 1000
echo "vref_drift_100c_mv = $&drift"
let error = ($vout27 - v(vbg)) * 1000
echo "vout_error_27c_mv = $&error"
let step = ($vrefnext - $vref27) * 1000
echo "trim_step_27c_mv = $&step"
echo "held_code = $trial"
.endc
.end
