=====================
GEOAR design review
=====================

The plan was reviewed against the specification before any circuit was
designed, by reading, hand calculation and small behavioural loop models. No
circuit was simulated in that review. Nine faults were found and the plan was
fixed for each. The table below keeps them with the test or run that covers
each fault now, and its status in this tree.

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
     - Closed at typical: 0 lock-ups in 368 cases (``make lockup``). The
       restart after a swing was added after the lock-up bench found 34
       (design note 1).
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
     - Open. The shift bench gives 2.37% at ss_hot and 4.67% at ss_cold
       (schematic), so shift_match stands in signoff/pending.
   * - DR5
     - Cs connected to v1 in ph1 pulls the first integrator and leaks 1.0 to
       2.7% a cycle, which moves the mean code beyond the model agreement.
     - serious
     - Cs halved, an ota_miller output stage sized for the kick. The leak is
       measured and given to the model.
     - ota_miller_loop prints leak_pct from a ct_integrator transient with Cs
       clocked. modulator_dc against the model at -0.7 and 0.8 FS.
     - Leak measured. The model comparison is pending.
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
     - Printed at every corner. Not a locked row.
   * - DR8
     - At 105 C the thermal noise alone leaves 74.7 dB at -6 dBFS, and flicker
       noise was not budgeted.
     - minor
     - Target of about 74 dB at ss and 105 C, ota_miller input and load
       devices of about 100 um2.
     - .noise of ct_integrator at ss_hot integrated over the band, model_sndr
       at ss_hot.
     - Pending. No noise bench is built yet.
   * - DR9
     - A 307 kOhm rppd unit has a distributed delay of about 2.9 ns that a
       lumped resistor hides, so the DAC acts 0.16 to 0.23 T late.
     - minor
     - Each unit is written as eight series segments. The delay is measured
       and given to the model.
     - tb/rdac_step.sp prints dac_delay_ns and delay_t. The model with the
       measured delay is pending.
     - Delay measured. The model is pending.
