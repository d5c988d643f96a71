.. ----------------------------------------------------------------------------
.. design_notes.rst                  design failures, their causes and fixes
.. ----------------------------------------------------------------------------

===================
vitreg design notes
===================

Each note records a failure met while designing, with its cause and the fix.
Figures come from block decks at the corner named, unless a bench is given.

1 Reference core
================

1.1 PMOS diode of the Vth/R loop had no headroom
------------------------------------------------

With the loop's PMOS mirror made a plain diode, pbias sat at 0.37 V at
ss_cold, below VGS1, so M2 had no room. The pfet_01v8 threshold is about
1.05 V there. A follower (MF with its load RL) now makes MP1 a diode with its
drain one VGS above pbias.

1.2 Inverting loop closure oscillated
-------------------------------------

A version that closed the loop through an inverting stage on the PMOS diode
oscillated between 6 and 35 uA at tt, because the direct positive path through
MP2 beat the negative path through R. Damping it needed 50 pF or more at the
compare node, so that topology was dropped for the follower of note 1.1.

1.3 Follower loop relaxed without compensation
----------------------------------------------

Without a capacitor the follower and MP1 formed a two-pole local loop of high
gain, and the loop current relaxed between 0 and 17 uA. CC (about 2 pF of
cap_mim_m3_1 from MP1's drain to pbias) makes MP1 a plain diode at high
frequency.

1.4 Tail generator moved with the input
---------------------------------------

The constant-gm tail moved 2% for 0.18 V of input, so on the 1 ms ramp it
settled 48 us (tt) and 120 us (ff_hot) after t0. The cause was drain-induced
barrier lowering in MN6, whose drain followed vin. L = 4 um and the MN8
cascode bring the line sensitivity to 0.24% from 1.62 to 1.8 V.

1.5 Trim switches too resistive
-------------------------------

With 10/0.15 switches, about 190 Ohm against an 800 Ohm unit, the step was
27 mV with a DNL of +0.93 LSB at tt. The switches are now 40/0.15.

1.6 Start-up detector lost at the fast supply
---------------------------------------------

With standard nfet detector devices, at ss and 1.98 V the pull-up won, the
kick stayed partly on and the tail ran at 10.2 uA instead of 8.0 uA. The
detector devices are now nfet_01v8_lvt.

1.7 lvt pair left no room for the trim
--------------------------------------

At W/L = 40/4 and 10 uA the two lvt diodes took about 1.0 V, which left no
trim range below 1.10 V. The pair is now 800/1 at 20 uA, in deep weak
inversion. The pair_choice deck of ``make alternatives`` reads 756 mV at tt,
839 mV at ss_cold and 594 mV at ff_hot for the pair as built (the first hand
estimate was 0.79 V at tt). Its VGS falls by 0.90 mV/K per device at tt,
against the 1.2 mV/K of the plan, so ff_hot calibrates near code 30 rather
than 55.

1.8 Resistor devices as the layout draws them
---------------------------------------------

The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85
and 5.73 um, and Magic extracts such bodies as the per-width devices
(sky130_fd_pr__res_high_po_1p41 and so on). The schematics used the generic
device at W = 2 and W = 0.35, so the extraction would not have matched. The
bias, tail and trim units are now sky130_fd_pr__res_high_po_1p41 at
L = 2.31 um, and the follower load, the filter and the output bleed are
sky130_fd_pr__res_high_po_0p35 at L = 100 um. A one-resistor cell drawn by
the generator extracted as sky130_fd_pr__res_high_po_1p41 with l = 2.31.

The kit's stand-alone per-width model files are behavioural resistors. In a
one-resistor .noise deck on the kit's ngspice library a 1p41 unit of
L = 20 um made no noise until ``set enable_noisy_r`` was read (then
8.98 nV/rtHz, equal to 4kTR), and a 0p35 unit of L = 100 um read 111.8 kOhm
against 98.1 kOhm for the generic 0.35/100. The model set that the sign-off
simulations load defines each per-width device as the generic res_high_po
at its width, so a 1p41 unit of L = 2.31 um reads 810 Ohm at tt (the former
2/3.75 unit within 0.1% at every corner) and the filter keeps 40 units of
0.35/100 (4.02 MOhm at tt). The step, the filter corner and the corner codes
therefore did not move. Both configurations still set enable_noisy_r, and
the resnoise bench holds the noise of each device to 4kTR at every corner.

2 Regulation loop
=================

2.1 Planned pass device stopped regulating at ss_cold
-----------------------------------------------------

With N = 27 and L = 0.15 um the loop lost regulation at ss_cold and 5 mA
(vout 0.84 V, I(inn) 0.7 uA, loop gain -17 dB). Drain-induced barrier
lowering at L = 0.15 um makes the mirror ratio depend on VSD, and the pass
device runs at 0.75 V against 0.97 V on M5, so the effective N fell to about
22 and N x Itail barely reached 5 mA. The pass device and M3 to M5 are now
L = 0.25 um, and N = 40.

2.2 PSRR of 10 to 18 dB with L = 0.15 um
----------------------------------------

The output conductance over current of the pass device was 1.0 to 1.25 /V
at 5 mA with L = 0.15 um, against 0.3 /V at 0.25 um. The longer device
(note 2.1) brought PSRR at 1 MHz to 24 to 33 dB on the psrr bench.

2.3 Undershoot of 65 to 125 mV with N = 27
------------------------------------------

The dip was almost all static shift, which scales as the load change over
N x Gm. N = 40 brought it to 40 to 65 mV on the loadstep bench.

2.4 Noise of 23.7 nV/rtHz with a 200/0.5 pair
---------------------------------------------

Flicker noise of the input pair dominated at 100 kHz. The pair is now 400/1.

2.5 Static error at the load extremes
-------------------------------------

With the plain pair and the 4:3:1 load, M5 must carry Iload/N = 125 uA at
5 mA, so the pair steers I(inp) - 0.75 I(inn) = 125 uA of a 227 uA tail and
needs tens of mV of input difference. The accuracy bench read -56.5 mV at
tt, -69.3 mV at ss_cold and -32.9 mV at ff_hot at 5 mA, and +12 to +22 mV at
0.1 mA. The specification's 40 mV limit is held at 1 mA by the locked rows,
and the project's own row vout_error_load holds it at 0.1 and 5 mA.

The attempts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - attempt
     - change
     - result
   * - 1
     - A 28-unit tail in place of 24 (38 uA more)
     - Block decks: -46.4 / -50.7 / -45.4 mV at 5 mA (tt, ss_cold, ff_hot).
       A larger tail alone gains only about 11 mV. Not adopted.
   * - 2
     - Slow integrating path: the inp side split into M1 (200/1, gate inp)
       and M6 (800/1, gate integ), and a 40 uA five-transistor OTA that
       compares inp with inn and charges integ through about 450 pF of
       nfet_01v8 gate capacitance
     - Accuracy bench: -5.1 / +2.8 / +2.3 mV at 5 mA. The psrr bench at
       ss_cold read 18.8 dB (row psrr_1m, limit 20 dB) with 89.7 mV of VDS
       on the inp side. Not adopted, because it broke a binding row.
   * - 3
     - Attempt 2 with a 27-unit tail, M2 200/1 and M1 100/1
     - Every row met at every corner. Accuracy bench: -4.8 / +3.3 / +2.7 mV
       at 5 mA and -3.9 / +4.4 / +3.4 mV at 0.1 mA. Adopted.

In attempt 2 the real constant-gm tail gives only 8.0 uA per unit at
ss_cold, and at 5 mA the pair keeps only Itail - Iload/N, about 36 uA. The
pair devices at 400/1 and 200/1 ran deep in weak inversion with a low VGS,
so the common source sat high and the inp side lost its VDS. Halving the
pair raises its VGS, and three more tail units restore the loop gain at
5 mA. The cost is 27 uA of quiescent current at tt (359 uA in all, against
the specification's 380 uA).

2.6 Integrator amplifier at the rail
------------------------------------

With a pfet_01v8 2/4 load the integrator's OTA needed about 1.5 V of VSG,
collapsed to its lower rail and left integ at 0.27 V. A pfet_01v8 10/1 load
worked but left about -9 mV of offset at ss_cold, from the drain voltage
difference between its diode and integ. The load is now pfet_01v8_lvt 20/4,
with an offset of 4.5 mV or less.

2.7 Integrator noise against settling
-------------------------------------

Below the integrator's zero its own noise reaches the output. With a 10 uA
OTA and 33 pF the output noise at 100 kHz was 41 to 48 nV/rtHz, and with
660 pF the load step took 9.7 us to settle. Noise with settling under
3.5 us needed the whole 40 uA, a 240/2 pair and about 450 pF. Degenerating
M6 to save capacitor area pushed integ to 1.47 V on a 1.62 V input and was
dropped.

2.8 Narrower pair raised the noise
----------------------------------

Pairs of 50/1 or of L = 2 um gave the inp side its VDS but raised the noise
at ff_hot to 33 to 36 nV/rtHz. The adopted 200/1 and 100/1 pair gives 22.6
to 26.5 nV/rtHz on the noise bench.

2.9 Integrator tracking the half step
-------------------------------------

The output move after done (note 4.4) was not the integrator still slewing
from 0 V. At tt, integ sat settled at 987 mV one cycle before cal fell. integ
holds M6's gate against ground while M6's source (the tail) follows vflt, so
every reference step needs integ to move by the step, 8.6 mV for the 7.5 mV
half step once body effect is counted. With a time constant of about 2 us it
was still 6 mV short when done rose.

The attempts at the cause are listed in the following table. Figures are
done_step_mv on the startup bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - attempt
     - change
     - result
   * - 1
     - The integrator capacitor's channel on the tail, then M6's body on
       the tail as well
     - 0.95 mV and then 0.29 mV at tt, but M6 then acts as a current source
       at high frequency. The loop transconductance seen from fb at 5 mA
       halved: PSRR 22.7 dB, undershoot 64.9 mV and noise 28.7 nV/rtHz at
       tt. Not adopted.
   * - 2
     - 120 uA more in the integrator's own tail while done is low, then
       switched load units as well
     - The extra tail starved the lvt 20/4 load, so integ slewed more
       slowly. With switched loads, turning them off at done moved MI1's
       channel charge into the filter capacitor, because MI1's gate is on
       vflt, and vflt stepped +8.7 mV at tt. Not adopted.
   * - 3
     - A second, fast integrator amplifier (input on vref, 240/2 pair,
       48 ntail units, 480 uA) that drives integ while done is low, through
       a 1/0.15 transmission gate that opens ahead of its tail's collapse
     - +0.50 mV (tt), -1.68 mV (ss_cold), +0.51 mV (ff_hot), and -1.15 to
       +1.01 mV over the 10 mismatch samples at tt. Kept as the base of
       attempt 4.
   * - 4
     - Attempt 3 with the handover mended: lvt output switch (4/0.15 nfet,
       8/0.35 pfet), a second lvt switch between vref and the fast pair's
       gate that opens before the fast tail collapses, the fast pair 480/2
       on 96 tail units (960 uA while done is low), and the main
       integrator's load 60/12
     - +0.13 mV (tt), -0.34 mV (ss_cold), +0.34 mV (ff_hot), and -0.51 to
       +0.48 mV (sigma 0.29 mV) over the 10 mismatch samples. Every other
       row held at every corner. Adopted.

In attempt 3, turned off by its tail alone, the fast amplifier passed its
mirror's gate charge into integ (+4.7 mV), and a 1.2 us RC fade only delayed
the same charge. The transmission gate removed it. A 1440/2 input pair,
matching MI1's current density, kicked vref by 50 mV at turn-off, which
leaked through the filter (0.96 mV at tt), so the pair is 240/2.

The -1.68 mV left at ss_cold has three parts. About 0.9 mV is the loop's lag
behind vref's own settling, because vref is still falling about 2 mV/us at
done (the last bit and the half step land on one edge). About 0.28 mV is the
difference between the two amplifiers' offsets (2.44 against 2.72 mV). About
-0.55 mV is vflt moving after done, from the bypass switch's charge
injection decaying with the filter's 43 us time constant and from vref's
tail. The mismatch spread (sigma 0.58 mV) comes from the random offset
difference between the fast and the main integrator amplifiers.

Transients with the internal nodes saved showed why attempt 3 lagged. Its
1/0.15 output switch conducted poorly with integ near 1 V: at ss_cold the
nfet was off and the pfet gave 40 kOhm, about the fast amplifier's own
output resistance, so the bandwidth from vref to the output was 235 kHz and
the output trailed vref by about 1.2 mV at done. When the fast tail opened,
ftail rose 0.3 V and MF1's gate capacitance pulled vref up by as much as
190 mV (tt), part of which reached vflt through the filter resistor. In
attempt 4 the lvt switch has 1.5 kOhm at ss_cold, and the peak on vref is
+16 mV (tt). The fast pair keeps MI1's length, so the two systematic offsets
stay together. A main pair of 480/4 lowered the random offset to
sigma 0.21 mV in block decks, but the systematic difference became +0.66 mV
at ss_cold and -0.57 mV at ff_hot, so it was not drawn into the schematic.
Most of what remains is vflt following vref, which is still 0.27 to 0.53 mV
from its final level when done rises, because vref settles with a time
constant of about 0.3 us into the bypassed filter capacitor.

2.10 Output drifted up with no load
-----------------------------------

With the output loaded only by 1 GOhm, the output rose to 1.48 V at ff_hot.
The pass device's off-state current at VSG = 0 is 1.8 nA at ff_hot (0.03 nA
at tt and 0.02 nA at ss_cold), more than the 1.1 nA that 1 GOhm draws. A
bleed of 11 res_high_po_0p35 units of L = 100 um (about 1.0 uA) now sits at
the output. The output stays within 4.7 mV of vbg at no load on the accuracy
bench and the phase margin is at least 55 degrees there on the loop bench.

2.11 PSRR stretch row at ss_cold
--------------------------------

The psrr bench read 29.9 dB (tt), 23.2 dB (ss_cold) and 33.5 dB (ff_hot) at
1 MHz and 5 mA, against the specification's 20 dB and its 30 dB stretch row.
The pass device's output conductance at 5 mA sets it. The attempts are
listed in the following table (schematic, figures at tt / ss_cold / ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - attempt
     - change
     - PSRR at 1 MHz (dB), phase margin at 0.1 mA (deg)
     - result
   * - 1
     - Pass device and M3 to M5 at L = 0.35 um, W = 84 um a unit, 2.0 nF
     - 32.8 / 21.7 / 36.2 dB, 46.4 / 50.8 / 45.0 deg
     - ss_cold lost 1.5 dB, because the inp side kept only 92 mV of VDS,
       and the margin row was nearly spent. Not adopted.
   * - 2
     - L = 0.35 um, W = 120 um, 2.0 nF
     - 32.6 / 24.6 / 35.9 dB, 41.1 / 45.2 / 39.7 deg
     - Breaks the phase margin row. Not adopted.
   * - 3
     - Attempt 2 with 2.7 nF (1500 units)
     - 32.6 / 24.7 / 35.9 dB, 46.9 / 51.2 / 45.4 deg
     - Meets every row with 0.4 degrees to spare at ff_hot. Not adopted.
   * - 4
     - L = 0.3 um, W = 90 um, 2.4 nF (1300 units)
     - 31.9 / 24.6 / 35.3 dB, 53.2 / 57.3 / 52.3 deg
     - No row lost, and the load step and the noise improved slightly.
       Adopted.

The stretch row is met at tt and ff_hot and missed at ss_cold. About 5.4 dB
more there needs roughly 1.9 times the pair's transconductance against the
pass device's output conductance, which fits neither the 20 uA left in the
quiescent budget nor the 121 mV of VDS left on the inp side at ss_cold.

3 Calibration comparator
========================

3.1 Load without headroom
-------------------------

With pfet_01v8 loads of 4/4 the first stage's output sat at 0.30 V at tt,
the input devices were in triode and the mirror took only 7.7 uA, because the
pfet_01v8 needs 1.1 to 1.24 V of VSG at 10 uA. The loads and the input pair
are now lvt devices, which keeps the tail node at 0.47 V at ss_cold.

3.2 Idle leakage near its budget
--------------------------------

Disabled, the comparator drew 90 nA at ff_hot against a 0.1 uA budget,
mostly through the output inverter's pfet at L = 0.15 um. With L = 0.5 um the
idle current is 0.55 nA in a transient.

3.3 Systematic offset from the gain stage
-----------------------------------------

The first gain stage was too strong for its 10 uA load and left 1.1 to
1.8 mV of systematic offset. M7 is now 1/0.5, and the offset is below
0.5 mV.

4 Benches
=========

4.1 Bias start-up read the load's drain modulation
--------------------------------------------------

The first biasstart bench tied the drains of its load copies to vin. On the
1 ms ramp the copies' own channel-length modulation moved the read current by
1.2% after t0, which gave 14 us at tt. The copies' drains now sit at 0.45 V,
the common-source level of the amplifier and the comparator, and the figure
is 0 us.

4.2 Noise plot named by count
-----------------------------

The noise bench selected the plot noise1, but ngspice numbers plots across
the whole run, so after the trim search's operating points the spectrum was
in another plot. The bench now selects the plot before the integrated one.

4.3 Output still moving when the filter opens
---------------------------------------------

With a 1 MOhm and 43 pF filter the startup bench at tt read
done_step_mv = 2.0 mV, the output's move from the rise of done to the end of
the run, against a design target of 1 mV. While bypassed, the 43 pF
capacitor hung on vref, whose source impedance is about 20 kOhm plus the
bypass switch, so the half-step that enters when cal falls had settled only
partly one cycle later. The rest then leaked through the filter resistor
with a time constant of about 43 us. The filter is now 4 MOhm (40 units of
0.35/100) and 10.8 pF (6 MIM units) with the same corner, and with the plain
amplifier the move was 0.18 mV at tt, -0.26 mV at ss_cold and 0.21 mV at
ff_hot. The filter
resistor's own noise at vflt doubles to 9.3 nV/rtHz at 100 kHz (tt, block
deck), and the output noise on the noise bench stayed between 18.7 and
22.7 nV/rtHz.

4.4 Integrator still settling when the filter opens
---------------------------------------------------

With the integrating path of note 2.5 the output moves 3.1 mV (tt), 5.0 mV
(ss_cold) and 7.7 mV (ff_hot) after done rises, on the startup bench. The
integrator's capacitor starts at 0 V and integ slews at about 0.02 V/us
during the settling wait, so it is still about 20 mV short of its final
level at done. The move stays inside the 1% band, so the start-up time is
26.0 us at every corner, but it misses the 1 mV design target and is open in
signoff/pending.

4.5 Bias start-up bench under-loaded ntail
------------------------------------------

The biasstart bench loaded ntail with 31 units, the amplifier's tail and
integrator. With the fast integrator of note 2.9, ntail drives 96 more units
while done is low, and vref drives the fast integrator's 480/2 input device.
The bench now loads ntail with 127 units and vref with that device. The
figure stayed within 0.03 us at every corner and both ramps.

4.6 Bias start-up bench at 7.5 minutes a run
--------------------------------------------

The CI run on the sources of commit cb6861e took 33 minutes on 8 cores,
over the 30 aimed for. Each 1 ms ramp of the biasstart bench took about
7.5 minutes and 112 000 time points, because the deck's print step of 10 ns
also capped ngspice's time step, and the three corners of vitreg_ref's own
configuration ran 482 s. The print step is now a thousandth of the ramp,
10 ns on the 10 us ramp and 1 us on the 1 ms one. The figures did not move
(0.36, 0.53 and 0.003 us on the 10 us ramp and 0 on the 1 ms ramp at tt,
ss_cold and ff_hot), and the three corners ran in 32 s each.

5 Layout
========

5.1 Generator calls with an instance name
-----------------------------------------

``magic::gencell`` with an instance name, run with no window, printed "Box
tool must be present" and left the device out of the cell. Each device of
the stage cell is made with ``magic::gencell_makecell`` and placed by its
centre with ``getcell``.

5.2 Latch-up tap distance
-------------------------

With a tap strip only under each 16 um row of the bias cell, Magic reported
22 LU.3 and 18 LU.2 errors, because the tops of the diffusions were more than
15 um from a tap. A second strip is placed over each 16 um row, beyond the
gate contacts.

5.3 Same-net tracks too close
-----------------------------

After the switch row moved under the resistor array, its gnd track and the
MOS rows' gnd track ended 0.38 um apart, which gave 14 metal2 spacing errors
and a via2 spacing error. The bias script's clash check now compares tracks
of the same net too, and gnd is the first track of the switch channel.

5.4 gnd shorted to sense
------------------------

The switch channel's gnd track first ran east to the rows' gnd lane and
crossed the rows' sense track between the two columns, so LVS found sense
merged into gnd. The west column's gnd (array dummies and switch row) now
joins the rows' gnd in the pin channel under every other track, through its
own lane next to the array.

5.5 Shared nets shorted at the top
----------------------------------

The first top cell took a bias pin as an east pin only if it touched the
bias cell's bounding box. The bias pins end 0.2 um inside the box, where the
well extends past them, so all four were taken as south pins, escaped
downward in one column, and LVS found vin, gnd and vref shorted. The nearest
edge of the box now decides the pin's side.

5.6 Stage wires passing bias vias
---------------------------------

The stage's gnd and trim pins sat at the heights of the bias cell's shared
pins, so a metal3 wire into the stage would have passed 0.2 um from a
bias-side via pad, against the 0.3 um metal3 spacing rule. The stage is
raised so that its lowest shared pin is 3 um above the highest bias pin, and
wires return to the stage on metal3 and drop to metal2 just outside it.

5.7 PSRR lost 2 dB after extraction
-----------------------------------

With the extracted reference core the psrr bench read 29.9 dB at tt, against
31.9 dB on the schematic. In scratch copies of the extracted netlist,
removing every capacitor of the core gave 31.9 dB, and removing only those
on kick_tail, the gate of the tail generator's PMOS mirror, gave the same.
No single coupling dominates: kick_tail sees about 50 fF to ntail, gnd,
vref, sense_tail and pbias, each worth 0.3 to 0.6 dB, so the tail current
carries more of the supply ripple. A MOS capacitor from kick_tail to vin
recovered only 0.5 dB with four 16/4 units and 0.9 dB with eight, so none
was added. The binding row keeps 3.8 dB of margin at ss_cold, and the
stretch row is missed at tt (29.9 dB) as well as at ss_cold.

6 Model
=======

The Verilog-A model follows the circuit's equations. The reference is
VREF = VGS(pair) + VGS(M1) g (n0 + code + h (1 - cal)), with VGS(M1) carrying
first- and second-order temperature terms and the dvth_m1 offset, and the
pair carrying temperature terms, the dvth_pair offset and a logarithmic term
in the Vth/R current. The amplifier is the 100/1, 200/1 and M6 devices on one
tail in weak inversion, the 4:3 mirror, the M5 diode, the offset integrator
and the tail's supply ripple through ntail. The pass device is square-law
with its output conductance about the operating point, and its capacitances
form a 3 x 3 matrix over vin, gate and vout. model/model_params.py derives
every parameter at the corner from block runs with their ports held at the
transistor core's operating point (calibrated code, 5 mA, done high). The
model bench, run by ``signoff sim`` at each corner, read the model's PSRR at
1 MHz within +0.9 dB (tt), +1.4 dB (ss_cold) and +1.2 dB (ff_hot) of the
transistors'. The notes below record the versions that missed.

6.1 Half step counted twice
---------------------------

The first trim offset counted the half-step unit in the fixed part as well,
so the model's search picked code 18 at tt against 19 on the transistors.
The runs at codes 0 and 32 are made with cal low and hold the half step, so
it is now taken out of the fixed part.

6.2 Output conductances to the wrong node
-----------------------------------------

The output conductances of M1 and M6 were first taken to ground instead of to
the shared tail, which read -2.7 dB at tt. They now return to the tail node.

6.3 Conductances about 0 V
--------------------------

Output conductances written as linear terms about 0 V pushed the integrator
node to 5.6 V at ss_cold (-4.0 dB). Each is now written about the block's
operating point.

6.4 Pass factor without the length term
---------------------------------------

A square-law factor for the pass device that left out its channel-length
term read +5.3 dB at ff_hot. The factor now includes that term.

6.5 Smooth overdrive cut the tail
---------------------------------

A softplus built on limexp cut the tail current by 17% and read +3.1 dB at
ff_hot. The softplus is now written as ``max(x, 0) + w ln(1 + exp(-abs(x)/w))``,
which never overflows and keeps the current.

6.6 A shorter pass device raised the PSRR
-----------------------------------------

The model fault was first the pass device alone at L = 0.15 um. It raised the
transistors' PSRR at 1 MHz to 39.7 dB at tt and 38.3 dB at ss_cold, because
the shorter device runs at a lower VSG, M5 then carries less current, and
the gate node's higher impedance raises the loop gain. Halving its width as
well still read 37.8 and 34.5 dB. Note 2.2 measured 10 to 18 dB with M3 to
M5 at the pass device's length, so the fault draws the pass device and M3 to
M5 at 0.15 um together, which keeps the mirror ratio. In a patched copy the
transistors read 17.0, 9.4 and 21.8 dB and the model 17.3, 9.4 and 21.8 dB at
tt, ss_cold and ff_hot.

6.7 Calibration spread read with a changing model
-------------------------------------------------

The first ``make calspread`` run at tt read -15.7 to +0.5 mV (mean -7.3 mV),
about a half step low, and one of its samples rerun alone read -6.4 mV where
the run had read -13.8 mV. The compiled model and the core model file were
rebuilt while that run was going, and the next run stopped on a parameter
name that the rebuilt core model had and the derived file lacked. The
command now copies the compiled model and the core model file into its run
folder before it derives the parameters, so one run reads one model.

7 Calibration modes
===================

7.1 Short-period library built with the product's period
--------------------------------------------------------

The first tracking runs saw no test in the 85 us after done, so cmpen stayed
low. The build with TRACK_PERIOD = 16 had passed -GTRACK_PERIOD to
``ngspice vlnggen``, whose own option parser took -G as unknown letters, so
Verilator never saw it and the library compared its counter with 65535. The
Makefile now runs vlnggen with POSIXLY_CORRECT=1, which stops ngspice's
parser at the script name, and checks Verilator's recorded command line for
the option after the build.

7.2 Held-code drift searched at the wrong temperature
-----------------------------------------------------

The first drift run at ss_cold found code 13 and read -58 mV at 27 C,
because ``option temp`` set in the control section before the trim search
was dropped by the search's ``reset``, so the search ran at the corner's
0 C. The deck now places ``.temp 27`` after the corner's own line, and the
log shows every search point at 27 C and one operating point each at 0 and
100 C.

7.3 Whole-circuit transients at half speed
------------------------------------------

The tracking bench first cost about 1 s of CPU for every us after done.
XSPICE lowers trtol to 1 in any deck with A devices, which doubled the number
of points. The tracking deck restores trtol = 7 with ``set xtrtol=7``, and
the test moves it reads agree with trtol = 1 within 0.001 mV (-0.5235 and
+0.6566 mV against -0.5237 and +0.6564 mV at tt). KLU saves a further 15%.
The logic bench's 10 ns print step also capped the time step, and a 100 ns
cap halved its run time with the same checks. The first whole CI run with the
new benches took 32 minutes on 8 cores and 168 minutes of CPU, most of it in
the sibling (13 runs of about 4 minutes) and startup (13 runs of 3 minutes)
benches, so both, and the pair-sequence bench, now restore trtol = 7 with KLU.
A sibling run at tt then took 50 s against about 240 s, with the follower's
error at +2.84 against +2.85 mV, and a startup run at tt 65 s against 184 s,
with the output error at +2.168 against +2.169 mV and the output move after
done at +0.153 against +0.164 mV (ff_hot -0.640 against -0.628 mV).

7.4 Tracking record stopped early
---------------------------------

The first record deck, with the time step capped at 1 ms, stopped after
240 us and printed no error. The cap is now 10 us, and the record's reader
fails when the table ends before the ramp does. The record replaces the kit
buffer cells by ideal bridges and the clock by a d_osc source, because with
the buffers a simulated ms cost about 200 s of CPU against 0.01 s without
them.

7.5 Odd and even reset slots
----------------------------

With ``second`` left out of the reset branch, the reset test in Icarus reads
no unknown output while every search stays at code 32, and on Verilator,
which starts registers at 0, a logic-bench case reset after an even edge
passes. Only the case reset after an odd edge fails (3 checks). The reset
test now compares every output on every edge with the expected sequence
(3524 sequence errors with the fault), and the logic bench's mid-search
resets alternate between an even and an odd edge.

7.6 Follower's filter opened on a moving output
-----------------------------------------------

The follower first held the reset code until the leader's done, copied the
code three edges later and raised done one edge after the copy. At ss_cold
the copy moves the trim by 19 steps (32 to 13), and when done opened the
filter vref was still 9 mV from its final value and the output 23 mV, so the
sibling bench read -29.6 mV against a settled -6.4 mV (tt +13.7 against
+2.4 mV). Core-alone what-if runs at ss_cold with done delayed after the copy
read -22.5, +1.2 and +0.1 mV at done for one, two and three edges, but a
later done breaks the follower's 5 us budget. The follower's trim now follows
the leader's code pins while it waits, whenever two synchronised samples
agree. The pins carry only kept codes, and the leader shows its kept code an
edge before its done, so the trim moves two edges before the follower's done
while the copy and done keep their edges (4.0 us after the leader's done).
While the follower waits, its output therefore follows whatever code the
leader's pins show, which done low already marks as not yet valid. The
follower's done comes four cycles after the leader's, not three: two edges
fill the done_in synchroniser, the copy is made on the next edge, at which
the synchronised level is first seen, and done one edge later.

8 Loop margins
==============

The amplifier's fixed tail (M0) and the offset integrator's tail (MI0) take
their bias from ntail through a low-pass of res_high_po and cap_mim_m3_1,
which is shorted until done. A replica of the pass device in vitreg_pass
shares its gate and source, and its drain current leaves the cell as the port
sense. In vitreg_erramp an NMOS mirror adds three times that current to the
input pair's tail, so the tail grows with the load and fewer fixed units
serve. The fast integrator's tail stays on ntail, because it is off after
done. The devices added or resized are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 34 40

   * - device
     - cell
     - size
     - function
   * - M0
     - vitreg_erramp
     - 18 units of nfet_01v8 2/1 (27 before)
     - fixed tail, 171 uA at tt and 138 uA at ss_cold
   * - RT[3:0]
     - vitreg_erramp
     - 4 res_high_po 0.35/90 in series, about 400 kOhm
     - tail bias low-pass, pole near 18 kHz at tt
   * - CT
     - vitreg_erramp
     - 12 cap_mim_m3_1 units of 30 x 30 um, 21.8 pF
     - tail bias low-pass
   * - MT2
     - vitreg_erramp
     - nfet_01v8_lvt 1/0.15
     - shorts RT while done is low
   * - MT0
     - vitreg_erramp
     - nfet_01v8 10/1
     - diode on sense, 53 uA at 5 mA
   * - MT1
     - vitreg_erramp
     - nfet_01v8 30/1
     - three times the replica current into the tail
   * - MR
     - vitreg_pass
     - pfet_01v8 36/0.3, 4 fingers
     - replica, 1/100 of the pass device

The figures below are schematic runs of the named bench (psrr, noise, loop,
loadstep, accuracy and startup) with the extracted reference core, at the
corners given, before and after the change. The phase margins are listed
for no load, 0.1 mA and 5 mA.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - figure (tt / ss_cold / ff_hot)
     - before
     - after
   * - PSRR at 1 MHz, 5 mA (dB)
     - 29.9 / 23.8 / 33.7
     - 36.2 / 31.7 / 37.5
   * - noise at 100 kHz, 1 mA (nV/rtHz)
     - 22.2 / 24.8 / 21.9
     - 16.7 / 16.0 / 18.8
   * - noise from 10 kHz to 1 MHz (uVrms)
     - 18.2 / 19.7 / 18.9
     - 14.1 / 12.9 / 17.0
   * - phase margin at tt (deg)
     - 60.8 / 53.8 / 86.7
     - 60.6 / 52.3 / 62.4
   * - phase margin at ss_cold (deg)
     - 63.2 / 57.6 / 91.4
     - 63.1 / 56.8 / 65.2
   * - phase margin at ff_hot (deg)
     - 54.6 / 52.8 / 80.9
     - 55.0 / 50.1 / 60.6
   * - undershoot, 0.5 to 4 mA (mV)
     - 45.8 / 55.3 / 38.6
     - 36.5 / 40.0 / 34.7
   * - quiescent current at tt (uA)
     - 363.3
     - 321.7
   * - quiescent current, 10 samples at tt (uA)
     - 351.1 to 376.9
     - 312.4 to 331.5

The comparator's bias is still on in these quiescent figures. The accuracy
bench moved by at most 0.13 mV at any load and corner (1.79, -6.91 and
-3.22 mV at 5 mA). On the startup bench the output error moved by at most
0.07 mV, the settling stayed at 26.0 us, and the output move after done
read 0.15, 0.06 and -0.64 mV at tt, ss_cold and ff_hot and -0.49 to
+0.61 mV over the 10 samples at tt, as before.

8.1 Tail bias low-pass too slow for the start-up
------------------------------------------------

With RT at 400 kOhm and CT at 21.8 pF the output moved -2.13 mV at ss_cold
and -0.96 mV at tt after done (startup bench), against 0.05 and 0.15 mV
before. The tails were still charging with a time constant of about 9 us
when the filter opened, and the integrator followed them. MT2 now shorts RT
while done is low. Both ends sit at the level of ntail, and the switch's
channel charge (about 0.2 fC) moves tailbias by an estimated 0.01 mV when it
opens, and the output move
after done returned to 0.06 mV (ss_cold), 0.15 mV (tt) and -0.64 mV
(ff_hot).

8.2 Noise at ff_hot over 20 nV/rtHz with a 200 kOhm low-pass
------------------------------------------------------------

With 2 units of RT (about 200 kOhm) and 10.9 pF, 18 fixed units and the
1:3 mirror, the noise bench read 20.26 nV/rtHz at ff_hot. A pole near
80 kHz passes most of ntail's noise at 100 kHz. The largest shares at
ff_hot were the input pair's flicker noise (M2 8.3, M1 5.8 nV/rtHz), the
offset integrator's pair (MI1 8.1, MI2 7.1 nV/rtHz), the tail generator's
diode on ntail (5.8 nV/rtHz), its mirror (2.1 to 2.4 nV/rtHz a device) and
RT itself (3.1 nV/rtHz). Four units of RT with 21.8 pF put the pole near
18 kHz, and the noise bench read 18.78 nV/rtHz at ff_hot. The replica
mirror adds 1.1 nV/rtHz (MT0) and 0.7 nV/rtHz (MT1).

8.3 PSRR at ss_cold with a 1:2 replica mirror
---------------------------------------------

The planned 1:2 mirror with 20 fixed units and the 200 kOhm low-pass read
30.2 dB at ss_cold and 35.2 dB at tt (psrr bench), against the 31 dB aimed
for. The attempts are listed in the following table (schematic, psrr bench
at 5 mA, startup bench for the quiescent current at tt).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - attempt
     - change
     - PSRR at 1 MHz (dB) at tt / ss_cold / ff_hot, quiescent (uA)
     - result
   * - 1
     - 1:2 mirror, 20 fixed units, 200 kOhm and 10.9 pF
     - 35.2 / 30.2 / not run
     - ss_cold short of 31 dB. Not adopted.
   * - 2
     - 1:3 mirror, 19 fixed units
     - 36.3 / 31.9 / 37.5, 331.1 uA
     - Quiescent current over 327 uA. Not adopted.
   * - 3
     - 1:3 mirror, 18 fixed units
     - 36.1 / 31.6 / 37.4, 321.7 uA
     - Noise 20.26 nV/rtHz at ff_hot (note 8.2).
   * - 4
     - Attempt 3 with 400 kOhm and 21.8 pF, bypassed until done
     - 36.2 / 31.7 / 37.5, 321.7 uA
     - Adopted.

The mirror's output sits at the tail, 0.37 V at ss_cold, so its ratio reads
2.85 there at 5 mA (149 uA against the replica's 52 uA). The larger tail at
5 mA also raises the pair's VGS, and the inp side now keeps 161 mV of VDS at
ss_cold against 132 mV before.

8.4 Phase margin spent at 5 mA (listed miss)
--------------------------------------------

The phase margin at 5 mA fell from 86.7, 91.4 and 80.9 degrees to 62.4,
65.2 and 60.6 degrees (loop bench, tt, ss_cold, ff_hot), at 0.1 mA from
53.8, 57.6 and 52.8 to 52.3, 56.8 and 50.1 degrees, and with no load by at
most 0.2 degrees. The target was no loss against the design before this
change, and it is missed. The 45 degree rows hold, with 5.1 degrees to
spare at 0.1 mA and ff_hot (7.8 before) and at least 15.6 degrees at 5 mA.

The replica closes a local loop around the gate node. A lower gate raises
the replica's current, the tail grows, and the pair, which at 5 mA steers
most of its tail to the inp side, pulls the gate lower still. At 5 mA and
ss_cold the replica takes 0.4 of a change in M5's current, MT1 multiplies it
by 2.85, and the pair passes about half of a tail change on to M5, so this
positive feedback has a gain of about 0.5 and raises the gate node's
impedance. The loop gain at 1 MHz and 5 mA rose from 7.9 to 18.9 dB at
ss_cold, the crossover from 2.6 to 8.6 MHz, and the measured gate pole fell
from 35 to 19 MHz. At 0.1 mA the gate pole fell from 2.85 to 2.27 MHz at
tt. The smaller fixed tail leaves less output conductance on the gate node
(77 against 89 uS, mostly M4's), and the replica loop costs about one more
degree, which attempt 1 below gave back. A PSRR 7.9 dB higher at ss_cold from loop gain alone
moves the crossover up 2.5 times, which with the gate pole left at 35 MHz
would still cost about 6 degrees.

The attempts to win the margin back put an RC low-pass (one res_high_po
0.35/90 unit and a cap_mim_m3_1 unit) between sense and MT1's gate, so that
the replica loop fades before the crossover. They are listed in the
following table (schematic, loop and loadstep benches).

.. list-table::
   :header-rows: 1
   :widths: 6 24 40 30

   * - attempt
     - capacitor
     - phase margin at 5 mA (deg), undershoot (mV), PSRR at ss_cold (dB)
     - result
   * - 1
     - 30 x 30 um
     - 80.1 (tt), 82.2 (ss_cold); 63.5 mV at ss_cold; 31.3 dB
     - Undershoot worse than before (55.3 mV). Not adopted.
   * - 2
     - 15 x 15 um
     - 72.7 (tt), 73.6 (ss_cold); 54.8 mV at ss_cold; 31.4 dB
     - 0.5 mV left against the undershoot before. Not adopted.
   * - 3
     - 10 x 10 um
     - 67.6 / 68.0 / 66.6; 44.6 / 50.8 / 40.1 mV; 31.5 dB
     - Undershoot at ff_hot worse than before (38.6 mV). Not adopted.

The undershoot and the margin at 5 mA both follow the crossover, so no
corner of the filter keeps both, and the design keeps the replica's path
unfiltered: the undershoot improves by 4 to 15 mV and the PSRR by 4 to
8 dB, at the cost of the margin at 5 mA.

8.5 Ripple paths at 1 MHz, 5 mA, ss_cold
----------------------------------------

Each branch's vin terminal was connected through its own 0 V source, every
source carried the same operating point, and each was driven alone in an
.ac run. The core was built with two copies of vitreg_ref, one supplying
ntail and the other vref, vflt and nbias, so that the two paths of the
reference core separate. The branch outputs add as phasors to the total
(31.8 dB in this deck, 31.74 dB on the psrr bench, which drives ahead of
its 0.2 Ohm source resistance). The pass device, its replica and M3 to M5
form one branch, because the gate follows all three. Driven alone, each of
them moves the output by 0.4 to 1.0 times the ripple, and together by
0.025 times. The branches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - branch
     - output ripple below vin (dB)
     - share of the output ripple
   * - pass device, replica and M3 to M5
     - 32.2
     - 96%
   * - integrators, comparator and other amplifier devices on vin
     - 54.1
     - 7.7%
   * - tail bias through ntail
     - 77.8
     - 0.5%
   * - reference through vref and vflt
     - 80.6
     - 0.4%

The tail bias, which carried a gross 65% of the ripple in the signed-off
design, is now negligible. The
output stage sets the next limit. With fb and vout held by quiet sources at
their operating points, the gate follows vin to 95.8% (97.4% before) and
the pass device injects 4.2 mA/V (3.3 mA/V before), of which its own output
conductance is 1.33 mS and the rest the gate's shortfall times its 70 mS of
transconductance. More rejection needs either
a gate that follows vin more closely, which the inp side's 161 mV of VDS
limits, or more loop gain at 1 MHz, which the margin at 5 mA now limits.

8.6 Pass short-channel fault at one corner
------------------------------------------

With the pass device, its replica and M3 to M5 at L = 0.15 um, the psrr
bench read 20.3 dB (tt), 18.5 dB (ss_cold) and 22.5 dB (ff_hot), against
17.0, 9.4 and 21.8 dB with the same fault before. The load-proportional tail
raises the loop gain at 5 mA and makes up part of the larger conductance,
so the fault now fails psrr_1m at ss_cold only.

8.7 Model without the load-proportional tail
--------------------------------------------

The model's block runs hold vitreg_erramp alone with sense open, so the
replica's part of the tail is missing from its parameters. The model bench
read 16.5 dB against the transistors' 31.7 dB at ss_cold, and the rows
model_psrr and model_psrr_own fail until the model and its block runs carry
the replica's part.

9 Output capacitor
==================

The output capacitor is 500 units of vitreg_capunit, drawn by
layout/vitreg_capunit.tcl (``make capunit``). Each unit is a 30 x 30 um
cap_mim_m3_1 over a 20/20 nfet_01v8 whose gate is vout and whose source,
drain and body are gnd. The nfet's diffusion, tap, poly, li1 and metal1 lie
at least 4 um inside the MIM, so no shape of those layers crosses a MIM edge
(capm.10). The pitch is 31.86 x 33.2 um (1057.8 um2, 0.53 mm2 for 500 units).
vout runs on metal4 over the top plate's contact and gnd on metal4 over the
bottom plate's via3 strip, both from the bottom edge to the top edge, so that
units abut in columns. The bottom plates reach both side edges and join a
row in metal3. The columns' vout strips must be joined by a strap above the
array (metal5 in the array check of 9.3).

9.1 Gate connection to the top plate
------------------------------------

The gate reaches vout through metal2, a metal3 island and via3, and the
island must clear every MIM by 1.34 um (Magic's capm.11, KLayout's
capm.2b_a). Between abutted units there is no such room, so the island sits
in a gap above the unit's own MIM, which sets the vertical pitch to 33.2 um
against 31.6 um for the generator's own array. The source and drain join the
bottom plate through a metal2 strap and a via2 right of the MIM, because
via2 may not sit under a MIM.

9.2 Generator cell names repeat between runs
--------------------------------------------

The generator's cell names carry a suffix that was the same in two separate
Magic runs (sky130_fd_pr__cap_mim_m3_1_M8ZV4L both times), and build/layout
also holds the reference core's generator cells, so a unit cell could
overwrite one of the core's with other parameters. The script renames its
two kit cells to capunit_mim and capunit_nfet before placing them.

9.3 DRC, LVS and extraction of the unit
---------------------------------------

The unit was checked with a scratch configuration of kind analog in build/
that lists vitreg_capunit alone (``signoff run --only drc,lvs`` and
``signoff extract``). The kit's older deck, libs.tech/klayout/drc/sky130A.lydrc,
runs its capm rules only in its front-end section, which the deck as
shipped switches off, so it was also run from a copy with FEOL = true and
one thread. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 36 24

   * - check
     - result
     - time
   * - Magic DRC, full rules
     - 0 errors
     - with KLayout, 12 s
   * - KLayout, sky130A_mr.drc (signoff's deck), one thread
     - 0 errors
     - 9.5 s
   * - netgen LVS against one MIM and one nfet
     - match
     - 2 s
   * - sky130A.lydrc as shipped (back end only), one thread
     - 0 errors
     - 4.8 s
   * - sky130A.lydrc with FEOL = true, one thread
     - 88 capm.10 edges (metal1 40, li1 28, tap 12, diffusion 4, poly 4),
       1 licon.12
     - 9.0 s
   * - Magic extraction (``signoff extract``)
     - one MIM (w = l = 30), one nfet (w = l = 20), 44.6 fF of wiring
     - 1.2 s (3.3 s with LVS)

The older deck's capm.10 flags every edge of those layers inside the MIM, so
it marks the whole nfet although nothing straddles a MIM edge. Its licon.12
marks the 20 x 20 um channel, because that deck measures every diffusion
next to a gate against the 5.7 um limit, channel included.

The extracted unit was driven with 1.1 V and 1 V of AC at 1 MHz in a scratch
ngspice deck at tt, beside a lone MIM and a lone nfet of the same sizes. The
results are listed in the following table, against the figures assumed in
the plan.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part at 1.1 V, tt
     - measured
     - assumed
   * - cap_mim_m3_1, 30 x 30 um
     - 1.820 pF
     - 1.82 pF
   * - nfet_01v8 20/20 gate
     - 3.057 pF (2.945 ss, 3.177 ff)
     - 3.06 pF
   * - extracted unit with its wiring
     - 4.921 pF
     - 4.9 pF

The unit therefore gives 4.65 fF/um2 of footprint against 1.74 fF/um2 for
the MIM alone.

9.4 Abutted array
-----------------

An 8 x 8 array of the unit at its pitch, with a metal5 strap joining the vout
columns, was clean in Magic and in signoff's KLayout deck and matched 64 MIMs
and 64 nfets (scratch configuration, 40 s for DRC and LVS). KLayout took
15.3 s on it, against 43.7 s with the top plate fully contacted, which is why
the unit contacts a fifth of the plate (the generator's ccov = 20). Magic's
flat extraction took 12.7 s for 64 units and 61 s (256 MB) for a flattened
16 x 16 array, so 500 units should take about two minutes.

9.5 Number of units and loop margins
------------------------------------

At tt a unit on the schematic gives 1.820 + 3.057 = 4.877 pF at 1.1 V, so
2.4 nF needs 492 units. The pass cell carries N = 500 (MF = 500 on C0,
mult = 500 on MC), 2.44 nF at tt, 2.38 nF at ss and 2.50 nF at ff, before
the array's own wiring (about 22 pF at 44.6 fF a unit). The figures below
come from ``signoff sim signoff/vitreg.toml BENCH --corner C`` with the
extracted reference core and the schematic amplifier, pass cell and
comparator. They are listed in the following table, with the same benches'
figures for the 1300-unit MIM capacitor of the previous design in brackets.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - phase margin, no load (deg)
     - 60.3 (61)
     - 63.8 (63)
     - 52.9 (55)
   * - phase margin, 0.1 mA (deg)
     - 54.4 (54)
     - 56.8 (58)
     - 54.9 (53)
   * - phase margin, 5 mA (deg)
     - 86.9 (87)
     - 91.3 (91)
     - 82.0 (81)
   * - undershoot, 0.5 to 4 mA (mV)
     - 45.7 (45.8)
     - 55.4 (55.3)
     - 38.5 (38.6)
   * - PSRR at 1 MHz, 5 mA (dB)
     - 29.9 (29.9)
     - 23.8 (23.8)
     - 33.7 (33.7)

Every binding row holds. The largest change is at ff_hot with no load, where
the margin fell by 2.1 degrees to 52.9 degrees. The PSRR stretch row is still
missed at tt and ss_cold (pending row psrr_stretch), as before.

Other benches were run once each with the new capacitor and moved by no more
than their rounding. The noise bench read 22.2 nV/rtHz at 100 kHz (tt), the
model bench 0.92 dB of model against transistor PSRR (tt), and the startup
bench 26.0 us with 0.15 mV (tt) and 0.05 mV (ss_cold) of output move after
done.

9.6 Load release
----------------

The release bench (benches/release.sp) releases a 5 mA load to zero in
100 ns after the trim search and runs 1 ms past the edge. release_us counts
from the start of the edge until the output stays within 10 mV of its final
value, and overshoot_mv is the largest rise above the level before the
release. The results from ``signoff sim signoff/vitreg.toml release`` are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - release_us
     - 200.7
     - 273.0
     - 151.1
   * - overshoot_mv
     - 68.5
     - 84.6
     - 58.2
   * - dip below the final value (mV)
     - 13.8
     - 12.1
     - 12.5

Only the bleed pulls the output down after the release (about 0.4 mV/us at
tt), and the output then falls 12 to 14 mV below its final value before the
loop takes hold again, so the last exit from the band is on the low side.
A sink at the output remains a candidate for later work.

The first deck capped the step at 100 ns and read 69.20 mV and 202.4 us at
tt. Caps of 50, 20 and 10 ns read 68.88, 68.26 and 68.11 mV (201.6, 200.2
and 199.9 us), at 111, 207 and 511 s a run. The deck keeps the 100 ns cap
and sets trtol = 1, which read 68.49 mV and 200.7 us in 72 s.

10 Reference core repairs
=========================

The comparator's bias branch (MP4 into MN1, about 10 uA, output nbias) now
runs only while cmpen is high. A 2/0.15 pfet (MPG) sits between the drain
of MP4 and nbias, and a minimum nfet (MNG) holds nbias at gnd while cmpen is
low, so the comparator's tail is off. Both gates take cmpen through a
minimum inverter powered from vin. cmpen is a port of vitreg_bias and
vitreg_ref, placed after cal. The drawn core was repaired at the same time:
CC moved off the resistor array, the loop mirror drawn as D-2-8-1-8-4-D,
antenna diodes on the code and cmpen inputs, vin and gnd as metal4 straps
along the north and south edges, and a metal5 shield on gnd over the filter
resistor and capacitor. Every figure below comes from the extracted core,
unless a run is named as schematic.

10.1 Own layout rules failed on the signed-off core
---------------------------------------------------

``make layout-rules`` runs Magic's antennacheck on a fresh extraction and a
capm.10 check on the GDS that Magic writes. On the core as signed off it
failed both checks, as the following table shows, and it passes on the
repaired core.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - check
     - core as signed off
     - repaired core
   * - antennacheck violations
     - 6 (metal3, ratios 924 to 965 against 400, gates of mi0n to mi5n)
     - 0
   * - shapes across a cap_mim_m3_1 edge
     - 28 poly, 22 li1, 11 met1, 0 nwell, diffusion or tap (8 MIM shapes)
     - 0 (8 MIM shapes)

The code lanes climb on metal3 from the south pins to the gates of the
minimum inverters, and nothing else tied those nets to diffusion. Each code
input and cmpen now has a 0.45 x 0.45 pw2nd diode under its lane, in a band
below the lowest channels with a substrate strip on gnd. The MIM count is
taken from merged shapes, one per connected shape of a layer in the
flattened cell, and a shape wholly inside or wholly outside a MIM passes.

The edges were those of CC over the west half of the array. CC now sits in
the stage cell over the pocket of MA, between the two vref straps, which
moved to the ends of MA's gate strap. With CC gone, every active resistor
unit of the array has the same cover: 5% of its body under the metal1 head
straps and nothing above, against 22 of 80 units of R and 11 of 65 of the
trim segment under CC before.

10.2 Bias switch at the source kicked vref
------------------------------------------

The switch was first placed between vin and the source of MP4. In a what-if
transient of the schematic core with the comparator's schematic on nbias,
cmpen high for 2 us, vref moved -10.8 mV at the enable and +6.2 mV at the
disable at tt, against -4.9 and +2.4 mV with no gating. Cutting the source
takes MP4 out of inversion and its gate charge leaves pbias. With the switch
at the drain, MP4 keeps its VSG and only goes into triode, and vref moved
-3.7 and +1.7 mV (tt) and -3.4 and +2.0 mV (ss_cold, against -4.5 and
+3.5 mV ungated). In all three cases vref was within 0.6 mV 1 us after the
edge. At ss_cold the drain of MP4 sits at 1.09 V, which leaves MP4 0.53 V of
VSD, and nbias is within 0.5 mV of its ungated level.

10.3 CC's plates too close to other metal3
------------------------------------------

The first drawing of CC in the stage joined the two bottom plates with a
metal3 bridge and took the top plates to a via stack 1.3 um above the
plates. Magic reported 64 capm.11 and 64 met3.3d errors and KLayout two
m3.3cd errors and one m3.6 error, because metal3 other than a plate must
keep 1.34 um from the MIM and 0.4 um from a plate wider than 3 um, and the
via stack's metal3 was under 0.24 um2. The second unit is now mirrored, so
both bottom-plate via strips face the gap, and the plates are joined on
metal4 there and leave southward on metal4. The units sit 24.5 um apart, so
that the plates keep 0.64 um, and the top plates' via stack sits 2.0 um
above the plates with a 0.6 um metal3 pad.

10.4 Results
------------

The repaired core is clean in Magic and in the kit's KLayout deck and
matches in netgen, and ``signoff run signoff/vitreg_ref.toml`` ends in
SIGNOFF PASS with the layout fault caught (biasstart on the extracted core
at all three corners).
It measures 318.1 x 132.2 um (0.0421 mm2), against 316.9 x 128.5 um
(0.0407 mm2) before, because the gating devices and their nets add channel
tracks and the diode band and the straps add height. The whole-circuit
figures in the following table come from ``signoff sim signoff/vitreg.toml``
with the extracted core, one run per bench and corner, in build/sim_*.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure (bench, corner)
     - before
     - repaired
     - limit
   * - quiescent current (startup, tt)
     - 363 uA
     - 353.3 uA
     - at most 380 uA
   * - calibrated output error (startup, tt / ss_cold)
     - +2.2 / -6.6 mV
     - +2.16 / -6.60 mV
     - within 40 mV
   * - done and settled after 1.62 V (startup, tt / ss_cold)
     - 26.0 / 26.0 us
     - 26.0 / 26.0 us
     - at most 60 us
   * - output move after done (startup, tt / ss_cold)
     - +0.15 / +0.05 mV
     - +0.16 / +0.05 mV
     - within 1 mV
   * - tracking error after two-step moves (tracking, ss_cold)
     - +11.5 mV
     - +11.5 mV
     - within 40 mV
   * - largest output move of a test (tracking, ss_cold)
     - +0.56 mV
     - -0.57 mV
     - within 1.5 mV
   * - code steps up, down, late moves (tracking, ss_cold)
     - 2, 1, 0
     - 2, 1, 0
     - at least 1, 1, at most 0
   * - reference at mid code minus 1.10 V (untrimmed, tt / ss_cold / ff_hot)
     - +211 / +299 / +28 mV
     - +210.7 / +299.3 / +28.0 mV
     - reported
   * - codes found (untrimmed, tt / ss_cold / ff_hot)
     - 19 / 13 / 30
     - 19 / 13 / 30
     - reported
   * - calibrated output error, 10 samples (startup, tt)
     - -4.2 to +4.1 mV
     - -8.4 to +8.0 mV
     - within 40 mV
   * - output move after done, 10 samples (startup, tt)
     - -0.48 to +0.62 mV
     - -0.36 to +0.71 mV
     - within 1 mV
   * - quiescent current, 10 samples (startup, tt)
     - 351 to 377 uA
     - 343 to 369 uA
     - reported
   * - follower's output error, 10 samples (sibling, tt)
     - -19.5 to +3.0 mV
     - -11.3 to +11.4 mV
     - within 40 mV
   * - PSRR at 1 MHz, 5 mA (psrr, tt / ss_cold)
     - 29.9 / 23.8 dB
     - 29.6 / 23.6 dB
     - at least 20 dB (30 dB stretch)
   * - sigma of the reference at mid code (untrimmed, tt, 10 samples)
     - 5.4 mV (7.0 mV schematic)
     - 8.25 mV
     - reported
   * - bias start-up after 1.62 V, 10 us and 1 ms ramps (biasstart, core alone, tt / ss_cold / ff_hot)
     - 0 / 0, 0.03 / 0, 0 / 0 us
     - 1.00 / 0, 0.05 / 0, 0 / 0 us
     - at most 8 us

The search found the same codes as before, and every tracking test moved
the code the right way. In a copy of the tracking run at ss_cold that also
saved cmp and nbias, nbias reached 99% of its level within 5.1 ns of cmpen
rising, and cmp made its last move within 48 ns in every one of the 20
tests, well inside the two cycles before the decision is sampled. In the
search, where cmpen stays high, cmp settled at most 607 ns after a trim
step, which is the reference settling and not the enable.

The PSRR lost 0.2 to 0.3 dB. The new tracks of cmpenb and mp4d run in the
channels beside kick_tail, whose couplings carry the tail generator's share
of the ripple (note 5.7), but the loss was not traced to one capacitor.

The tail current in the biasstart run at tt with the 10 us ramp peaks at
1.0101 times its final value as the ramp ends, just outside the 1% band,
and is inside it 0.5 us later, so the figure moved from 0 to 1.00 us. The
same run with cmpen held low peaks at the same level, so the gating does
not cause it. The row's limit is 8 us.

The reference path holds the same devices as before (the extracted netlists
differ only by the gating devices and the seven diodes), but the added
devices change the order in which instances take their draws from the
fixed seeds, so a 10-sample sigma is a new estimate, with about 24% of
statistical error. Two 30-sample runs of the untrimmed bench at tt on the
extracted core read 10.6 mV (seed 1) and 9.3 mV (seed 2), and a 30-sample
run on the schematic 7.4 mV. The gap between the extracted core and the
schematic was not explained, since both hold the same devices of the same
sizes, and it was not measured on the core as signed off. With a sigma of
about 10 mV, three sigma is about two steps, one code more at each end than
the datasheet allows for, and the codes 9 to 37 that result still lie
inside the 4 to 59 design range. A follower with track low adds the
difference of two instances, about 1.4 sigma, so three sigma of it comes to
about 40 mV rather than the 23 mV that the 5.4 mV figure gave.

11 Model over frequency, load and noise
=======================================

The model now carries white and 1/f noise at the reference, the filter and
the amplifier's input, the supply paths of the reference and of the tail
bias, the tail's low-pass and its load-proportional part, the integrator's
own offset against the supply, and the input devices' output conductances
inside the tail's steering. The model bench derives the parameters three
times at each corner, at the load of each comparison: 5 mA for the PSRR at
100 kHz, 1 MHz and 10 MHz, 1 mA for the noise at 100 kHz, and 0.1 mA for the
phase margin. The noise and loop benches run on the transistors and on the
model from the same deck. The notes below record the versions that missed,
each from ``signoff sim signoff/vitreg.toml model`` at the corner named.

11.1 Noise low without the tail bias
------------------------------------

The first amplifier noise run held ntail with an ideal source, and the model
read 16.3 against 22.2 nV/rtHz at tt (-2.7 dB) on the design before section
8. A narrow-band .noise run of the transistor core named the tail
generator's diode on ntail as the largest single contributor (13% of the
power at 100 kHz). The amplifier noise run now takes ntail from the
reference core, with inp, inn and the gate held, and the model read 24.0
nV/rtHz (+0.7 dB).

11.2 Tail pole read from the integrator
---------------------------------------

The tail's low-pass was first fitted from the gate current's response to
ntail at 1 kHz and 1 MHz, and read 163 ns on a tail with no filter. With the
gate held, the integrator answers at 1 kHz (phase -85 degrees, against -167
degrees at 10 kHz and -179 degrees from 100 kHz up). The fit now compares 100 kHz with 1 MHz, and reads
1.9 ns on the unfiltered tail (tt) and 8.3 us with RT and CT (ss_cold,
against 8.7 us from their nominal values).

11.3 Supply paths without a limit
---------------------------------

The reference's and the tail bias's supply paths were first a conductance
and a capacitance to vin. At 10 MHz the model's vref ripple read 2.05 times
vin's against 0.71 on the transistors, and the PSRR at 10 MHz read -7.4 dB
from the transistors' at tt. Each path is now g + j w c / (1 + j w tau),
with g from the ripple at 1 kHz and c and tau from the ripple at 1 MHz. vref
then follows the transistors' within 1% up to 1 MHz and within 1.1 dB at
10 MHz.

11.4 Integrator offset against the supply
-----------------------------------------

With the supply paths right at low frequency, the model read +3.3 dB at
100 kHz (tt). At 1 kHz the transistors' output moved 18.7 mV per volt of
ripple against 11.3 mV at vflt, and the model's followed vflt. The
difference is the integrator's own offset against vin, about 7.8 mV/V,
which the block run shows as a real current that a vin drive pushes into
integ. That current is now the term g_integ_vin, and the model read
+0.9 dB at 100 kHz.

11.5 Mirror capacitance below zero
----------------------------------

On the design of section 8 the mirror capacitance derived at ss_cold was
-0.8 pF, clipped to zero, because M2's current was rebuilt from the tail's
steering as if the tail node held still, while the block run showed it
moving 0.24 V per volt of inn. M2's current is now taken from its gate and
drain moves against the printed tail node, which gives 6.4 pF to vin.

11.6 M2's output conductance to ground
--------------------------------------

After the change of section 8 the model read +3.2 dB at 1 MHz at ss_cold,
against the specification's 3 dB. The model's mirror node followed vin to
97.5% against 98.7% on the transistors, even at 1 kHz, because M2's output
conductance ran to ground. In the transistors it returns through the shared
tail, as M1's and M6's do (note 6.2). Each input device's drain now weighs
its share of the tail with its own output conductance over its current, and
the gate node's fitted conductances leave that part out. The model then read
-0.5 dB at 1 MHz at ss_cold.

11.7 Logic bench stalled at power-up
------------------------------------

With the drain terms of note 11.6 written as linear terms, the logic bench
stopped in every case at about 1 ps with a time step too small at the
comparator's output buffer (CI run on the sources of commit 2fbf0a1). At
power-up every drain sits far from its operating point, and the three terms
together gave a stiff start, while setting any one of them to zero let the
run through. Each drain move now levels off a quarter volt from the
operating point (a tanh), which leaves the small-signal slope and every
model row unchanged, and the logic bench read no failure.

11.8 A fault hid the model's rejection
--------------------------------------

In the same CI run the pass device's short-channel fault was not caught on
the model's own rejection row. At ff_hot the faulty transistor core's loop
at 0.1 mA never fell below unity gain, the single model bench stopped there,
and the row had no value at that corner. The rejection and the two load
comparisons are now two command benches (model and modelload), so a fault
that breaks the light-load loop still leaves the rejection measured. In a
patched copy the model read 18.9 dB at ss_cold and 22.1 dB at ff_hot.

12 Start-up with no load or a light load
========================================

The start-up row had been run at 1 mA only (startup bench), where the load
brings the output down as fast as the search moves VREF. The startup_light
bench runs the same start-up at the load rload and reads the settling
against an operating point of the core at the kept code and the same load,
because the mean of a run's last 2 us reads a slowly sliding output as
settled.

12.1 Output held at the trial codes' level
------------------------------------------

On the sources of commit 786adb9, run to 1.2 ms (``signoff sim
signoff/vitreg.toml startup_light --at tstop=1.2m``), the output settled
504 / 828 / 93 us after the input reached 1.62 V with no load and
58 / 74 / 26 us at 55 kOhm (tt / ss_cold / ff_hot), against 60 us. With no
load it stood +178 / +290 / +3 mV from its steady value 60 us after 1.62 V.
The schematic changed while those transients ran, so their steady operating
points were taken again afterwards with the same deck on that commit's core.

The reset code and the first trials put VREF up to 19 steps above its final
level, and the pass device can only source current. With no load only the
1 uA bleed discharges the 2.44 nF, at about 0.47 mV/us. At 55 kOhm the
integrators wind up while the pass device is cut off, and the output then
undershoots, standing 8 to 11 mV below its steady value 60 us after 1.62 V.

Two current sinks on the output now act during the search, each a set of
2/1 units on ntail (the amplifier's tail unit) behind a switch: 16 units
(160 uA at tt) while cal is high and 4 units (40 uA) while done is low. Both
are off after done, so the quiescent current and the tracking tests are
unchanged. The Verilog-A model has both, with currents from the pass cell's
block run at each corner.

12.2 One sink, released by cal or by done
-----------------------------------------

A single sink was tried first on the startup_light deck with the devices
added to the pass cell's netlist (tstop 80 us, no load unless named). With
16 units behind a switch on cal, tt and ss_cold settled at done with no
move over 1.7 mV, but ff_hot read +16 mV at done with no load and -16 mV
after done at 55 kOhm. The last bit there is cleared (trial 31 to code 30)
by the same edge at which cal falls, so the sink stopped just as the output
had to come down a step, and the output again waited on the bleed. With the
switch on done instead (10 and 20 units), the output was at its level when
the sink let go, and the whole sink current became an overshoot of +5.6 and
+7.7 mV at tt, which only the bleed removes. The 16 units stay on cal, where
their release comes with the half-step insertion that lifts the output
anyway, and 4 units on done carry the last step. That pair read 26.0 us at
every corner and both loads, with the largest move after done +5.4 mV
(ff_hot, 55 kOhm), against the 11 mV band. In the CI run at commit c6ec811,
with the 16-unit switch on the output side (note 12.3), the startup_light
bench read 26.0 us at every corner and both loads, the largest move after
done being +5.5 mV at the same corner and load.

12.3 Loop bench broken at no load
---------------------------------

With the sinks in the pass cell, the loop bench with no load at ss_cold read
-719 deg and a crossover of 0.31 MHz, from the same operating point as
before (both sinks' switches off, 9 pA in the 16-unit sink). The loop gain
rose above 30 kHz. Moving the 16-unit switch from the source of the units to
the output side, so that no node floats while it is off, did not change the
reading. Leaving either switch off the output gave 63.6 deg again, and so
did the KLU solver with both in place, so the Sparse solver's AC solution
breaks down at an output whose conductance is about 1 uS. The loop deck now
selects KLU. It reads 63.593 deg at ss_cold with no load, as the design
without the sinks did with the Sparse solver, and the margins of the CI run
at commit 1913440 at every corner and load to the 0.1 deg printed there.

12.4 Steady point of the light-load bench
-----------------------------------------

The steady output was first to come from the start-up deck itself. An
operating point after the transient read 0.80 V at tt, because the d_cosim
logic restarts from its zero state in a new analysis (code 000000, done
low). A second circuit in the same deck behind ``.if`` did not parse: any
``.if`` block, even ``.if (1 == 1)``, left the kit's resistor and
capacitor parameters undefined in ngspice 45. The bench is therefore a
command that runs the startup bench at rload and then the core fixture
without its search at the kept code, each through signoff's header.
