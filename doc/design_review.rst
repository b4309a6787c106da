=====================
GEOAR design review
=====================

The plan was reviewed against the specification before any circuit was
designed, by reading, hand calculation and small behavioural loop models. No
circuit was simulated in that review. Nine faults were found and the plan was
fixed for each. The table below keeps them with the test or run that covers
each fault now, and its status in this tree. A second reading of the plan
raised one more case (SR1), and the overrange reset that bounds the second
integrator was reviewed twice before it was built (OV1 to OV7). The input
common mode that ota_fc later took was reviewed once (RV1 to RV4). SH1
is a fault of the drawn shift array that its extracted runs found.

Severity is fatal (the modulator does not convert), serious (a binding row is
missed) or minor (a margin or a budget is wrong).

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR1
     - A DC input present at the release of reset locks the auto-reset. At
       +0.8 FS the reset fires at cycle 4 and the loop restarts every 6 to 7
       cycles.
     - fatal
     - The detector is blanked for 16 cycles after every release. The
       register restarts at +11 or -11 after four saturated cycles on one
       side and at +1 after rst_n, test mode or a swing.
     - ``make lockup``: held inputs from -15 to +15 LSB in 0.5 LSB steps from
       rst_n, test-mode exit, auto-resets on both sides and excursions beyond
       full scale, and test-mode exit at +-0.8 FS. modulator_dc applies its
       input before the release, with no ramp.
     - Closed at the four corners. With the swings measured on transistors
       (ota_fc 18 to 22 D) the rules above still locked up in 57 of 368
       cases, and ff_cold ran a limit cycle at -0.7 FS (design note 11).
       The detector is now blanked for 64 cycles and v2 is bounded by the
       overrange reset (OV1 below). ``make lockup`` runs the sweep with each
       corner's measured swings and overrange trip and finds no lock-up and
       no trap. modulator_dc at ss_cold (three inputs), ff_cold (-0.7 FS)
       and tt (+15 LSB) converted with no auto-reset (schematic).
   * - DR2
     - A single-ended test pin unbalances the four-input comparator, so the
       outer thresholds never trip.
     - fatal
     - Test pin pair tp and tn driven differentially about vcm. The lone
       comparator is ramped the same way.
     - tb/comparator_ramp.sp (differential ramp of each lone comparator),
       test_mode at tt.
     - Closed at typical.
   * - DR3
     - A shift array precharged to its code in ph1 feeds back p(n-1) and the
       loop becomes unstable.
     - fatal
     - Both plates of every shift unit sit at vcm in ph1. The bottom plates
       take p(n) on ph2d.
     - shift bench, with the code from a register clocked at T/2 at its latest
       time and v2 read at the comparator instant of the same cycle.
     - Closed at typical.
   * - DR4
     - The shift settles too slowly at ss and 105 C with a late code, and the
       shift error reaches 2.0 to 2.5%.
     - serious
     - beta x GBW of at least 72 MHz at ss and 105 C, bottom plates switched
       on ph2d after the code is valid, Cd halved to 12.5 fF.
     - ota_fc_loop at every corner, shift at ss_hot and ss_cold.
     - Met at the four corners on the extracted block: 0.53% at tt, 1.38% at
       ss_hot, 0.78% at ss_cold and 0.92% at ff_cold (.ci/run of 87ac1aa).
       At ss_cold the input pair of ota_fc had worked in triode at vcm; it
       now takes an input common mode of its own (design notes 26 and 27).
       ota_fc_loop gives a loop bandwidth of 61 to 81 MHz, 72 MHz at
       ss_hot, with 78 to 82 deg of margin (schematic). The row with
       mismatch gives 0.89% (mean plus three sigma of 10 samples).
   * - DR5
     - Cs connected to v1 in ph1 pulls the first integrator and leaks 1.0 to
       2.7% a cycle, which moves the mean code beyond the model agreement.
     - serious
     - Cs halved, an ota_miller output stage sized for the kick. The leak is
       measured and given to the model.
     - ota_miller_loop prints leak_pct from a ct_integrator transient with Cs
       clocked. modulator_dc against the model at -0.7, 0.1 and 0.8 FS.
     - Closed. The leak is 0.16 to 0.22% a cycle and the model, which takes
       it from the block run, agrees with the transistors within 0.055 LSB
       at every corner (model_agreement, .ci/run of fc948db).
   * - DR6
     - Fine ramps of the whole quantizer cost about 540 CPU-minutes for 30
       samples.
     - fatal for CI
     - A bench servo drives each comparator through its own copy of the v2
       load in coarse and then 0.5 mV steps.
     - quantizer_offset, whose time CI prints.
     - Closed.
   * - DR7
     - In ph1 the SC OTA runs at beta of about 0.44, and a low second pole
       leaves 30 to 41 degrees while the comparators kick v2.
     - serious
     - Second pole above 0.7 GHz at ss and 105 C, design target of 45 degrees
       in the hold phase.
     - ota_fc_loop prints hold_pm_deg next to the transfer-phase margins.
       The bench rebuilds the network of sc_integrator around ota_fc, so it
       must follow changes of that cell by hand.
     - Met at every corner, 63 to 72 deg in the hold phase (ota_fc_loop on
       the schematic with the wiring of the drawn cell, `signoff sim` at
       each corner, design note 27), and 61 to 72 deg at the crossed
       corners. Not a locked row.
   * - DR8
     - At 105 C the thermal noise alone leaves 74.7 dB at -6 dBFS, and flicker
       noise was not budgeted.
     - minor
     - Target of about 74 dB at ss and 105 C, ota_miller input and load
       devices of about 100 um2.
     - tb/model_noise.sp (.noise of ct_integrator with the resistor DAC,
       integrated from 1.5 to 500 kHz) feeds the model's seeded input noise,
       and model_sndr runs at every corner.
     - Closed. 29.8 uV in the band at ss_hot (an estimate from .noise), and
       the model gives 75.2 dB at -6 dBFS there, the worst corner
       (.ci/run of fc948db).
   * - DR9
     - A 307 kOhm rppd unit has a distributed delay of about 2.9 ns that a
       lumped resistor hides, so the DAC acts 0.16 to 0.23 T late.
     - minor
     - Each unit is written as eight series segments. The delay is measured
       and given to the model.
     - tb/rdac_step.sp prints dac_delay_ns and delay_t, which the model
       takes at each corner.
     - Closed. 0.14 to 0.21 T, and the model meets sndr and model_agreement
       with it at every corner.

