.. ----------------------------------------------------------------------------
.. datasheet.rst                     vitreg low-noise regulator datasheet
.. ----------------------------------------------------------------------------

==========================================
vitreg: low-noise on-chip LDO for PLL/VCO
==========================================

1 Description
=============

vitreg is a capacitor-less linear regulator in SKY130 that supplies a clock
PLL and its VCO at about 1.10 V from a 1.62 to 1.98 V input. Its reference is
a threshold-voltage reference. A self-biased Vth/R loop sets a current
I = VGS1/R, and a copy of it flows through two large diode-connected
nfet_01v8_lvt devices in series and a switched res_high_po trim segment
below them, so that VREF = VGSa + VGSb + I x Rtrim(code). A low-pass filter
of res_high_po and cap_mim_m3_1 removes the reference's noise above a few
kHz. The error amplifier and the pass device form a unity-gain buffer with
no divider, so VOUT follows VREF directly.

At power-up a successive-approximation search compares VREF with a 1.10 V
bandgap input (vbg) and sets the 6-bit trim code. The search takes 25 cycles
of a 1 MHz clock after reset, during which the filter is bypassed and the
comparator is enabled. The code and a done flag are pins, so sibling
regulators can share the code.

Every figure in this datasheet is from the schematic netlists (junction areas
and estimated wire loads, no layout yet), from one
``signoff run signoff/vitreg.toml`` unless another run is named.

2 Pins
======

The top cell vitreg has the pins in the following table. Digital levels are
those of vin.

============  ==========  ===================================================
pin           direction   function
============  ==========  ===================================================
vin           supply      input, 1.62 to 1.98 V
gnd           supply      ground
vbg           analog in   1.10 V bandgap voltage, read during calibration
vout          analog out  regulated output, about 1.10 V, 0.1 to 5 mA
clk           digital in  1 MHz calibration clock
rst_n         digital in  power-on reset, active low, released above 1.62 V
code[5:0]     digital out calibrated trim code
done          digital out calibration complete
============  ==========  ===================================================

3 Electrical characteristics
============================

