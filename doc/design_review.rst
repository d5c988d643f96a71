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
       The slip is the pass device and its mirror at L = 0.15 um (R4.3).
     - faults check of signoff/vitreg.toml in the CI run at commit
       8c6187a: the patched copy read psrr_1m of 9.39 dB at ss_cold on the
       transistors and model_psrr_own of 9.38 dB at ss_cold on the model,
       against 23.8 and 25.2 dB without the fault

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

3 Review of the first transistor design
=======================================

The first whole-circuit design was reviewed with its netlists, logic,
benches, notes and the sign-off start-up transients at all three corners.
Each finding below was fixed in the design, and the table gives the run that
now covers it. Figures are from the whole-circuit benches on the extracted
reference core unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3.1
     - Startup bench: the output moved 3.1 mV (tt), 5.0 mV (ss_cold) and
       7.7 mV (ff_hot) after done rose, and -4.6 to +3.2 mV under mismatch
       at tt, against a 1 mV design target.
     - design target missed
     - A fast integrator amplifier drives integ while done is low and hands
       over through lvt switches (design notes 2.9). The schematic read
       +0.13 / -0.34 / +0.34 mV, and -0.51 to +0.48 mV over 10 samples.
       With the extracted core the CI run at commit 0f9d7bc read +0.16 /
       +0.06 / -0.63 mV, and -0.48 to +0.62 mV over 10 samples.
     - own rows done_step (every corner) and done_step_mismatch (10 fixed
       seeds) on startup.done_step_mv, within 1 mV
   * - R3.2
     - No load: at ff_hot with 1 GOhm the output drifted to 1.48 V, because
       the pass device's leakage had nothing to sink it.
     - does not regulate
     - A bleed of 11 res_high_po_0p35 units (about 1.0 uA) at the output,
       counted in the quiescent current (design notes 2.10).
     - own rows vout_error_noload (accuracy bench) and phase_margin_noload
       (loop bench) at iload = 0, every corner
   * - R3.3
     - psrr bench: 23.2 dB at ss_cold (3.2 dB of margin), and the 30 dB
       stretch row missed at tt and ss_cold.
     - thin margin, stretch row missed
     - Four recorded attempts (design notes 2.11); the adopted pass device
       and mirror at 90/0.3 with 2.4 nF gave 31.9 / 24.6 / 35.3 dB on the
       schematic. The extracted core reads 29.9 / 23.8 / 33.7 dB in the CI
       run at commit 0f9d7bc (design notes 5.7). The stretch row stays in signoff/pending.
     - psrr_1m and psrr_1m_stretch at every corner
   * - R3.4
     - Quiescent current 359 uA at tt against 380 uA (373 uA in one
       mismatch sample), so any added current spends the margin.
     - thin margin
     - The bleed adds about 1 uA. The fast integrator and its switches draw
       nothing after done. The datasheet gives the mismatch spread.
     - quiescent row at tt and its 10-sample spread (startup bench)
   * - R3.5
     - spice/vitreg_logic.spice included the standard cells' SPICE by an
       absolute path.
     - portability
     - The library comes from $PDK_ROOT through the configuration's
       [spice] include.
     - CI and make calibrate on a clean clone
   * - R3.6
     - The kit's generators draw res_high_po only at five widths, which
       extract as the per-width devices, while the schematics used the
       generic device at W = 0.35 and W = 2. The kit's stand-alone
       per-width model is silent in .noise without enable_noisy_r.
     - blocks the layout, hides noise
     - Schematics use res_high_po_1p41 (L = 2.31 um) and res_high_po_0p35
       (L = 100 um), checked with signoff extract on a one-resistor cell.
       Both configurations set enable_noisy_r. In the model set that
       sign-off loads, each per-width device is the generic device at its
       width, so the step, filter corner and codes did not move (design
       notes 1.8).
     - LVS of vitreg_ref; resnoise bench (rows resistor_noise_unit and
       resistor_noise_load, noise over 4kTR within 5%); untrimmed bench
       codes 19 / 13 / 30

4 Review of the remaining plan
==============================