2. Second reading of the plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - SR1
     - An input held at +15 LSB and an auto-reset after a +5 history restart
       at +11, v2 stays clipped for 20 cycles and the detector, blanked for
       16 cycles only, fires again and again.
     - fatal
     - Detector blanked for 64 cycles after every release, v2 bounded by the
       overrange reset.
     - ``make lockup`` with the measured swings per corner. The row pair
       dc_code_full_scale and dc_resets_full_scale of signoff/geoar.toml
       (+15 LSB from rst_n at tt on transistors).
     - Fixed. The sequence as written does not occur in the loop of the
       lock-up bench, which reaches +16 by cycle 4 and settles by cycle 9,
       but the same input held from rst_n fired one auto-reset with 16
       blanked cycles and the measured swings of 12 and 21 D. On
       transistors at tt the +15 LSB run gave 0.086 LSB of error and no
       auto-reset.

3. Review of the overrange reset
================================

The bound on v2 was changed twice after review. The first version reset the
second integrator beyond 7 D on both sides. The second moved the trip to
refp - refn (8 D) and withheld the reset on the side where the register sits
at its end. The one built takes its trip from a supply ratio (about 11 D at
1.2 V) because the transistor runs showed the four-input comparators moving
their trip by twice the common-mode error of v2. Each reviewer read only the
specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - OV1
     - x = +14.125 LSB from rst_n. The reset acts every other cycle, v2
       alternates near 8 D and 1 D with the register at +11, and in-band
       noise rises by 4 to 22 dB while the mean code stays right.
     - serious
     - The logic drives en_hi and en_lo from the register, and the reset is
       withheld on the side where the register sits at its end.
     - ``make lockup`` counts overrange resets in the 128 averaged cycles as
       a trap. Without the gating it reports 64 such resets at -15 LSB; with
       it none at any corner.
     - Fixed.
   * - OV2
     - The model of the plan had no overrange reset, so the model and the
       transistors would disagree after every acquisition.
     - serious
     - model/geoar_model.sv resets v2 like the circuit, with the trip
       measured per corner.
     - The lock-up bench, with tb/clip_levels.txt from the clip_levels and
       overrange benches.
     - Fixed.
   * - OV3
     - With the DAC delay of 0.25 T and a leak of 0.4%, tones reach 7.3 to
       7.5 D, so a trip at 7 D fires on a 15 LSB tone at 450 kHz, and at 6 D
       on -6 dBFS. A trip at 7 or 7.5 D also leaves two-cycle traps (for
       example +9.5 LSB from rst_n with the register between +7 and +11).
     - serious
     - The trip must lie between 8 and 15 D. The loop sweep with the gating
       shows no lock-up and no trap for trips from 8 to 16 D, DAC delays of
       0 to 0.25 T, leaks up to 0.4%, v1 swings of 57 and 100 LSB and v2
       swings of 18 and 30 D, and traps at 7.75 D.
     - overrange bench rows overrange_fire (at least 8 D) and
       overrange_hold (at most 15 D) at every corner.
     - Met with the extracted integrator: fires at 10.9, 9.6, 10.3 and 11.0
       D and holds up to 10.2, 9.3, 9.6 and 10.3 D at tt, ss_hot, ss_cold and
       ff_cold (.ci/run of 87ac1aa).
   * - OV4
     - At the trip only the two high gates of each four-input preamplifier
       conduct, so a common-mode error of v2 moves the trip by twice that
       error. v2 sits 39 mV below vcm at ss_cold and 23 mV above at ss_hot,
       which put a trip at refp - refn anywhere from 7.3 to 10 D.
     - serious
     - The trip is taken from a divider of the supply (0.55 vdd apart), well
       inside the 8 to 15 D window, and the comparator core is the
       quantizer's own preamplifier and StrongARM latch.
     - overrange bench at every corner, which runs the real integrator with
       its common-mode feedback and prints v2_cm_mv.
     - Met (OV3). The mismatch of the two cores is not run. Its sigma is
       about twice the 2.4 mV of an input pair, 0.1 D, against a margin of
       1 D at ss_hot.
   * - OV5
     - The budget of the plan counts neither the +15 LSB run, nor the
       overrange and clip-level benches, nor the 28 CPU-minutes that a
       whole-modulator run takes today.
     - minor
     - The configurations are signed off side by side in CI, and the time
       of every bench is printed. The clip-level and overrange benches at
       the four corners are run by ``make clip-levels`` and not in CI
       (apart from the overrange rows).
     - .ci/run, its bench times.
     - See the README for the measured CI time.
   * - OV6
     - rst_n is synchronous, so before the first clock edge the integrators
       are free, and an input present during the supply ramp could wind v1
       up to its rail.
     - minor
     - The benches hold rst_n low for 12 cycles after the supply ramp, and
       the integrators are held in reset from the first clock edge, nine
       cycles before the release. A system must likewise hold rst_n for at
       least two clock cycles.
     - modulator_dc (v1 at zero through the reset in every run).
     - Closed. The pin table of doc/datasheet.rst asks for rst_n low for at
       least two clock cycles after the supply is up.
   * - OV7
     - The lock-up bench and the logic bench must not rely on exact-integer,
       noiseless inputs, where the loop can find knife-edge orbits (v2
       cycling 5, -8, -6, 7 D at exactly -5.0 LSB with a trip of 8.5 D).
     - minor
     - The lock-up bench sweeps in 0.5 LSB steps. The logic bench drives the
       model loop with held inputs drawn at random from -15.5 to 15.5 LSB
       and with tones, and the model carries seeded noise from .noise.
     - ``make lockup``, logic_bench
     - Closed for both benches. The logic bench compares the logic with its
       reference on those inputs; lock-ups are counted by ``make lockup``.

