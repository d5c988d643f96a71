* vitreg startup_steady: output at the kept code and load, filter open
* ------------------------------------------------------------------------------
* startup_steady.sp                 operating point at the kept code
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

* Output on the amplifier's input, and the load of the start-up
vtie    vout    fb   0
rload   vout    0    {rload}

.control
op
let vout_steady = v(vout)
print vout_steady
.endc
.end