A reading of the remaining work against the design and the tools'
documentation reported four faults. The first two bear on the drawn
reference core, and the other two on the model and the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R4.1
     - Resistor device names and noise after extraction, as R3.6.
     - blocks LVS, hides noise
     - As R3.6.
     - As R3.6.
   * - R4.2
     - A fault that patches a built source (layout script, schematic, RTL)
       without a build key simulates the old build, so nothing fails.
     - blocks the check
     - Each fault that patches a built source has a build key: "make
       layout" for the layout fault, "make netlists model" for the
       short-channel pass fault, and "make cosim" for the logic fault,
       which rebuilds the d_cosim library from the patched RTL.
     - faults check of signoff/vitreg_ref.toml (LVS fails on the copy) and
       of signoff/vitreg.toml
   * - R4.3
     - The model's fault. psrr_delta_db is model minus transistors, and both
       take the faulty block, so the difference stays near zero. The output
       capacitor's multiplier moves PSRR at 1 MHz by about 0.1 dB, because
       the loop gain (about 64 mS at tt and 5 mA) dominates the capacitor's
       12.6 mS.
     - the fault would not move a model figure
     - The model's own PSRR at 1 MHz and 5 mA gets an own row
       (model_psrr_own) at the specification's 20 dB. The fault draws the
       pass device and its M3 to M5 mirror at L = 0.15 um (design notes
       6.6), and two named entries with one patch expect psrr_1m and
       model_psrr_own to fail.
     - faults check of signoff/vitreg.toml, entries
       pass_short_channel_transistors and pass_short_channel_model
   * - R4.4
     - The logic bench around the model. A command with no_corners has no
       corner to run the blocks at, so the model's parameters could only be
       typed in.
     - weakens the model rule
     - The logic bench derives the parameters from block runs at tt, the
       corner of its row, with the same derivation as the model bench.
     - logicbench bench, row logic_bench at tt

5 Review of the signed-off design
=================================

