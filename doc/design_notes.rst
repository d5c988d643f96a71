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
inversion, and takes about 0.79 V at tt.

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
