* vitreg biasstart: start-up of the Vth/R loop and the tail generator
* ------------------------------------------------------------------------------
* biasstart.sp                      reference core from 0 V, slow and fast ramps
* ------------------------------------------------------------------------------

.param tramp = 10u

vsupply vsupply 0   pwl(0 0 {tramp} {vdd})
rsupply vsupply vin 0.2

* Power-up state of the logic: reset code 100000, cal and cmpen high, done low
rcal   vin cal   1k
rcmpen vin cmpen 1k
rdone  done  0   1k
rcode5 vin code5 1k
rcode4 code4 0   1k
rcode3 code3 0   1k
rcode2 code2 0   1k
rcode1 code1 0   1k
rcode0 code0 0   1k

xdut vin 0 cal cmpen done nbias ntail vref vflt code5 code4 code3 code2 code1 code0 vitreg_ref

* Next stages while done is low: the amplifier tail, its integrator and its
* fast integrator (18, 4 and 96 units), with the tail low-pass capacitor that
* the bypass switch puts on ntail until done, the comparator tail (2 units), the
* fast integrator's 480/2 input device on vref (its gate switch conducts
* while done is low and is left out), and the main pair's gate on vflt. The
* tails' drains sit at their common-source level, as in the amplifier and the
* comparator, so that the probe reads the bias and not the load's own drain
* modulation.
xtail  ntaild  ntail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=118
xct    ntail   0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=12
xcomp  nbiasd  nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xfast  vin     vref  nfast 0 sky130_fd_pr__nfet_01v8 W=480 L=2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5
vtail  ntaild  0 0.45
vcomp  nbiasd  0 0.45
vfast  nfast   0 0.45
cvref  vref    0 0.2p
cvflt  vflt    0 0.5p

* The print step caps ngspice's time step, so it follows the ramp: 10 ns on
* the 10 us ramp, 1 us on the 1 ms one, where 10 ns took 7.5 minutes a run.
.tran {tramp/1000} {1.1*tramp+20u}

* The loop current is read as the voltage on R over its typical 64.8 kOhm
* (80 units of 810 Ohm).
.control
save xdut.sense vtail#branch
run
let iloop = v(xdut.sense) / 64.8e3
let itail = -vtail#branch / 118
set wr_singlescale
set wr_vecnames
wrdata biasstart.txt iloop itail
.endc
.end
