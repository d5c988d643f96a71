.. ----------------------------------------------------------------------------
.. design_review.rst                 review findings and the runs that cover them
.. ----------------------------------------------------------------------------

==========================
vitreg design review table
==========================

1 First review of the plan
==========================

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements and the plan. They worked concrete
cases by hand and reported only faults with a failing case. Each finding was
fixed in the plan, and the table below gives the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - Noise at 100 kHz, ff_hot, 1 mA, high code. The trim drop of about
       0.5 V multiplies the relative noise of the reference current, which
       gives 45 to 70 nV/rtHz before the amplifier.
     - blocks the specification
     - A res_high_po and cap_mim_m3_1 low-pass filter (corner at most 5 kHz)
       between VREF and the amplifier, bypassed by a pfet_01v8_lvt switch
       until done rises.
     - noise bench at every corner; startup bench shows the output settled
       after the filter opens
   * - DR2
     - ss_cold, 1.62 V, 5 mA. The pass gate, which is the drain of the inp
       input device, falls to the common source of the pair, and the input
       device leaves saturation.
     - blocks the specification
     - Pass device L = 0.15 um, about 1 mm wide, overdrive at most 150 mV at
       5 mA. Input pair nfet_01v8 for a VGS of at least 0.6 V.
     - psrr bench prints the VDS of both input devices at 5 mA; psrr_1m,
       phase_margin and undershoot at ss_cold
   * - DR3
     - Phase margin at 0.1 mA. M5 and the pass device are in moderate
       inversion and the gate node holds 1.1 to 1.5 pF, so 1 nF at the output
       gives 33 to 43 degrees.
     - likely miss
     - Output capacitance sized at the light load and low cap corner, about
       2 nF.
     - loop bench at 0.1 mA at every corner, printing crossover, gate pole
       and DC gain
   * - DR4
     - vout_error at ff_hot. The lvt pair moves 76 mV from ss to ff and
       about 1.2 mV/K per device, and the step shrinks with VGS1, so the hot
       corner needs a code above 63. The truncating search also leaves a
       full step of error.
     - likely miss
     - 16 mV step at tt with a fixed segment so that tt calibrates near code
       20, and a half-step segment shorted while cal is high.
     - untrimmed bench prints the code each corner needs; vout_error at every
       corner and under mismatch
   * - DR5
     - Loop bench. With inn wired to vout inside the core, driving it from a
       source moves the operating point (at 5 mA vout falls to 0.18 V).
     - blocks the bench
     - Port fb on vitreg_core, tied to vout in vitreg. The loop bench breaks
       the loop there with a 1 kH inductor and injects through 1 F.
     - loop bench
   * - DR6
     - bias_startup with the 1 ms ramp. The current settles before vin
       reaches 1.62 V, and at ss_cold vin reaches 1.62 V only at the end of
       the ramp, so a figure from the measured crossing is negative or
       undefined.
     - blocks the row
     - t0 = tramp x 1.62/vdd is computed from the ramp, and the figure is
       max(0, last exit from the 1% band - t0).
     - unit tests of the measurement (settled before t0, vdd = 1.62 V) and
       biasstart at every corner and both ramps
   * - DR7
     - undershoot at ff_hot. A tail that follows VGS1/R loses 14% at 100 C
       while n UT rises, so the pair swings about 88 mV for the step.
     - likely miss
     - Amplifier tail from a constant-gm generator, started by the same
       start-up circuit.
     - undershoot at every corner; biasstart measures the tail generator's
       start-up
   * - DR8
     - Planted faults. Neither planned circuit fault moves a figure of the
       Verilog-A model.
     - blocks a requirement of the check
     - The second circuit fault changes a block parameter that the model
       reads, so the model's figure moves and a transistor row catches it.
     - open until the model exists; listed in signoff/pending

2 Second review of the plan
===========================

A second reading of the plan and the specification, with no simulation,
found the two cases below. Each was then checked on the first transistor
design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2.1
     - Static load error. With Itail = 240 uA and N = 27 the pair must carry
       209 and 31 uA at 5 mA, so the output sits tens of mV below VREF
       (about 66 mV at tt and more when hot). The 40 mV row is judged at
       1 mA alone, where the error is a few mV.
     - likely miss at 5 mA
     - Held: with the plain pair the accuracy bench read -56.5 mV (tt),
       -69.3 mV (ss_cold) and -32.9 mV (ff_hot) at 5 mA. A slow integrating
       path in the amplifier now holds the error within 5 mV from 0.1 to
       5 mA at every corner (design notes, section 2.5).
     - project row vout_error_load at 0.1 and 5 mA (accuracy bench)
   * - R2.2
     - Bias start-up that never happens passes. At ss_cold with the 1 ms
       ramp a loop stuck at zero current ends at flat leakage, so its last
       exit from the 1% band is near t0 and the figure meets 8 us.
     - false pass
     - Held for the plan's measurement. The measurement now fails unless
       each final current lies within 30% of its conducting value at that
       corner, taken from the reference core's operating points.
     - unit test with a dead-bias waveform; biasstart at every corner