4. Crossed corners
==================

Every block bench, the overrange bench and model_sndr were run once at four
crossings of the ranges that the locked corners leave out: ff at 1.08 V and
105 C with bcs passives, ss with bcs passives at -40 C, and ff with wcs
passives at 1.32 V at both temperature ends (``make crossed``, design notes
16, 23, 30 and 35). In the run of this tree every row is met there;
shift_match at ff_wcs_hot, which missed before ota_fc took 13 uA (2.37%),
is 1.17%. The lock-up bench with the smallest swings and trip found
there (57.5 LSB, 17.1 D, 8.1 D) finds no lock-up and no trap.

5. Review of the input common mode of ota_fc
============================================

ota_fc was given an input common mode of its own (cmi, about 0.8 V) with
pmos top-plate switches, and the reset of the second integrator now ties
both summing nodes to cmi and shorts v2p to v2n (design note 26). The change
was reviewed by reading and hand calculation by a reviewer who had only the
specification, the plan and a description of the change, with the netlists
and the logic. The reviewer found the reset complete in time at every corner
(the short clears v2 with a time constant of about 1.1 ns at ss and -40 C
against at least 10 ns), the release ahead of ph2d, the pmos switches with
0.35 V or more of overdrive down to ff at 1.08 V and 105 C, and cmi free of a
second stable state as first drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - RV1
     - The drawn cell was still the old circuit, so LVS against the new
       schematic fails and every extracted run simulates the old
       integrator.
     - fatal
     - Redraw the cell.
     - signoff/sc_integrator.toml (DRC, LVS, extracted shift at the four
       corners).
     - Fixed. DRC clean, LVS matched, and the extracted shift meets the row
       at the four corners (.ci/run of 87ac1aa).
   * - RV2
     - tt, 0.1 FS: the output common mode sat 17 mV above vcm, the
       four-input comparators' trips closed in by 0.1 to 0.45 D, v2 rang to
       7.9 D and one auto-reset fired.
     - serious
     - Make the output common mode right at every corner.
     - modulator_dc, and the common-mode error that the ota_fc bench prints.
     - Fixed by biasing the fold sources from tail fingers at the tail
       voltage (design note 27): no auto-reset at tt and the common mode
       within 8 mV of vcm at the four corners.
   * - RV3
     - ota_fc lost gain with its input cascode: 64.8 dB at ss_hot against
       66.6 dB before, which is 0.6% of shift error for a feedback factor
       of 0.09 against the 0.5% of the plan's budget.
     - serious
     - Restore an input cascode.
     - ota_fc at every corner, shift at ss_hot.
     - Not fixed. A cascode at the new common mode took the pair into
       triode at ss_cold and gave 1.8 dB at ss_hot (design note 26); the
       gain is 64.9 dB at ss_hot and the shift row is met there.
   * - RV4
     - At ss and -40 C the short of v2 opens about 0.2 ns before the ties of
       the summing nodes, and in that gap the amplifier integrates its
       offset onto v2, about 0.12 D per mV of offset after each overrange
       reset. The model assumes none.
     - minor
     - Open the ties before the short.
     - None. The nominal runs have no offset.
     - Open. It moves v2 in the first transfer after an overrange reset
       only, and no run with mismatch covers it.

6. Shift after a code of the same sign
======================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - SH1
     - ss_cold, drawn cell: -1 after -3 came out 5.9% short; the shift
       rails kept the last code.
     - serious
     - Rail short, 20 um top-plate switches, ota_fc at 13 uA so that
       the transfer settles in ph2: 1.52% (notes 31 and 34).
     - shift_after_same_sign, tb/shift_history.sp.
     - Closed.
