.. ----------------------------------------------------------------------------
.. datasheet.rst                     vitreg low-noise regulator datasheet
.. ----------------------------------------------------------------------------

==========================================
vitreg: low-noise on-chip LDO for PLL/VCO
==========================================

1 Description
=============

vitreg is a capacitor-less linear regulator in SKY130 that supplies a clock
PLL and its VCO at about 1.10 V from a 1.62 to 1.98 V input, at loads from
zero to 5 mA. Its reference is a threshold-voltage reference. A self-biased
Vth/R loop sets a current I = VGS1/R, and a copy of it flows through two
large diode-connected nfet_01v8_lvt devices in series and a switched
res_high_po trim segment below them, so that
VREF = VGSa + VGSb + I x Rtrim(code). A low-pass filter of res_high_po and
cap_mim_m3_1 removes the reference's noise above a few kHz. The error
amplifier and the pass device form a unity-gain buffer with no divider, so
VOUT follows VREF directly. The amplifier's tails take their bias through a
low-pass, and a 1/100 replica of the pass device adds three times its
current to the input pair's tail, so that the loop gains where the load
needs it. The output capacitor is on chip, 500 MIM units each over a MOS
capacitor.

At power-up a successive-approximation search compares VREF with a 1.10 V
bandgap input (vbg) and sets the 6-bit trim code. The search takes 25 cycles
of a 1 MHz clock after reset, during which the filter is bypassed and the
comparator is enabled. With track high the logic then keeps the code centred
on vbg as the die temperature moves, and with follow high a regulator takes
its code from another instance through the code and done pins instead of
searching (section 10).

The reference core (start-up, Vth/R bias with its trim segment, diode-pair
reference stage) is drawn in Magic, and every whole-circuit figure below is
simulated with its extracted netlist (capacitance only). The error amplifier,
the pass device and the comparator are schematic netlists with junction areas
and estimated wire loads. Unless another run is named, the figures come from
the CI run of ``bash .ci/run`` at commit c6ec811, which ran
``make layout-rules``, ``signoff run signoff/vitreg_ref.toml`` and ``signoff run
signoff/vitreg.toml``. Both configurations ended in SIGNOFF PASS.

2 Pins
======

The top cell vitreg has the pins in the following table. Digital levels are
those of vin, and every digital pin passes a sky130_fd_sc_hd__buf_2 powered
from vin. Pins that a design leaves unused are tied low.

=============  ===========  ==================================================
pin            direction    function
=============  ===========  ==================================================
vin            supply       input, 1.62 to 1.98 V
gnd            supply       ground
vbg            analog in    1.10 V bandgap voltage, read during the search and
                            the tracking tests
vout           analog out   regulated output, about 1.10 V, 0 to 5 mA
clk            digital in   1 MHz calibration clock; it must run until done,
                            and for as long as track is high
rst_n          digital in   power-on reset, active low, released above 1.62 V
track          digital in   high: after done, keep the code centred on vbg
follow         digital in   high: take the code of another instance
code_in[5:0]   digital in   code pins of the instance followed
done_in        digital in   done pin of the instance followed
code[5:0]      digital out  kept trim code, which changes only when a code is
                            kept and never during a test
done           digital out  calibration complete
=============  ===========  ==================================================

3 Electrical characteristics
============================

