* vitreg startup_steady: output at a held code and load, filter open
* ------------------------------------------------------------------------------
* startup_steady.sp                 operating point at the kept code
* ------------------------------------------------------------------------------

.include spice/vitreg_core.spice

.param code = 32

* Supply and reference input, each through its source resistance
vsupply vsupply 0    {vdd}
rsupply vsupply vin  0.2
vbgsrc  vbgsrc  0    {vbg}
rbgsrc  vbgsrc  vbg  1k

* Kept code and done at the input supply level, cal and cmpen low
vcode5  ncode5  0    {vdd*(floor(code/32)-2*floor(code/64))}
vcode4  ncode4  0    {vdd*(floor(code/16)-2*floor(code/32))}
vcode3  ncode3  0    {vdd*(floor(code/8)-2*floor(code/16))}
vcode2  ncode2  0    {vdd*(floor(code/4)-2*floor(code/8))}
vcode1  ncode1  0    {vdd*(floor(code/2)-2*floor(code/4))}
vcode0  ncode0  0    {vdd*(code-2*floor(code/2))}
vdone   ndone   0    {vdd}
rcode5  ncode5  trim5 1k
rcode4  ncode4  trim4 1k
rcode3  ncode3  trim3 1k
rcode2  ncode2  trim2 1k
rcode1  ncode1  trim1 1k
rcode0  ncode0  trim0 1k
rdone   ndone   done  1k

xcore vin 0 vbg vout vout trim5 trim4 trim3 trim2 trim1 trim0 0 0 done cmp vitreg_core

rload   vout    0    {rload}

.control
op
let vout_steady = v(vout)
print vout_steady
.endc
.end
