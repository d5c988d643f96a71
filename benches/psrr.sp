* vitreg psrr: rejection of input ripple at the calibrated code
* ------------------------------------------------------------------------------
* psrr.sp                           supply rejection and input-pair headroom
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

.param iload = 5m
vtie  vout fb 0
* No load reads as 1 GOhm
rload vout 0 {1.1/max(iload, 1.1n)}

.control
alterparam acin = 1
reset
op
let vds_inp = (v(xdut.gate) - v(xdut.xamp.tail)) * 1000
let vds_inn = (v(xdut.xamp.mirror) - v(xdut.xamp.tail)) * 1000
echo "vds_inp_mv = $&vds_inp"
echo "vds_inn_mv = $&vds_inn"
ac dec 20 1k 100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt vin vout
.endc
.end
