* vitreg loop: regulation loop gain broken at fb
* ------------------------------------------------------------------------------
* loop.sp                           loop gain, phase margin and crossover
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

.param iload = 5m
* No load reads as 1 GOhm
rload   vout    0  {1.1/max(iload, 1.1n)}

* Loop broken at fb: the inductor holds the operating point, the capacitor
* injects the test signal above a few hertz.
lbreak  vout    fb  1meg
cinject ninject fb  1
vinject ninject 0   dc 0 ac 1

* KLU: with no load the output node's conductance is about 1 uS, and the
* Sparse solver's AC solution broke down above 30 kHz once the output sinks'
* off switches hung on it, while KLU's agrees with the design without them.
.options klu

.control
op
let vds_inp = (v(xdut.gate) - v(xdut.xamp.tail)) * 1000
let vds_inn = (v(xdut.xamp.mirror) - v(xdut.xamp.tail)) * 1000
echo "vds_inp_mv = $&vds_inp"
echo "vds_inn_mv = $&vds_inn"
ac dec 40 10 1g
set wr_singlescale
set wr_vecnames
let gate = v(xdut.gate)
wrdata loop.txt vout fb gate
.endc
.end
