* vitreg pair choice: diode-pair voltage and noise of four device choices
* ------------------------------------------------------------------------------
* pair_choice.sp                    reference pair device alternatives
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Vth/R current as vitreg_bias makes it
* ------------------------------------------------------------------------------

* M1 and R as drawn. An ideal mirror returns M1's drain current into R, so the
* current is VGS1/R at the corner's process, temperature and resistor skew.
.subckt unit10 a b
xr0 a  n1 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr1 n1 n2 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr2 n2 n3 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr3 n3 n4 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr4 n4 n5 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr5 n5 n6 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr6 n6 n7 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr7 n7 n8 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr8 n8 n9 0 sky130_fd_pr__res_high_po_1p41 l=2.31
xr9 n9 b  0 sky130_fd_pr__res_high_po_1p41 l=2.31
.ends unit10

vkick  kick 0 1.0
xm1    kick sense 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16
+      pd=8.58 ps=8.58
floop  0 sense vkick -1
xrb0   sense rb1 unit10
xrb1   rb1   rb2 unit10
xrb2   rb2   rb3 unit10
xrb3   rb3   rb4 unit10
xrb4   rb4   rb5 unit10
xrb5   rb5   rb6 unit10
xrb6   rb6   rb7 unit10
xrb7   rb7   0   unit10
* The loop also holds at zero current, so the operating point starts near
* the working one.
.nodeset v(sense)=0.6

* ------------------------------------------------------------------------------
* Candidate pairs, each body on its own source
* ------------------------------------------------------------------------------

* Each pair is fed by its own noiseless source, set to twice the loop current
* (MP8 against MP1) once the loop has settled.
ibuilt  0 top_built  20u ac 1
xabuilt top_built top_built mid_built mid_built sky130_fd_pr__nfet_01v8_lvt
+       L=1 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
xbbuilt mid_built mid_built 0 0 sky130_fd_pr__nfet_01v8_lvt
+       L=1 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

istd    0 top_std  20u ac 1
xastd   top_std top_std mid_std mid_std sky130_fd_pr__nfet_01v8
+       L=1 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
xbstd   mid_std mid_std 0 0 sky130_fd_pr__nfet_01v8
+       L=1 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

ilong   0 top_long 20u ac 1
xalong  top_long top_long mid_long mid_long sky130_fd_pr__nfet_01v8_lvt
+       L=4 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
xblong  mid_long mid_long 0 0 sky130_fd_pr__nfet_01v8_lvt
+       L=4 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

iplan   0 top_plan 20u ac 1
xaplan  top_plan top_plan mid_plan mid_plan sky130_fd_pr__nfet_01v8_lvt
+       L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbplan  mid_plan mid_plan 0 0 sky130_fd_pr__nfet_01v8_lvt
+       L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
option sparse

* Loop current and trim step
op
let iloop = -i(vkick)
let ipair = 2 * iloop
let step = 2 * v(sense) / 80
let iloop_ua = iloop * 1e6
let step_mv = step * 1000
echo "iloop_ua = $&iloop_ua"
echo "step_mv = $&step_mv"
set ipair = "$&ipair"
set step = "$&step"

alter ibuilt dc = $ipair
alter istd   dc = $ipair
alter ilong  dc = $ipair
alter iplan  dc = $ipair
op

* Pair voltage, and the code that the search lands on with the fixed two units
let pair_built_mv = v(top_built) * 1000
let pair_std_mv   = v(top_std) * 1000
let pair_long_mv  = v(top_long) * 1000
let pair_plan_mv  = v(top_plan) * 1000
let code_built = floor((1.10 - v(top_built)) / $step - 2)
let code_std   = floor((1.10 - v(top_std)) / $step - 2)
let code_long  = floor((1.10 - v(top_long)) / $step - 2)
let code_plan  = floor((1.10 - v(top_plan)) / $step - 2)
echo "pair_built_mv = $&pair_built_mv"
echo "pair_std_mv = $&pair_std_mv"
echo "pair_long_mv = $&pair_long_mv"
echo "pair_plan_mv = $&pair_plan_mv"
echo "code_built = $&code_built"
echo "code_std = $&code_std"
echo "code_long = $&code_long"
echo "code_plan = $&code_plan"

* Noise density of each pair at 100 kHz
noise v(top_built) ibuilt lin 1 100k 100k
let noise_built_nv = onoise_spectrum * 1e9
echo "noise_built_nv = $&noise_built_nv"
noise v(top_std) istd lin 1 100k 100k
let noise_std_nv = onoise_spectrum * 1e9
echo "noise_std_nv = $&noise_std_nv"
noise v(top_long) ilong lin 1 100k 100k
let noise_long_nv = onoise_spectrum * 1e9
echo "noise_long_nv = $&noise_long_nv"
noise v(top_plan) iplan lin 1 100k 100k
let noise_plan_nv = onoise_spectrum * 1e9
echo "noise_plan_nv = $&noise_plan_nv"
.endc
.end