The design at sign-off was reviewed after both configurations passed. R5.1,
R5.7 and R5.8 are answered by the calibration modes, and their benches and
rows ran in the CI run at commit 40e24a0, with the tracking record from a
run of ``make tracking-record`` on the same sources. The other rows are
answered by the loop, capacitor, model and layout changes of design notes
sections 8 to 11, and their benches and rows ran in the CI run at
commit 1913440. R5.12 was found on that design after sign-off, and its
row ran in the CI run at commit c6ec811.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R5.1
     - With the code found at 27 C held, the output moves about -1.95 mV/K
       at every process corner, so the 40 mV window holds only from about
       8 to 48 C after one calibration. A second reset swings the output
       while it searches.
     - output leaves the window in ordinary use
     - Tracking mode (track high): tests at code - 1 and code + 1 with the
       half step inserted, cmpen raised for two cycles, one test every
       TRACK_PERIOD cycles, filter closed.
     - drift bench (rows drift_0c and drift_100c, reported); tracking bench
       at every corner (rows track_error, test_move, hold_moves,
       track_moves_up, track_moves_down); ``make tracking-record``
   * - R5.7
     - The reset test read no unknown output with ``second``,
       ``settle_count`` or ``state`` left out of the reset branch, and the
       logic bench's mid-search reset always fell on the same even slot.
     - the logic's tests cannot fail on a reset slip
     - The reset test compares every output on every edge with the expected
       sequence of fifteen scripted scenarios, and the logic bench resets
       after odd and even edges.
     - resettest (row logic_reset_sequence); fault
       logic_register_not_reset; logicbench
   * - R5.8
     - With a stopped clock cal stays high, and a comparator glitch on a
       sampling edge flips one decision for good.
     - undefined behaviour at a fault
     - Tracking walks a flipped decision back one step at a time. The
       datasheet states that the clock must run until done, and for as long
       as track is high.
     - logicbench case flip_bit_2
   * - R5.2
     - PSRR at 1 MHz, 5 mA read 23.8 dB at ss_cold, and the 30 dB stretch
       row was missed at tt and ss_cold. The pass device with its mirror and
       the tail bias through ntail carried the ripple.
     - stretch row missed, thinnest binding margin
     - A low-pass of 400 kOhm and 21.8 pF on the tail bias, shorted until
       done, and a tail that grows with the load through a 1/100 replica of
       the pass device and a 1:3 mirror. The ripple split of the adopted
       design is in design note 8.
     - psrr bench at every corner (rows psrr_1m and psrr_1m_stretch)
   * - R5.3
     - Quiescent current 363 uA at tt and 377 uA in one mismatch sample,
       against 380 uA, with the comparator's bias burning 10 uA while off.
     - thin margin
     - 18 fixed tail units with the load-proportional part, and the
       comparator's bias branch switched off while cmpen is low.
     - startup bench (rows quiescent and quiescent_mismatch, 10 samples at
       most 342 uA)
   * - R5.4
     - The output capacitor took 1.36 mm2 of MIM and could not be drawn and
       checked within CI's budget.
     - area, blocks the pass cell's drawing
     - 500 units of 30 x 30 um MIM, each over a 20/20 nfet, 2.44 nF in
       0.53 mm2. One unit is drawn (layout/vitreg_capunit.tcl), clean in
       both DRC decks and extracted.
     - loop, loadstep and psrr benches at every corner; ``make
       layout-rules`` on the unit; design note 9
   * - R5.5
     - Releasing 5 mA in 100 ns raised the output 69 mV, and only the 1 uA
       bleed brought it back, in about 200 us.
     - slow recovery below the rated step
     - Recorded. A sink at the output is left for later work.
     - release bench (stretch rows release_time and release_overshoot)
   * - R5.6
     - The model carried no noise, matched the transistors' PSRR only near
       1 MHz, and was linearised at 5 mA alone.
     - the model stands for the transistors on one figure only
     - Noise at the reference, the filter and the amplifier's input, the
       reference's and the tail's supply paths, the load-proportional tail,
       and parameters derived at the load of each comparison.
     - model bench at every corner (rows model_psrr, model_psrr_own,
       model_noise, model_psrr_100k, model_psrr_10m, model_pm_light)
   * - R5.9
     - Magic's antennacheck found six metal3 violations on the code
       switches' gates.
     - fabrication risk that no check saw
     - A 0.45 x 0.45 um diode on each code input and on cmpen.
     - ``make layout-rules`` in CI (0 violations; 6 on the core before the
       repair), pending row layout_rules:antenna
   * - R5.10
     - CC's edges crossed 28 poly, 22 li1 and 11 met1 shapes of the
       resistor array (SkyWater's capm.10).
     - fabrication risk that DRC did not see
     - CC moved into the stage cell, off the array.
     - ``make layout-rules`` in CI (0 shapes across a MIM edge), pending row
       layout_rules:capm10
   * - R5.11
     - Uneven metal cover over the resistor array, no shield over the
       filter, MP8 one pitch off MP1, and vin and gnd inside the cell.
     - matching and robustness
     - Every active resistor unit under the same cover, a metal5 gnd shield
       over the filter resistor and capacitor, the mirror in the order
       D-2-8-1-8-4-D, and vin and gnd as metal4 straps along the edges.
     - vitreg_ref configuration (DRC, LVS, biasstart); untrimmed_sigma and
       the mismatch rows of the startup bench on the extracted core
   * - R5.12
     - With no load the output stays 200 to 300 mV high for up to 830 us
       after 1.62 V.
     - misses the start-up row
     - Output sinks during the search (design notes section 12).
     - startup_light bench (row startup_time_light)

6 Review of the revised plan
============================

The revised plan with the two modes was reviewed before the work. Each
fault below was fixed in the plan and is covered by the run named, from the
same CI run and record as in section 5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R6.1
     - Tracking that compares VREF(code) with VBG from both sides has one
       threshold at each window edge, so noise toggles the code by a whole
       step.
     - random 16 mV steps on the supply
     - Tests at code - 1 and code + 1 with the half step inserted, so a
       reversal needs a whole step of drift.
     - logicbench case noise_at_window_edge (12 tests, 2 mV of seeded noise
       on vbg, no code change); tracking bench row hold_moves
   * - R6.2
     - A follower that copies code_in on every edge takes code 0 from a
       powered-down leader, the reset code from a leader in reset, and the
       leader's test codes.
     - follower leaves the window
     - The pins carry only kept codes. The follower copies a synchronised
       code_in that agrees on two samples while done_in is high, holds when
       done_in falls, and searches on its own after 256 cycles.
     - logicbench cases follow_leader and follow_no_leader; resettest
       follow scenarios; sibling bench
   * - R6.3
     - Two d_cosim instances in one deck crash ngspice.
     - blocks the sibling bench
     - One d_cosim instance of a wrapper with both copies of the logic
       (rtl/vitreg_cal_pair_cosim.v, spice/vitreg_pair.spice).
     - pairseq bench (row pair_sequence), whose pins are replayed through
       the RTL in Icarus edge by edge; sibling bench
   * - R6.4
     - Tracking without end stops wraps from code 0 to 63 when vbg is lost.
     - output near vin at a fault
     - No down test at code 0 and no up test at code 63.
     - logicbench cases saturation_0 and saturation_63; resettest tracking
       scenarios
   * - R6.5
     - A follower with a fixed code drifts 1.95 mV/K against its leader.
     - likely miss in use
     - With track high a follower copies once and then tracks on its own
       comparator. The datasheet gives the temperature difference that fits
       with track low.
     - ``make tracking-record`` (follower 10 K hotter); logicbench case
       follow_track
