* vitreg headroom: pass device and input pair at the calibrated code
* ------------------------------------------------------------------------------
* headroom.sp                       pass device overdrive and input VDS
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

.param iload = 5m
vtie  vout fb 0
* No load reads as 1 GOhm
rload vout 0 {1.1/max(iload, 1.1n)}

.control
op
let vsg = (v(vin) - v(xdut.gate)) * 1000
let vsd = (v(vin) - v(vout)) * 1000
let vth = abs(@m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vth]) * 1000
let vdsat = abs(@m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let overdrive = vsg - vth
let vds_inp = (v(xdut.gate) - v(xdut.xamp.tail)) * 1000
let vds_inn = (v(xdut.xamp.mirror) - v(xdut.xamp.tail)) * 1000
echo "vsg_pass_mv = $&vsg"
echo "vsd_pass_mv = $&vsd"
echo "vth_pass_mv = $&vth"
echo "overdrive_pass_mv = $&overdrive"
echo "vdsat_pass_mv = $&vdsat"
echo "vds_inp_mv = $&vds_inp"
echo "vds_inn_mv = $&vds_inn"
.endc
.end
