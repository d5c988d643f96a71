* ------------------------------------------------------------------------------
* core_fixture.inc                  core, its drivers and the trim search
* ------------------------------------------------------------------------------

.include spice/vitreg_core.spice

.param code  = 32
.param calon = 1
.param acin  = 0

* Supply and reference input, each through its source resistance
vsupply  vsupply 0    dc {vdd} ac {acin}
rsupply  vsupply vin  0.2
vbgsrc   vbgsrc  0    {vbg}
rbgsrc   vbgsrc  vbg  1k

* Code, cal and done at the input supply level, as the logic drives them
vcode5 ncode5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode4 ncode4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 ncode3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 ncode2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 ncode1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 ncode0 0 {vdd*(code-2*floor(code/2))}
vcal   ncal   0 {vdd*calon}
vcmpen ncmpen 0 {vdd*calon}
vdone  ndone  0 {vdd*(1-calon)}
rcode5 ncode5 code5 1k
rcode4 ncode4 code4 1k
rcode3 ncode3 code3 1k
rcode2 ncode2 code2 1k
rcode1 ncode1 code1 1k
rcode0 ncode0 code0 1k
rcal   ncal   cal   1k
rcmpen ncmpen cmpen 1k
rdone  ndone  done  1k

xdut vin 0 vbg vout fb code5 code4 code3 code2 code1 code0 cal cmpen done cmp vitreg_core

* Successive approximation on operating points, with the comparator's own
* decision, as the logic makes it: a bit is cleared when cmp is high.
.control
set trial = 0
let bit = 5
dowhile bit >= 0
  let weight = 2^bit
  let next = $trial + weight
  set trial = "$&next"
  alterparam code = $trial
  reset
  op
  if v(cmp) > v(vin)/2
    let next = $trial - weight
    set trial = "$&next"
  end
  let bit = bit - 1
end
echo "trim_code = $trial"
alterparam code = $trial
alterparam calon = 0
reset
.endc