The figures below were measured at the three corners of the specification:
tt (tt process, 1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and
ff_hot (ff, 1.98 V, 100 C, low R and C). The bench of each row is named.

==================================  ============  =======  =======  =======  =========
parameter                           limit         tt       ss_cold  ff_hot   bench
==================================  ============  =======  =======  =======  =========
output error, 1 mA, calibrated      +-40 mV       -4.1     +4.8     +3.6     startup
(mV)
calibration and settling after      60 us         26.0     26.0     26.0     startup
1.62 V (us)
quiescent current (uA)              380 (tt)      359      296      488      startup
calibrated code                                   19       14       31       startup
output move after done (mV)                       3.1      5.0      7.7      startup
noise at 100 kHz, 1 mA (nV/rtHz)    60            23.2     26.5     22.6     noise
noise 10 kHz to 1 MHz (uVrms)       50 (stretch)  19.1     21.2     19.7     noise
PSRR at 1 MHz, 5 mA (dB)            20 (30)       29.9     23.2     33.5     psrr
input-device VDS at 5 mA, inp/inn                 395/539  128/309  722/829  psrr
(mV)
phase margin at 0.1 mA (deg)        45            63.7     66.8     63.9     loop
phase margin at 5 mA (deg)          45            88.4     93.7     83.3     loop
crossover at 0.1 / 5 mA (MHz)                     2.3/5.1  2.0/2.7  2.5/8.1  loop
gate pole at 0.1 / 5 mA (MHz)                     4.8/60   4.7/48   5.3/55   loop
undershoot, 0.5 to 4 mA (mV)        80            47.4     58.5     39.4     loadstep
bias start-up, 10 us / 1 ms ramp    8 us          0 / 0    0 / 0    0 / 0    biasstart
(us)
output error at 0.1 mA (mV)         +-40 (own)    -3.9     +4.4     +3.4     accuracy
output error at 5 mA (mV)           +-40 (own)    -4.8     +3.3     +2.7     accuracy
==================================  ============  =======  =======  =======  =========

The quiescent current is specified at tt only. Of the 359 uA at tt the
error amplifier's tail takes about 270 uA and its integrator 40 uA. At
ff_hot the constant-gm tail rises to 13.8 uA per unit, and the total reaches
488 uA.

Under mismatch (10 fixed-seed samples at tt, startup bench) the calibrated
error lies between -7.4 and +8.0 mV, the code is 19 or 20 and the quiescent
current lies between 339 and 373 uA. The reference at mid code (code 32,
untrimmed bench) lies 201 mV above 1.10 V at tt, 291 mV at ss_cold and
19 mV at ff_hot, with a mismatch sigma of 7.5 mV at tt.

4 Operation
===========

4.1 Calibration sequence
------------------------

The reset code is 100000 with cal high, so the comparator is on, the
half-step trim segment is shorted and the filter is bypassed. After rst_n
rises and passes a two-stage synchroniser, the logic waits 10 cycles for the
bias and the reference to settle, then tests bits 5 to 0 for two cycles
each. A bit is set in its first cycle and cleared at the end of its second
when the comparator reports VREF above VBG. After bit 0, cal falls, which
powers the comparator down and inserts the half-step segment, so the
truncating search ends within half a step of VBG. One cycle later done rises
and the filter bypass opens. The code holds until the next reset.

Note that the output follows the reset code during the settling wait, about
200 mV (tt) to 290 mV (ss_cold) above its final level for about 13 us. A
load that cannot take 1.4 V must wait for done.

4.2 Load range
--------------

The error amplifier's pair must steer Iload/N into M5, which alone would
move the output by tens of mV between 0.1 and 5 mA. A slow integrating path
removes that. An OTA compares vflt with vout and drives a third input
device (M6) beside the inp device through about 450 pF, so at DC the output
equals the filtered reference at any load. The output lies within 5 mV of
1.10 V from 0.1 to 5 mA at every corner. The integrator's zero is near
80 kHz, far below the 2 to 8 MHz crossover.

5 Design choices
================

5.1 Reference
-------------

The Vth/R loop uses an nfet_01v8_lvt M1 (4/2, VGS1 = 0.64 V at tt) over a
64.5 kOhm res_high_po resistor of 80 units, which gives 9.9 uA at tt. The
loop's PMOS diode is built with a follower, because at ss_cold the
pfet_01v8 needs about 1.3 V of VSG and a plain diode would leave pbias below
VGS1. The reference stage mirrors 20 uA into the diode pair.

The pair is nfet_01v8_lvt, 800/1 each, in deep weak inversion with each body
tied to its own source in a deep n-well. Two standard or long lvt devices
took about 1.0 V, which left no room for the trim below 1.10 V. The 800/1
pair takes about 0.79 V at tt and keeps its flicker noise low.

5.2 Series trim
---------------

The trim segment is in series with the pair at ground and carries the
reference current, so one step is I x Runit = 2 x VGS1 x Runit/R. It is a
resistor ratio times a gate voltage and does not move with the sheet
resistance corner, because R and the trim use one res_high_po unit (W = 2 um,
L = 3.75 um, about 800 Ohm). At ground the nfet switches (40/0.15) have full
gate drive and stay far below one unit in resistance, so every code is
monotonic. The segment holds a fixed part of 2 units, binary parts of 1 to
32 units, and a half-step part of 2 units in parallel that is shorted while
cal is high.

5.3 Trim width
--------------

The kit shifts the lvt threshold by about 19 mV per device between the ss
and ff corners, and the pair's VGS falls about 1.2 mV/K per device, so the
untrimmed reference spans about 300 mV over the corners. Six bits of 15.7 mV
at tt (14.9 mV at ss_cold, 15.1 mV at ff_hot) cover it. The code needed is 19
at tt, 14 at ss_cold and 31 at ff_hot, inside the 4 to 59 design range, and
the mismatch spread of the reference (7.5 mV sigma) is about half a step.

5.4 Output capacitance and stability
------------------------------------

The output pole is dominant at every load. At 0.1 mA M5 and the pass device
are in moderate inversion, so the gate pole falls to about 5 MHz. The output
holds 2 nF of cap_mim_m3_1 (1100 units of 30 x 30 um, about 1 mm2), which
gives 64 to 67 degrees at 0.1 mA. At 5 mA the gate pole moves to 48 to
60 MHz and the margin is above 83 degrees.

5.5 Headroom at 1.62 V
----------------------

The pass device's gate is also the drain of the inp input devices, so it
must stay at least 100 mV above the pair's common source at 5 mA and
ss_cold. The pass device is pfet_01v8 at L = 0.25 um (2400 um wide, N = 40
against M5). At L = 0.15 um its mirror ratio collapsed with drain-induced
barrier lowering, and the loop stopped regulating at 5 mA. The input devices
are nfet_01v8 (inn 200/1, inp 100/1 and the integrator's M6 800/1), sized
for a VGS that keeps the common source low. At ss_cold and 5 mA the inp
side keeps 128 mV and the inn device 309 mV.

5.6 Noise
---------

The filter (about 4 MOhm and 10.8 pF, corner 3.0 to 4.5 kHz) removes the
reference current's noise, which the trim drop would otherwise multiply.
The small capacitor lets vref settle within the calibration cycle while the
filter is bypassed. The filter resistor leaves about 9 nV/rtHz at 100 kHz.
The rest is the amplifier, its tail, the integrator and the pass device. Noise figures come from ngspice
.noise on the calibrated operating point, because the logic can't run in
.noise.

6 Open items
============

The open items are listed in signoff/pending. Every binding transistor row
is met on the schematic. The output still moves 3.1 to 7.7 mV after done
rises, against a 1 mV design target, because the integrator is still
settling from its start at 0 V. The Verilog-A model, the logic bench and its
flow, the layout of the reference core and the remaining planted faults are
not built yet.

7 Plots
=======

The plots in doc/img are generated by doc/make_plots.py from the sign-off
run's tables.

.. image:: img/startup.png
.. image:: img/noise.png
.. image:: img/psrr.png
.. image:: img/loop.png