The figures below were measured at the three corners of the specification:
tt (tt process, 1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and
ff_hot (ff, 1.98 V, 100 C, low R and C). The bench of each row is named, and
the last column gives the margin to the limit at the worst corner.

==================================  ============  =======  =======  =======  =============  ========
parameter                           limit         tt       ss_cold  ff_hot   bench          margin
==================================  ============  =======  =======  =======  =============  ========
output error, 1 mA, calibrated      +-40 mV       +2.1     -6.7     -2.0     startup        33.3 mV
(mV)
calibration and settling after      60 us         26.0     26.0     26.0     startup        34.0 us
1.62 V, 1 mA (us)
the same, no load (us)              60 us         26.0     26.0     26.0     startup_light  34.0 us
the same, 55 kOhm, 20 uA (us)       60 us         26.0     26.0     26.0     startup_light  34.0 us
quiescent current (uA)              380 (tt)      312      263      407      startup        68 uA
calibrated code                                   19       13       30       startup
output move after done (mV)         +-1 (own)     +0.16    +0.04    -0.62    startup        0.38 mV
noise at 100 kHz, 1 mA (nV/rtHz)    60            16.7     16.0     18.8     noise          41.2
noise 10 kHz to 1 MHz (uVrms)       50 (stretch)  14.0     12.9     16.9     noise          33.1
PSRR at 1 MHz, 5 mA (dB)            20            36.2     31.7     37.5     psrr           11.7 dB
PSRR at 1 MHz, 5 mA (dB)            30 (stretch)  36.2     31.7     37.5     psrr           1.7 dB
input-device VDS at 5 mA, inp/inn                 390/499  161/280  706/799  psrr
(mV)
phase margin at 0.1 mA (deg)        45            52.8     56.0     52.1     loop           7.1 deg
phase margin at 5 mA (deg)          45            63.0     64.5     62.7     loop           17.7 deg
phase margin at no load (deg)       45 (own)      60.2     63.6     53.3     loop           8.3 deg
crossover at 0.1 / 5 mA (MHz)                     1.7/10   1.5/8.9  1.9/10   loop
gate pole at 0.1 / 5 mA (MHz)                     2.3/20   2.3/19   2.4/21   loop
undershoot, 0.5 to 4 mA (mV)        80            36.5     40.0     34.6     loadstep       40.0 mV
release from 5 mA, within 10 mV     (stretch)     162      197      135      release
(us)
release from 5 mA, overshoot (mV)   (stretch)     51.9     56.0     50.3     release
bias start-up, 10 us / 1 ms ramp    8 us          0.36/0   0.53/0   0.00/0   biasstart      7.47 us
(us)
output error at no load (mV)        +-40 (own)    +2.5     -6.1     -2.5     accuracy       33.9 mV
output error at 0.1 mA (mV)         +-40 (own)    +2.4     -6.3     -2.6     accuracy       33.7 mV
output error at 5 mA (mV)           +-40 (own)    +1.8     -6.9     -3.2     accuracy       33.1 mV
resistor noise over 4kTR            0.95 to 1.05  1.00     1.00     1.00     resnoise       0.05
(own)
==================================  ============  =======  =======  =======  =============  ========

The quiescent current is specified at tt only. Of the 312 uA at tt the
error amplifier's fixed tail takes about 171 uA (18 units), the replica and
the load-proportional tail about 40 uA at 1 mA (10 uA of replica current and
three times that in the tail), the integrator 40 uA, the reference core
about 60 uA and the output bleed about 1 uA. The comparator's bias branch is
off while cmpen is low. At ff_hot the constant-gm tail rises to about 13.3 uA per
unit, and the total reaches 407 uA. During calibration the fast integrator
adds about 960 uA, which ends when done rises, and the output sinks of
section 4.1 about 200 uA at tt, which end with cal and done. The release rows are
recorded and gate nothing: after a 5 mA load is released only the 1 uA bleed
brings the output down.

Under mismatch (10 fixed-seed samples at tt, startup bench) the calibrated
error lies between -8.1 and +7.6 mV (margin 31.9 mV), the output move after
done between -0.57 and +0.65 mV (margin 0.35 mV), the code is 18, 19 or 20 and
the quiescent current lies between 305 and 322 uA, 20 uA inside the own row
of 342 uA (10% inside the specification's limit). The reference at mid code
(code 32, untrimmed bench) lies 211 mV above 1.10 V at tt, 299 mV at ss_cold
and 28 mV at ff_hot, with a mismatch sigma of 8.2 mV at tt over 10 samples
(section 6 gives 30-sample figures). The output sinks of section 4.1 added
devices to the pass cell, which comes before the comparator and before a
second regulator in the netlists, so the fixed seeds now draw other
mismatch for those devices than in the run at commit 1913440 (-8.5 to
+7.2 mV, follower -22.3 to +16.1 mV). The reference core's draws come first
and are unchanged, and its sigma reads 8.2 mV in both runs.

The drawn reference core alone (signoff/vitreg_ref.toml, extracted) starts
within 1% of its final bias currents no later than 0.53 us after the input
reaches 1.62 V, at every corner and for both the 10 us and the 1 ms ramp,
against the specification's 8 us.

4 Operation
===========

4.1 Calibration sequence
------------------------

The reset code is 100000 with cal and cmpen high, so the comparator is on,
the half-step trim segment is shorted and the filter is bypassed. After
rst_n rises and passes a two-stage synchroniser, the logic waits 10 cycles
for the bias and the reference to settle, then tests bits 5 to 0 for two
cycles each on the trim outputs. A bit is set in its first cycle and
cleared at the end of its second when the comparator reports VREF above VBG.
After bit 0 (the 24th clock edge after reset), cal and cmpen fall. The
comparator's output is then held low, and the half-step segment is inserted,
so the truncating search ends within half a step of VBG. The kept code appears on
the code pins at the same edge. One cycle later done rises and the filter
bypass opens. With track and follow low the code then holds until the next
reset.

While done is low a fast integrator amplifier drives the error amplifier's
slow integrating node, so that node follows every trim step and the half
step within the cycle. At done it hands over through lvt switches that open
before its tail collapses, and the output moves by less than 1 mV when the
filter opens.

The output follows VREF through the whole sequence. During the settling
wait it stands at the reset code's level, about 200 mV (tt) to 290 mV
(ss_cold) above its final level, so the highest output before done is about
1.30 V at tt and 1.39 V at ss_cold, and a load that cannot take that must
wait for done. The trial codes then move VREF down as well as up, while the
pass device can only source current. Two sinks in the pass cell, copies of
the amplifier's tail unit on ntail, therefore pull the output down during
the search: 16 units (160 uA at tt) while cal is high, and 4 units (40 uA)
while done is low. The second carries the last bit's drop, which comes with
cal's fall, through the cycle before done. Each trial thus lands within its
two cycles, and when done rises the output stands within a few mV of its
final level at any load from zero to 5 mA. The sinks are off once done is
high, so they add nothing to the quiescent current, and the tracking tests
leave them off.

With no load and with 55 kOhm (20 uA), calibration ended and the output
stayed within 1% of its steady value (an operating point of the core at the
kept code and load) from 26.0 us after the input reached 1.62 V at every
corner, as at 1 mA (startup_light and startup benches). The largest move
after done was +5.5 mV, at ff_hot and 55 kOhm. The 4-unit sink's release at
done lifts the output by 2 to 5 mV, which with no load the 1 uA bleed takes
up to about 10 us to remove.

4.2 Load range
--------------

The regulator holds its output from no load to 5 mA. A bleed of about 1 uA
(11 res_high_po_0p35 units) sinks the pass device's off-state leakage, which
reaches 1.8 nA at ff_hot, so a powered-down PLL leaves the output in
regulation.

The error amplifier's pair must steer Iload/N into M5, which alone would
move the output by tens of mV between no load and 5 mA. A slow integrating
path removes that. An OTA compares vflt with vout and drives a third input
device (M6) beside the inp device through about 450 pF, so at DC the output
equals the filtered reference at any load. The output lies within 8 mV of
1.10 V from no load to 5 mA at every corner.

5 Design choices
================

The figures of this section that are not from the sign-off benches come from
``make alternatives``, which runs the decks of benches/alternatives.toml at
the sign-off corners and at two crossed corners and writes the printed lines
to doc/alternatives.txt. The record was rewritten by a run on the sources of
commit b4aaa49, in which only the input devices' VDS moved. The pair_choice
deck holds kit devices only (a replica of M1 and R, and the candidate pairs,
with the devices of the schematics). The headroom deck runs the core with the extracted reference
core and the other blocks as schematics.

5.1 Reference pair
------------------

The Vth/R loop uses an nfet_01v8_lvt M1 (4/2, VGS1 = 0.64 V at tt) over a
64.8 kOhm res_high_po resistor of 80 units, which gives 9.9 uA at tt. The
loop's PMOS diode is built with a follower, because at ss_cold the
pfet_01v8 needs about 1.3 V of VSG and a plain diode would leave pbias below
VGS1. The reference stage mirrors twice the loop current (20 uA at tt) into
the diode pair.

The pair must leave room for the trim below the 1.10 V target at the slow,
cold corner, where its voltage is highest. The pair_choice deck feeds four
candidate pairs with twice the current of a replica of M1 and R at the
corner, and prints the pair voltage, the code that the search would land on
with the fixed part of two units, and the pair's noise density at 100 kHz
before the filter. The results are given in the following table.

============================  ======  =======  ======  ====  =======  ======  ==============
pair (each device)            2 VGS (mV)               code                   noise, 100 kHz
----------------------------  -----------------------  ---------------------  --------------
\                             tt      ss_cold  ff_hot  tt    ss_cold  ff_hot  tt (nV/rtHz)
============================  ======  =======  ======  ====  =======  ======  ==============
nfet_01v8_lvt 800/1 (built)   756     839      594     19    13       31      8.6
nfet_01v8 800/1               963     1038     802     6     1        17      11.8
nfet_01v8_lvt 800/4           779     854      638     17    12       28      9.2
nfet_01v8_lvt 40/4 (plan)     1088    1141     994     -2    -5       4       14.8
============================  ======  =======  ======  ====  =======  ======  ==============

The built pair is in deep weak inversion, with each body tied to its own
source in its own isolated p-well. The standard-threshold pair leaves 62 mV
of room at ss_cold, which puts the code at 1, below the design range of 4 to
59. The planned 40/4 pair leaves no room at ss_cold and at tt. The 800/4
lvt pair stays in range, but it needs four times the gate area in each
isolated pocket for 15 mV less room and 7 to 8% more noise, so L = 1 um was
kept. The replica's codes agree within one code with the transistor benches
(19, 13 and 30 on the startup bench).

5.2 Series trim
---------------

The trim segment is in series with the pair at ground and carries the
reference current, so one step is I x Runit = 2 x VGS1 x Runit/R. It is a
resistor ratio times a gate voltage. R, the tail generator's resistor and
the trim use one res_high_po_1p41 unit (L = 2.31 um, 810 Ohm at tt),
interleaved in one array, so the ratio holds at every sheet resistance. At
ground the nfet switches (40/0.15) have full gate drive and stay far below
one unit in resistance, so every code is monotonic. The segment holds a
fixed part of 2 units, binary parts of 1 to 32 units, and a half-step part
of 2 units in parallel that is shorted while cal is high.

The effect of the resistor corner was read from the pair_choice deck at two
pairs of corners that differ only in the resistor and capacitor corner. The
results are given in the following table.

============  =======  =====  ======  ============  =========  ====
corner        process  temp   R, C    loop current  step (mV)  code
                       (C)            (uA)
============  =======  =====  ======  ============  =========  ====
ss_cold       ss       0      high    9.22          16.67      13
ss_low_rc     ss       0      low     12.82         17.53      11
ff_hot        ff       100    low     10.57         15.28      31
ff_high_rc    ff       100    high    7.47          14.27      35
============  =======  =====  ======  ============  =========  ====

The loop current moves by about 40% between the resistor corners, and the
step by only 5 to 7%, which is the change of VGS1 with its own current. The
code moves by 2 (ss) and 4 (ff) codes through the pair's voltage at the new
current. A trim in parallel with a fixed resistor would give a step that
changes along the code, with the switch resistance in series with each
unit. A trim of the mirror ratio would give a step of n x kT/q times the
logarithm of a current ratio, which grows with absolute temperature and
carries the mismatch of the switched PMOS units. The untrimmed bench finds
codes 19 (tt), 13 (ss_cold) and 30 (ff_hot), and 11 to 35 at the crossed
corners of section 7.

5.3 Trim width
--------------

The trim must cover the spread of the untrimmed reference over process,
temperature, resistor corner and mismatch. The kit's figures for
nfet_01v8_lvt come from the continuous models in
libs.tech/combined of the PDK and are given in the following table.

==============================  ==================================================  ==============
quantity                        source (file, parameter)                            value
==============================  ==================================================  ==============
threshold shift, ss and ff      continuous/parameters_fet_ss.spice and               +-19 mV
                                parameters_fet_ff.spice,
                                sw_vth0_sky130_fd_pr__nfet_01v8_lvt
size factor of that shift       continuous/models_fet.spice, delvto of               1.120 (800/1),
                                sky130_fd_pr__nfet_01v8_lvt                          1.078 (4/2)
process sigma, Monte Carlo      continuous/models_global.spice, commented            6 mV
                                statistics block,
                                sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc
mismatch constant               continuous/models_global.spice,                      5.456 mV um
                                sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt
mismatch sigma per device       constant over sqrt(W L)                              0.19 mV (800/1),
                                                                                     1.93 mV (4/2)
==============================  ==================================================  ==============

The pair therefore moves by about 2 x 21.3 mV each way between the ss and ff
corners. In the pair_choice runs at tt, the built pair takes 805 mV at 0 C,
756 mV at 27 C and 624 mV at 100 C, so its VGS falls by 0.90 mV/K per device,
and the step falls from 16.36 to 15.42 mV over the same range. The code
needed moves from 16 at 0 C to 28 at 100 C at tt. The mismatch of the
reference at mid code has a sigma of 9.3 to 10.6 mV at tt on the extracted
netlist (untrimmed bench, 30 samples with two seeds, section 6), which is
about two thirds of a step.

The codes found lie between 11 (ss_low_rc) and 35 (ff_high_rc) over the
sign-off and crossed corners, a span of 25 codes, and three sigma of
mismatch adds about two codes at each end. Six bits of 14.3 to 17.5 mV leave
5 codes below and 22 codes above the 9 to 37 that result, inside the 4 to
59 design range. Five bits would have to hold the same 27 codes in 32, with
no room for the half step, for the process spread beyond the corners or for
a shift of the fixed part. The model's calibration spread of section 9 samples the same
threshold spread and the temperature together.

5.4 Output capacitance and stability
------------------------------------

The output pole is dominant at every load, and the light load sets the
capacitor. At 0.1 mA M5 and the pass device are in moderate inversion, so
the gate pole falls near the crossover, and about 2.4 nF is needed for
45 degrees there (design notes 2.11). With no load the 1 uA bleed keeps the
pass device conducting. The margins at every load are given in section 3.

The capacitor is placed on chip as 500 units of 30 x 30 um cap_mim_m3_1,
each over a 20/20 nfet_01v8 MOS capacitor whose gate is vout and whose
source, drain and body are gnd. The nfet lies wholly inside the MIM's
footprint with its gate brought out above met1, so no shape crosses a MIM
edge. One unit is drawn (layout/vitreg_capunit.tcl, ``make capunit``) at a
pitch of 31.86 x 33.2 um, so the array takes 0.53 mm2 (4.65 fF/um2 of
footprint against 1.74 fF/um2 for MIM alone, which would need 1.36 mm2).
The unit is clean in Magic and in the kit's KLayout deck, matches its
schematic, and extracts as 4.92 pF at 1.1 V and tt (MIM 1.82 pF, nfet
3.06 pF, wiring 0.05 pF). The array gives 2.44 nF at tt, 2.38 nF at ss and
2.50 nF at ff. The MIM part (0.91 nF) does not depend on the voltage, but
the MOS part does, as the following table shows (tt, 27 C).

=========================  ======  ======  ======  ======
vout                       0 V     0.5 V   1.1 V   1.8 V
=========================  ======  ======  ======  ======
one nfet 20/20 (pF)        0.874   2.289   3.057   3.144
array with the MIM (nF)    1.35    2.05    2.44    2.48
=========================  ======  ======  ======  ======

During start-up, while the output is below the nfet's threshold, the array
gives about 1.35 nF. The kit's models set igcmod = igbmod = 0, so no current
through the 0.2 mm2 of gate oxide appears in any simulation, and the no-load
figures hold only while that current stays well below the 1 uA bleed. The
models are also quasi-static and leave out the channel resistance. By hand
the 6.6 kOhm channel at 1.1 V (tt) puts about 0.55 kOhm in series with each
unit's 3.06 pF, a corner near 95 MHz, far above the loop's crossover. The
kit's older KLayout deck (libs.tech/klayout/drc/sky130A.lydrc), which signoff
does not run, flags every edge of diffusion, tap, poly, li1 and met1 inside a
MIM, including the nfet wholly under it, where SkyWater's rule capm.10
forbids only shapes that straddle a MIM edge. Run on the unit with its
front-end rules switched on, it reported 88 such edges and one licon.12 mark
on the channel, and the project's own capm.10 check reports none (section 6).

When a 5 mA load is released in 100 ns the output rises and returns within
10 mV of its final value only as fast as the bleed discharges the capacitor,
which the release rows of section 3 record.

5.5 Headroom at 1.62 V
----------------------

The pass device's gate is also the drain of the inp input device, so at
5 mA and ss_cold both input devices must keep at least 100 mV of VDS. The
pass device is pfet_01v8 at L = 0.3 um (40 units of 90/0.3, N = 40 against
M5). At L = 0.15 um its mirror ratio collapsed with drain-induced barrier
lowering and the loop stopped regulating at 5 mA, and the longer device also
raises the PSRR. The input devices are nfet_01v8 (inn 200/1, inp 100/1 and
the integrator's M6 800/1), sized for a VGS that keeps the common source
low. The headroom deck and the psrr bench at 5 mA read the figures in the
following table.

======================================  =======  =======  =======
figure at 5 mA (mV)                     tt       ss_cold  ff_hot
======================================  =======  =======  =======
input supply (V)                        1.80     1.62     1.98
VDS of the inp device                   390      161      706
VDS of the inn device                   499      280      799
pass device VSG                         1011     1086     848
pass device threshold                   948      1017     795
pass device overdrive (VSG - Vth)       63       69       53
pass device VDSAT                       118      114      130
pass device VSD                         697      526      882
======================================  =======  =======  =======

At ss_cold the inp side keeps 161 mV, 61 mV above the 100 mV design floor,
and the pass device needs only 69 mV of overdrive, so it stays in saturation
with 412 mV of VSD above its VDSAT. The psrr bench at ss_cold in
the CI run read the same 160.8 and 279.7 mV. The larger tail at 5 mA raises
the pair's VGS, which left the inp side 29 mV more than before (design note
8.3).

5.6 Noise
---------

The filter (4.02 MOhm and 10.9 pF at tt, corner 3.0 to 4.5 kHz over the
corners) removes the reference current's noise, which the trim drop would
otherwise multiply. The small capacitor lets vref settle within the
calibration cycle while the filter is bypassed. The filter resistor leaves
about 9 nV/rtHz at 100 kHz. The rest is the amplifier, its tail, the
integrator and the pass device. The amplifier's fixed tail and the
integrator's tail take their bias from ntail through 400 kOhm and 21.8 pF
(a pole near 18 kHz), which keeps the tail generator's noise off the tails
at 100 kHz. The largest remaining shares are the input pair's and the
integrator pair's 1/f noise (design note 8.2). Noise figures come from ngspice .noise on
the calibrated operating point, because the logic can't run in .noise, and
every resistor device of the design makes its thermal noise there (resnoise
bench).

5.7 Area
--------

The output capacitor sets the area. Only the reference core and one
capacitor unit are drawn, so the other parts are given by the area of their
devices (gate, MIM plate and resistor body), which the drawing will exceed
by its spacing and wiring. The parts are listed in the following table.

================================================  ===========================  ==========
part                                              basis                        area (mm2)
================================================  ===========================  ==========
reference core (vitreg_ref)                       drawn, signoff's area        0.042
output capacitor, 500 units of MIM over MOS       drawn unit, 31.86 x 33.2 um  0.529
amplifier: integrator MOS capacitor, 150 x 20/20  device area                  0.060
amplifier: tail low-pass capacitor CT, 12 MIM     device area                  0.011
units
amplifier: other devices, pass device, replica,   device area                  0.012
bleed, output sinks, comparator
calibration logic                                 flow die, 110 x 110 um       0.012
total                                                                          0.666
================================================  ===========================  ==========

The target for the whole regulator is 0.75 mm2, which leaves about 0.08 mm2
for the spacing and wiring of the parts not yet drawn. The capacitor with
MIM alone would have taken 1.36 mm2.

6 Layout of the reference core
==============================

The reference core is drawn by three Magic Tcl scripts in layout/, which
place the kit's device generators and join them with straight metal. It is
318.1 x 132.2 um (42 052 um2). It has no DRC error in Magic's rules or in
the kit's KLayout deck, and it matches its schematic in netgen.

.. image:: img/vitreg_ref_layout.png

The bias cell (west) holds the resistor array and the MOS rows. R, the tail
generator's resistor and the trim segment come from one res_high_po_1p41
unit in one orientation, interleaved by rows, so that the centroid rows of R
and the trim segment lie within 0.1 row of each other, with dummy rows and
columns at the edges. Every active unit has the same cover, 5% of its body
under the metal1 head straps and nothing above it. The loop's PMOS mirror is
drawn from one 16/2 unit in the order D-2-8-1-8-4-D, so that MP8 centres on
MP1. The comparator's bias switch, its clamp and the cmpen inverter sit
beside MP4. The stage cell (east) holds the lvt pair, each device in its own
isolated p-well (deep n-well, n-well ring on vin, p-tap ring on its own
body), the filter resistor (42 res_high_po_0p35 units with end dummies), the
filter capacitor array under a metal5 gnd shield that also covers the
resistor, the bypass switch, and the loop's capacitor CC, which sits over
the pair's pocket and no longer over the resistor array. vin and gnd run as
metal4 straps along the north and south edges. Each code input and cmpen has
a 0.45 x 0.45 um antenna diode in a band below the lowest channels.

signoff runs no antenna rules, and neither Magic's tech file nor the
kit's KLayout deck implements SkyWater's capm.10, which forbids any nwell,
diffusion, tap, poly, li1 or met1 shape across a cap_mim_m3_1 edge. ``make
layout-rules`` runs both as the project's own checks on a fresh extraction
and on the GDS that Magic writes, on the reference core and on the output
capacitor unit, and CI runs it before ``make check``. The results are given
in the following table.

================================  ====================  ===============  ===============
check                             core before repair    repaired core    capacitor unit
================================  ====================  ===============  ===============
antennacheck violations           6 (metal3)            0                0
shapes across a MIM edge          28 poly, 22 li1,      0                0
                                  11 met1
================================  ====================  ===============  ===============

The matching is shown by the mismatch runs on the extracted netlist, which
are set beside the earlier figures in the following table.

==========================================  ===============  ===============  ===============
figure (tt, fixed-seed samples)             schematic        extracted,       extracted,
                                            before repair    before repair    repaired
==========================================  ===============  ===============  ===============
reference at mid code, sigma, 10 samples    7.0              5.4              8.2
(mV)
reference at mid code, sigma, 30 samples    7.4              8.2              9.3 and 10.6
(mV)
calibrated output error, range (mV)         -7.6 to +9.4     -4.2 to +4.1     -8.1 to +7.6
output move after done, range (mV)          -0.51 to +0.48   -0.48 to +0.62   -0.57 to +0.65
==========================================  ===============  ===============  ===============

The 10-sample figures of the repaired core come from the CI run named in
section 1, and the others from the CI run at commit 40e24a0 and the
schematic runs before the core was drawn. The 30-sample sigmas come from
``signoff sim signoff/vitreg.toml untrimmed --corner tt --samples 30``: on
the schematic of the repaired core, on the core as drawn before the repair
(its sources as at commit ca87ea2, one seed), and on the repaired core (two
seeds). A sigma from 10 samples is known to about 25%
and one from 30 to about 13%, and the repair renumbers the extracted devices,
so each sample draws other offsets than before. The 30-sample runs place
the repaired core's sigma 1 to 2 mV above the earlier core's, which the
difference between seeds does not fully explain. Its cause was not found.
The calibration removes it at the calibrated code, and the follower budget
of section 10.3 uses the larger figure.

7 Crossed corners
=================

The shortest benches of each block (biasstart, untrimmed, accuracy, loop and
psrr) were run by ``make crossings`` at six crossings of the specified ranges
outside the sign-off set, on the extracted reference core, on the sources of
commit c2f9537. The rows as printed are in doc/crossings.txt. Every binding
row, every stretch row and every own row held at every crossing, as
summarised in the following table.

============  =======  =====  =====  ======  ======  ======  ========  ==========
crossing      process  vdd    temp   R, C    code    PSRR    PM 0.1    error 5 mA
                       (V)    (C)                    (dB)    mA (deg)  (mV)
============  =======  =====  =====  ======  ======  ======  ========  ==========
ss_hot        ss       1.62   100    high    26      34.5    55.7      +1.1
ss_cold_high  ss       1.98   0      high    13      36.9    51.5      -0.8
ff_hot_low    ff       1.62   100    low     31      35.0    55.5      +1.0
ff_cold_low   ff       1.62   0      low     18      33.3    55.1      -1.4
ss_low_rc     ss       1.62   0      low     11      32.7    54.0      -6.2
ff_high_rc    ff       1.98   100    high    35      36.9    53.4      +6.0
============  =======  =====  =====  ======  ======  ======  ========  ==========

The bias start-up stayed within 2.7 us of the input reaching 1.62 V at every
crossing and both ramps, the phase margin at 5 mA was at least 61.3 degrees
and with no load at least 52.2 degrees.

8 Model and calibration logic
=============================

8.1 Verilog-A model
-------------------

The core has a Verilog-A model (model/vitreg.va, compiled by OpenVAF) with
the ports of vitreg_core. It holds the Vth/R current with its temperature and
threshold terms, the lvt pair's VGS, the trim segment against code and cal,
the filter and its bypass, the comparator as a smooth function of VREF - VBG,
the error amplifier with its offset integrator, the pass device's square law
with its output conductance and capacitances, the output capacitor and
bleed, and the output sinks of the search, each a current source switched by
cal or done. The reference and the tail bias follow vin through a conductance and
a capacitance that levels off at high frequency, the tails take the bias
through their low-pass, and the replica's current reaches the tail through
its mirror. The input devices' output conductances weigh their shares of the
tail, and the integrator carries its own offset against the supply. White and
1/f noise sources sit at the reference, at the filter resistor and at the
amplifier's input, the last standing for the whole amplifier with its tail
bias.

Every parameter is derived at the corner by model/model_params.py from block
runs with the ports held at the transistor core's operating point
(calibrated code, done high), and none is kept from an earlier run. The
noise densities are fitted to .noise runs of the reference core (vref and
vflt) and of the amplifier referred to its input. The model bench derives
the parameters at the load of each comparison (5 mA for the PSRR, 1 mA for
the noise, 0.1 mA for the phase margin) and runs the psrr, noise and loop
decks on the transistors and on the model. A failed analysis or a missing
value fails the bench. The results of the CI run are given in the following
table.

==========================================  =========  ========  ========  ========
figure                                      limit      tt        ss_cold   ff_hot
==========================================  =========  ========  ========  ========
PSRR at 1 MHz, 5 mA, transistors (dB)       20         36.24     31.74     37.51
PSRR at 1 MHz, 5 mA, model (dB)             20 (own)   35.48     31.27     36.52
model minus transistors, 1 MHz (dB)         +-3        -0.76     -0.48     -0.99
model minus transistors, 100 kHz (dB)       +-3 (own)  -0.39     -0.34     -0.62
model minus transistors, 10 MHz (dB)        +-3 (own)  +0.31     +0.15     +0.32
noise at 100 kHz, 1 mA, transistors                    16.66     16.00     18.76
(nV/rtHz)
model minus transistors, noise (dB)         +-1.5      +0.18     +0.08     +0.33
                                            (own)
phase margin at 0.1 mA, transistors (deg)              52.8      56.0      52.1
model minus transistors, margin (deg)       +-5 (own)  +1.0      +0.8      +1.0
calibrated code, transistors/model                     19/19     13/13     30/30
==========================================  =========  ========  ========  ========

8.2 Calibration logic
---------------------

The calibration logic (rtl/vitreg_cal.sv) is checked in four ways. The
logic bench runs the RTL in ngspice through d_cosim, between the kit's
buffer cells, around the model with its parameters from block runs at tt.
Its ten search cases draw the pair and M1 offsets from a fixed seed so that
the expected codes spread over the whole range, 0 and 63 included, and each
checks the code that the model's own search predicts, done on the 25th clock
edge after reset with cal falling one edge earlier, the code held after
done, and a reset in mid-search that starts the search again. Its eight mode
cases are described in section 10.4. The reset test runs the RTL in Icarus
from unknown registers, counts unknown or floating outputs after reset, and
compares every output on every edge with the expected sequence of fifteen
scripted scenarios. The pair-sequence bench replays the pins of two logic
copies in one d_cosim instance through the RTL in Icarus. The flow takes
vitreg_cal through the stock OpenROAD flow on sky130hd (a 110 x 110 um die,
310 cells) and times the routed design at the slow Liberty view (ss, 1.60 V,
100 C) and the fast one (ff, 1.95 V, -40 C), one at a time, with a 5%
derate. The results of the CI run are given in the following table.

====================================  =====  ============  ==========
figure                                limit  result        bench
====================================  =====  ============  ==========
logic bench failures (18 cases)       0      0             logicbench
unknown outputs after reset           0      0             resettest
sequence errors after reset           0      0             resettest
pair-sequence errors, both copies     0      0             pairseq
violations after routing              0      0             flow
setup slack, slow / fast (ns)         0      795 / 798     flow
hold slack, slow / fast (ns)          0      1.15 / 0.21   flow
====================================  =====  ============  ==========

9 Calibration spread on the model
=================================

The Verilog-A model runs the calibration over sampled thresholds and
temperatures, which the transistor benches cannot afford. ``make calspread``
runs the command bench of benches/calspread.toml at tt, ss_cold and ff_hot.
The figures below come from its run on the sources of commit 058686b.
At each corner it derives the model's parameters from block runs at that
corner (extracted reference core, amplifier, pass device and comparator as
schematics), then runs the logic's search on operating points of the model
for 500 samples from a fixed seed. Each bit from 5 to 0 is set and cleared
when the comparator reports VREF above VBG, then cal falls, which inserts
the half step, and done rises, which opens the filter. The error is the
output minus vbg at a 1 mA load.

Each sample draws the threshold offset of the lvt pair (dvth_pair, applied
to both devices), that of M1 (dvth_m1) and a temperature uniform from 0 to
100 C. At tt a process shift with a sigma of 6.33 mV (the kit's 19 mV corner
shift taken as three sigma) is common to the pair and M1, scaled by the size
factors of section 5.3. At ss_cold and ff_hot the corner holds the process
shift and the samples carry mismatch only. The mismatch sigmas are those of
section 5.3, 0.19 mV for each pair device and 1.93 mV for M1. Mobility,
resistor and PMOS mirror spread and the comparator's offset are not sampled,
and the model's temperature terms are fitted at the corner temperature and
25 K either side, so samples far from it extrapolate them. The results are
given in the following table.

=========================  ======  =======  ======
figure (500 samples)       tt      ss_cold  ff_hot
=========================  ======  =======  ======
failed simulations         0       0        0
error mean (mV)            +0.38   +0.37    -0.09
error sigma (mV)           4.51    4.47     4.51
error min (mV)             -8.00   -7.62    -7.98
error max (mV)             +8.16   +8.17    +7.84
outside 40 mV              0       0        0
codes found                14-31   13-26    17-30
samples at code 0 or 63    0       0        0
=========================  ======  =======  ======

The error spreads over one step, centred by the half step, as a truncating
search leaves it, and every sample lies at least 31.8 mV inside the
specification's 40 mV. The codes stay 9 codes or more inside the design
range of 4 to 59. At ss_cold the codes run from 13 at 0 C to 26 at 100 C,
which the transistor benches also find at ss_cold and ss_hot (sections 3
and 7). The record with the histograms and the code counts is
doc/calspread.txt, and the histogram is plotted by
benches/calspread_record.py from that record.

.. image:: img/calspread.png

10 Calibration modes
====================

10.1 Drift at a held code
-------------------------

Every term of VREF falls with temperature, so a code found at one
temperature holds the output at 1.10 V at that temperature only. The drift
bench finds the code at 27 C with the trim search on operating points and
then holds it at 0 and 100 C, 1 mA load. The corner sets the process and
the supply, and the code differs from that of the startup bench at ss_cold
and ff_hot because it is found at 27 C. The results of the CI run are given
in the following table.

=============================  =======  =======  =======
figure (code found at 27 C)    tt       ss_cold  ff_hot
=============================  =======  =======  =======
code                           19       16       21
output change at 0 C (mV)      +52.5    +52.2    +51.9
output change at 100 C (mV)    -142.3   -141.9   -140.4
slope (mV/K)                   -1.95    -1.94    -1.92
=============================  =======  =======  =======

The slope is about -1.95 mV/K at every process corner, almost all of it from
the reference. After one calibration at 27 C the output therefore stays
within the specification's 40 mV only from about 8 to 48 C. A second reset
is no cure, because the search swings the output by up to 300 mV while it
runs.

10.2 Tracking
-------------

With track high and done high, the logic tests the code once every
TRACK_PERIOD cycles (65536, about 65 ms at 1 MHz), alternating a down test
and an up test. A down test drives the trim with code - 1 and an up test
with code + 1, with the half-step segment inserted, and raises cmpen for two
cycles. If the comparator then reports VREF above VBG in a down test, VBG
lies below the centre of the code below and the code is decremented; if it
reports VREF below VBG in an up test, the code is incremented. Otherwise the
trim returns to the code. The code therefore holds while VBG lies within one
step of its centre, and a reversal needs a whole step of drift, so
comparator and reference noise at a window edge cannot toggle the code. No
down test runs at code 0 and no up test at code 63. cal stays low and done
high throughout, so the filter stays closed and the fast integrator off.
The code pins change only when a code is kept, never during a test.

Tracking needs the clock and vbg for as long as track is high. Without vbg
the comparator reads VREF above VBG at every down test, and the code walks
down to 0 and stays there, so track must be low whenever vbg is off. Note
that the comparator's input kicks the vbg pin by about -6 and +12 mV for
about 15 ns at each edge of cmpen through the bench's 1 kOhm source.

The tracking bench runs the whole circuit on transistors with the logic
built with TRACK_PERIOD = 16, so that a test comes every 16 us. After done,
vbg is held, then raised by 32 mV (about two steps at every corner) and
later lowered back, each hold long enough for the code and the output to
settle. Its results from the CI run are given in the following table.

=========================================  ===========  ========  ========  ========
figure                                     limit        tt        ss_cold   ff_hot
=========================================  ===========  ========  ========  ========
output minus vbg at the end of each hold,  +-40 (own)   -14.4     +11.5     +13.0
worst (mV)
largest output move of a test, vbg still   +-1.5 (own)  +0.66     +0.56     -0.86
(mV)
code steps up / down after the moves       1 (own)      1 / 1     2 / 1     2 / 1
code changes in the second half of a hold  0 (own)      0         0         0
codes at the ends of the three holds                    19/20/19  13/15/14  30/32/31
=========================================  ===========  ========  ========  ========

A test moves VREF by one step for two cycles, and the filter passes about
2 us / 40 us of it, so the output moves by well under 1 mV and recovers with
the filter's time constant (about 40 to 60 us). ngspice's .noise cannot see
this periodic move, and the transient's devices are silent, so the spectrum
below is an estimate: benches/test_spectrum.py takes the output of one down
and one up test from the tracking run at tt, extends each by the filter's
exponential tail, and computes the lines of the alternating train that the
product repeats every 131 ms (lines 7.63 Hz apart). The largest line near
each frequency and the density of those lines are given in the following
table, beside the output noise at 100 kHz of 16.7 nV/rtHz (noise bench, tt).
The script ran on the tracking bench's output at tt from the CI run named in
section 1.

=============  ============  ====================
frequency      line (rms)    equivalent density
=============  ============  ====================
1 kHz          591 nV        166 nV/rtHz
10 kHz         207 nV        58 nV/rtHz
100 kHz        14.5 nV       4.1 nV/rtHz
1 MHz          below 0.1 nV  below 0.1 nV/rtHz
=============  ============  ====================

At 100 kHz the lines lie below the output noise. Below about 10 kHz they
exceed it, so a PLL whose loop is sensitive there can hold track low while
the die temperature is steady. The down and up tests of that run peak at
-0.55 and +0.57 mV and recover with time constants of 46 and 42 us.

``make tracking-record`` runs a leader and a follower on the model at tt,
both copies of the RTL in one d_cosim instance with the product's
TRACK_PERIOD of 65536 and a 1 MHz clock. The leader calibrates at 27 C with
the follower 10 K hotter, then both dies go to 0 C, ramp to 100 C and back
at 5 K/s, once with track low and once with track high. Ideal bridges and a
d_osc clock take the place of the buffer cells, so that about 45 million
clock cycles run in about 8 minutes, and the output is recorded every 1 ms.
The record (doc/tracking.txt), from a run of ``make tracking-record`` on the
sources of commit b4aaa49, gives the results in the following table.

=================================  ================  ==================
output minus vbg (mV)              track low         track high
=================================  ================  ==================
leader, 0 to 100 C                 -141.2 to +56.5   -16.6 to +18.0
follower, 10 to 110 C              -160.9 to +36.8   -16.6 to +17.7
follower, its own 0 to 100 C       -141.2 to +36.8   -16.6 to +17.7
codes, leader / follower           19 / 19           16-28 / 17-29
=================================  ================  ==================

With track high both regulators stay within one step plus the amplifier's
offset of vbg over the whole ramp, against -141 to +57 mV with the code
held. In both runs d_cosim warned five times between 19.9 and 28.8 us, during
the search, that XSPICE's time was behind its own, which the earlier model
had not caused. The record moved by at most 0.2 mV against the run on the
earlier model. The follower copied the leader's code 19 and then moved 28 times on
its own comparator. With track low it keeps code 19 and reads 19.7 to 19.8 mV
below the leader at both ends of the ramp, about 1.95 mV/K times its 10 K.

.. image:: img/tracking.png

10.3 Follow
-----------

With follow high, a regulator takes its trim code from another instance (the
leader) through code_in[5:0] and done_in instead of searching. It
synchronises done_in and code_in with two flip-flops each and takes code_in
only when two synchronised samples agree. While it waits its trim follows
the leader's pins, which carry only kept codes, with cal high, cmpen low and
done low. From the first edge at which the synchronised done_in is high it
copies the code and lowers cal, and one edge later it raises done, four
cycles after the leader's done. When done_in falls (the leader is reset or
powered down) it keeps its code and done. If done_in has not risen 256
cycles after its reset is released, it runs its own search (cmpen rises on
the 258th edge and done on the 271st). With track low it then follows every
kept code of its leader, and with track high it copies the code once and
tracks on its own comparator and vbg.

The sibling bench runs two regulators on transistors, both copies of the
logic in one d_cosim instance (spice/vitreg_pair.spice), the second
following the first with track low. Its results from the CI run are given in
the following table.

=======================================  ==========  =======  =======  =======  ===============
figure                                   limit       tt       ss_cold  ff_hot   10 samples, tt
=======================================  ==========  =======  =======  =======  ===============
follower error from its done on (mV)     +-40 (own)  +3.1     -6.4     -3.2     -11.9 to +25.9
leader error from its done on (mV)                   +2.6     -6.7     -2.7     -8.5 to +8.8
follower's done after the leader's (us)  5 (own)     4.0      4.0      4.0      4.0
codes, leader / follower                             19 / 19  13 / 13  30 / 30  18 to 20, equal
=======================================  ==========  =======  =======  =======  ===============

The pair-sequence bench samples the pins of both copies in a two-regulator
deck, with the leader reset after the follower's done, and replays them
through the RTL in Icarus edge by edge, and found no error on either copy
over 38 edges at tt.

With track low the follower's error is the sum of three terms: the leader's
calibrated error (-6.7 to +2.6 mV over corners, -8.5 to +8.8 mV under
mismatch), the difference of the two instances'
untrimmed references (sigma about 1.4 times one instance's, which reads 9.3
to 10.6 mV on the repaired core in section 6, so 39 to 45 mV at three
sigma), and 1.95 mV/K times the temperature difference between the two
dies. Three sigma of mismatch alone therefore fills the 40 mV window, and a
follower must run with track high wherever its error matters. The earlier
figure of 5.4 mV (10 samples) had left about 8 mV of the window, or 4 K
between the dies. In the CI run's worst sample the two instances'
references differed by 17.2 mV. With track high the follower
copies once and then tracks, which removes both the mismatch and the
temperature terms.

10.4 Tests of the modes
-----------------------

The logic bench (section 8.2) keeps its ten drawn search cases, whose
mid-search resets fall after an even edge in half of them and after an odd
edge in the others, and adds eight mode cases on the model, those with
track high on the logic built with TRACK_PERIOD = 16: a move each way,
saturation at codes 0 and 63 with the comparator pinned, twelve tests with
vbg on the search's window edge and 2 mV of seeded noise with no code change,
a search with one decision flipped by a vbg pulse that tracking walks back,
a follower whose leader is reset, powered down and shows a code for one
edge, a follower with no leader, and a follower with track high. Every case
also checks all outputs on every clock edge against the expected sequence.
The reset test runs the same sequence checks in Icarus from unknown
registers over fifteen scripted scenarios and counts unknown outputs and
sequence errors. A planted fault that leaves ``second`` out of the reset
branch reads no unknown output but 3524 sequence errors in the CI run,
and the inverted bit-clear fault 49 failures of the logic bench.

11 Open items
=============

The open items are listed in signoff/pending. Every binding row, every
stretch row and every own row is met at every corner and under mismatch, and
every planted fault is caught. The design target of keeping every binding
row's margin is missed on the phase margin, which the load-proportional tail
took from 81 to 91 degrees to 63 to 65 degrees at 5 mA and by 0.7 degrees at
0.1 mA and ff_hot (design note 8.4). The error amplifier, the comparator and the
pass cell are not drawn yet, and their locked configurations wait for their
layouts, so the regulator's figures are schematic figures on the extracted
reference core. signoff runs no antenna rules and no check of SkyWater's
capm.10, so both stand in the pending list with the project's own check
(``make layout-rules``) in their place. The extraction is capacitance only,
so wire resistance is not simulated. The reference's mismatch sigma on the
repaired core is 1 to 2 mV above the earlier core's in 30-sample runs, for a
reason not found (section 6), and three sigma of the difference between two
instances fills the 40 mV window of a follower with track low (section
10.3). A released 5 mA load leaves the output high for 135 to 197 us,
because only the bleed discharges the capacitor.

12 Plots
========

The plots in doc/img are generated by doc/make_plots.py from the tables of
the CI run named in section 1, and the layout picture by
``make layout-picture``.

.. image:: img/startup.png
.. image:: img/noise.png
.. image:: img/psrr.png
.. image:: img/loop.png
