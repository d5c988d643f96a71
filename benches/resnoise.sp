* vitreg resnoise: thermal noise of each resistor device in the design
* ------------------------------------------------------------------------------
* resnoise.sp                       one-resistor noise against 4kTR
* ------------------------------------------------------------------------------

* Each device as the schematics and the extraction name it, fed by a current
* source so that the node noise is the resistor's own.
xunit  nunit   0 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xload  nload   0 0 sky130_fd_pr__res_high_po_0p35 l=100
iunit  0 nunit dc 1u ac 1
iload  0 nload dc 1u ac 1

* Circuit temperature as a voltage
btemp  ntemp   0 v=temper
rtemp  ntemp   0 1k

.control
option sparse
op
let kt4 = 4 * 1.380649e-23 * (273.15 + v(ntemp))
let unit_expected = sqrt(kt4 * v(nunit) / 1u)
let load_expected = sqrt(kt4 * v(nload) / 1u)
set unit_expected = "$&unit_expected"
set load_expected = "$&load_expected"

noise v(nunit) iunit lin 1 100k 100k
let ratio = onoise_spectrum / $unit_expected
echo "unit_noise_ratio = $&ratio"

noise v(nload) iload lin 1 100k 100k
let ratio = onoise_spectrum / $load_expected
echo "load_noise_ratio = $&ratio"
.endc
.end
