=================
GEOAR datasheet
=================

1. Description
==============

GEOAR is one channel of the I/Q baseband ADC of a direct-conversion
Bluetooth receiver on IHP SG13G2. It is a second-order delta-sigma modulator
clocked at 32 MHz with an oversampling ratio of 32 over a 500 kHz band. The
first integrator is active-RC around a two-stage Miller OTA, and the second
is switched-capacitor around a gain-boosted folded-cascode OTA, which takes
its input common mode (about 0.8 V) from a replica of its own input stage,
so that its nmos input pair keeps its tail saturated down to 1.08 V at
-40 C. An 11-level
quantizer of ten StrongARM comparators emulates a 33-level one by
auto-ranging: the second integrator subtracts a window shift through its
shift array, and the control logic adds the same shift back into the code
through a range register of 12 positions of 2 LSB. The method follows the
thesis "Hybrid continuous-discrete-time multi-bit delta-sigma A/D converters
with auto-ranging algorithm", Chapters 4 and 6.

The loop, in LSB of the 33-level code y for v1 and in quantizer steps D for
v2, is

::

    v1(n+1) = v1(n) + k1 (x(n) - y(n-1))
    v2(n+1) = v2(n) + k2 v1(n+1) - k3 p(n),     p(n) = y(n) + c(n)

with k1 = k2 = 1 and k3 = 2, so one register position moves v2 by 2 D and
the code by 2 LSB. The shift request c(n) follows Table 4.1 of the thesis
with its saturation override. An auto-reset fires on four saturated cycles
or a full-scale swing, holds both integrators for two cycles and restarts
the register on the side that overloaded. The detector is blanked for 64
cycles after every release, and an overrange reset bounds v2 near 11 D so
that every held input within 15 LSB is acquired.

The signal path of one channel is shown below. The analog blocks are
hand-written SPICE subcircuits (spice/), the logic is rtl/geoar_ctrl.sv,
which runs in ngspice through d_cosim, and the second integrator is drawn in
Magic (layout/sc_integrator.tcl).

::

              +---------------+     +-----------------+     +----------+     +-----------+
   inp,inn -->| ct_integrator |-v1->|  sc_integrator  |-v2->| test_mux |--q->| quantizer |--th[9:0]--+
              | ota_miller    |     |  ota_fc, sc_cmfb|     +----------+     | ladder,   |           |
              +---------------+     |  shift array    |        ^  tp,tn    | 10 comp.  |           |
                      ^             +-----------------+        |  tm       +-----------+           |
                      |                 ^ p[31:0]                                                    |
                 +--------+             |                    +------------------------------------+  |
                 |  rdac  |<--y[31:0]---+--------------------|  geoar_ctrl (SystemVerilog,        |<-+
                 +--------+                                  |  d_cosim): debubble, encode,       |
                                                             |  range register, Table 4.1 shift,  |
     clk --> clockgen --> ph1, ph2, ph1d, ph2d, clkc, clkl   |  auto-reset, test mode             |--> dout[5:0]
     bias --> ib_mil, ib_fc                                  +------------------------------------+--> therm[9:0]
     q --> overrange (two comparator cores) --rst2--> reset of sc_integrator, enabled by en_hi, en_lo


2. Pins
=======

The IP has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input about vcm, full scale 0.5 V differential peak
       (16 LSB of 31.25 mV), into 10 kOhm rppd a side at the virtual ground
       of the first integrator, so the gain is 10 kOhm / (10 kOhm + source)
   * - refp, refn, vcm
     - input
     - references vcm + 0.24 V, vcm - 0.24 V and vdd/2, not counted in power
   * - clk
     - input
     - 32 MHz clock, not counted in power
   * - rst_n
     - input
     - synchronous reset of the logic, low for at least two clock cycles
       after the supply is up
   * - tm
     - input
     - production test mode
   * - tp, tn
     - input
     - test pin pair, driven differentially about vcm in test mode
   * - dout[5:0]
     - output
     - 33-level code, offset binary 0 to 32
   * - therm[9:0]
     - output
     - raw comparator code in test mode, zero otherwise

3. Electrical characteristics
=============================

The locked corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 105 C), ss_cold
(ss, 1.08 V, -40 C) and ff_cold (ff, 1.32 V, -40 C). Each figure is marked M
for the real-number model with parameters from block runs at the same
corner, S for schematics, and E for a simulation in which the second
integrator is extracted from its layout (Magic's extraction, with the
fingers that are the same device written once with m, design note 33) and
every other block is schematic. The figures in the table below come from
the `.ci/run` of 87ac1aa on a clean clone, with the input driven from 50
Ohm a side and refp, refn and vcm from 5 Ohm. An empty cell is a corner at
which the row is not run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - mean code error at -0.7, 0.1, 0.8 FS (LSB)
     - 0.5
     - 0.059, 0.002, 0.066 E
     - 0.059, 0.014, 0.058 E
     - 0.036, 0.006, 0.034 E
     - 0.059, 0.006, 0.081 E
   * - auto-resets in those runs
     - 0
     - 0, 0, 0 E
     - 0, 0, 0 E
     - 0, 0, 0 E
     - 0, 0, 0 E
   * - mean code error at +15 LSB (LSB), auto-resets
     - 0.5, 0
     - 0.078, 0 E
     -
     -
     -
   * - model against transistors at -0.7, 0.1, 0.8 FS (LSB)
     - 0.25
     - 0.023, 0.008, 0.023 M/E
     - 0.047, 0.000, 0.062 M/E
     - 0.039, 0.000, 0.047 M/E
     - 0.023, 0.008, 0.000 M/E
   * - SNDR, 100 kHz at -6 dBFS, 500 kHz band (dB)
     - 68
     - 77.1 M
     - 75.3 M
     - 77.6 M
     - 78.7 M
   * - shift match, steps from mid code (%)
     - 2
     - 0.53 E
     - 1.38 E
     - 0.78 E
     - 0.92 E
   * - shift match, one-position step after a three-position step of the same sign (%)
     - 2
     - 0.29 E
     - 1.13 E
     - 1.52 E
     - 0.08 E
   * - shift match with mismatch, mean + 3 sigma of 10 seeds (%)
     - 2
     - 0.89 E
     -
     -
     -
   * - ota_fc DC gain (dB)
     - 55
     - 68.5 S
     - 62.7 S
     - 71.9 S
     - 72.4 S
   * - ota_fc phase margin, common mode (deg)
     - 60, 45
     - 82.2, 92.7 S
     - 77.8, 91.0 S
     - 78.0, 87.1 S
     - 78.5, 93.8 S
   * - ota_miller phase margin, common mode (deg)
     - 60, 45
     - 76.3, 67.6 S
     - 79.5, 58.2 S
     - 81.2, 68.7 S
     - 72.5, 64.2 S
   * - threshold error sigma, 30 seeds (mV)
     - 6
     - 4.40 S
     -
     -
     -
   * - test-mode thresholds against fine ramps (mV)
     - 2
     - 1.0 E
     -
     -
     -
   * - power at 1.2 V and 27 C (mW)
     - 3.5
     - 2.81 E
     -
     -
     -
   * - bias start-up (us)
     - 10
     - 0.17 S
     - 0.22 S
     - 0.20 S
     - 0.13 S
   * - v1 held in reset, worst of three inputs (mV)
     - 16
     - 2.1 S
     - 4.1 S
     - 5.9 S
     - 1.1 S
   * - overrange reset fires, holds (D)
     - 8 min, 15 max
     - 10.9, 10.2 E
     - 9.6, 9.3 E
     - 10.3, 9.6 E
     - 11.0, 10.3 E
   * - overrange reset ends before ph2d (ns)
     - 0
     - 1.36 E
     - 1.64 E
     - 1.89 E
     - 1.14 E
   * - comparator decision at 10 mV, stretch (ns)
     - 2
     -
     - 0.94 S
     -
     -
   * - SNDR, stretch (dB)
     - 80
     - 77.1 M, missed
     - 75.3 M, missed
     - 77.6 M, missed
     - 78.7 M, missed

The SNDR of the model against input level at the worst corner (ss_hot) is
shown below. The peak is 80.4 dB at -0.5 dBFS, and at 0 dBFS, beyond the
stable range of 15 LSB, the loop overloads and resets (model, `make
sndr-sweep CORNER=ss_hot` on the parameters that model_sndr measured at
ss_hot in the `.ci/run` of fc948db, recorded in
doc/results/sndr_sweep_ss_hot.csv).

.. image:: sndr_vs_level.png

The output spectrum of the model at -6 dBFS and ss_hot is shown below. The
noise floor in the band is set by the thermal noise of the input resistors,
the resistor DAC and ota_miller, about 30 uV in the band at ss_hot from
.noise.

.. image:: spectrum.png

The mean code on transistors and on the model at the three DC inputs of
the specification and at +15 LSB is shown below, as the difference from the
ideal code (doc/results/dc_transfer.csv).

.. image:: dc_transfer.png

The model takes these parameters from block runs at each corner
(geoar/params.py, model_sndr in the same `.ci/run`). The noise figures are estimates from .noise, because the
devices are silent in a transient. The decision noise of the clocked
comparators is not in them, because .noise cannot see a latch.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - ota_miller DC gain (dB)
     - 55.6
     - 52.9
     - 56.3
     - 58.1
     - tb/ota_miller.sp, S
   * - ota_fc DC gain (dB)
     - 68.5
     - 62.7
     - 71.9
     - 72.4
     - tb/ota_fc.sp, S
   * - first-integrator leak (% a cycle)
     - 0.20
     - 0.22
     - 0.16
     - 0.20
     - tb/ota_miller_loop.sp, S
   * - resistor DAC delay (T)
     - 0.172
     - 0.208
     - 0.202
     - 0.142
     - tb/rdac_step.sp, S
   * - shift ratio, mean of six steps
     - 1.0024
     - 0.9973
     - 0.9941
     - 1.0043
     - tb/shift.sp, E
   * - v1 swing (LSB), v2 swing (D)
     - 78.9, 19.4
     - 86.0, 17.0
     - 86.0, 17.5
     - 70.1, 21.7
     - tb/model_swing.sp, S
   * - input noise in band (uV rms)
     - 24.5
     - 29.8
     - 22.2
     - 19.9
     - tb/model_noise.sp, S
   * - ota_fc noise on v2 (uV rms)
     - 1049
     - 1351
     - 874
     - 874
     - tb/model_noise.sp, S

4. Test mode and the tester
===========================

With tm high the logic holds the shift at zero and both DACs at mid code,
holds both integrators in reset and brings out the raw thermometer code on
therm[9:0], and test_mux connects tp and tn to the quantizer input in place
of v2. The tester (geoar/tester.py) steps tp and tn differentially about vcm,
first in coarse steps and then in 0.5 mV steps around each transition, and
recovers the ten thresholds. In the test_mode bench each recovered
threshold lies within 1.0 mV of a fine differential ramp of the lone
comparator at tt (E), against 2 mV. The tester's own tests include a
comparator with a known offset and a garbled capture, which must fail.

The threshold errors of the quantizer before trim over 30 fixed-seed
mismatch samples at tt are shown below (schematic with wire loads,
doc/results/threshold_errors.csv). Their RMS over the ten thresholds,
averaged over the samples, is 4.40 mV against 6 mV.

.. image:: threshold_errors.png

5. Layout of the second integrator
==================================

The second integrator (sc_integrator with ota_fc, sc_cmfb and the shift
array) is drawn by layout/sc_integrator.tcl with the kit's device
generators. Cs, Cf and the 32 shift units of both sides form one
common-centroid array of unit cap_cmim with a ring of dummies, the ota_fc
input pair is common-centroid, its current sources are interdigitated and
the two halves are mirrored. Every shift unit's bottom-plate track runs the
full height of its column, so that the parasitic between a unit's wiring
and its top plate is alike for every unit (0.36 to 0.46 fF), and the clock
links are spread to keep the load on ph2 and ph2b low (design note 29). The
shift rails are shorted at the end of ph2 (design note 31). The cell measures
30771 um2, has no DRC
violation in the kit's KLayout deck and matches its schematic in LVS. Its
extracted netlist (capacitance only, with identical fingers merged into one
device with m by geoar/merge_fingers.py) replaces the schematic in every
bench that holds the block.

.. image:: sc_integrator_layout.png

6. Control logic
================

rtl/geoar_ctrl.sv has a self-checking Verilator bench (tb/geoar_ctrl_tb.sv)
that compares every output on every cycle with a reference written from the
thermometer code and the register equations, over every entry of Table 4.1
at every register position, every auto-reset path with its blanking and
restart, test mode, single bubbles, seeded random codes and the model loop
with held inputs and tones: no mismatch in 14605 cycles of nine sequences. The reset test in Icarus finds no
unknown output after the release. Through the stock OpenROAD flow at 31.25
ns with a 5% derate, the routed logic (716 cells) has a worst setup slack of
0.139 ns at the slow corner and a worst hold slack of 0.168 ns at the fast
corner, with no routing, antenna or DRC violation. The KLayout deck's
density and fill-coverage rules are left to the chip's fill and are not
counted.

7. Design margins
=================

The margins of every binding row at its worst corner are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 14 16

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Margin
   * - dc_code, mean code error (LSB)
     - 0.5
     - 0.081 E
     - ff_cold
     - 0.42
   * - dc_resets, auto-resets
     - 0
     - 0 E
     - all
     - met
   * - model_agreement (LSB)
     - 0.25
     - 0.062 M/E
     - ss_hot
     - 0.19
   * - shift_match (%)
     - 2
     - 1.38 E
     - ss_hot
     - 0.62
   * - sc_ota_gain (dB)
     - 55
     - 62.7 S
     - ss_hot
     - 7.7
   * - threshold_sigma (mV)
     - 6
     - 4.40 S
     - tt
     - 1.60
   * - test_mode_thresholds (mV)
     - 2
     - 1.0 E
     - tt
     - 1.0
   * - sndr (dB)
     - 68
     - 75.3 M
     - ss_hot
     - 7.3
   * - power (mW)
     - 3.5
     - 2.81 E
     - tt
     - 0.69
   * - ota_miller_pm, ota_miller_cm_pm (deg)
     - 60, 45
     - 72.5, 58.2 S
     - ff_cold, ss_hot
     - 12.5, 13.2
   * - ota_fc_pm, ota_fc_cm_pm (deg)
     - 60, 45
     - 77.8, 87.1 S
     - ss_hot, ss_cold
     - 17.8, 42.1
   * - bias_startup (us)
     - 10
     - 0.22 S
     - ss_hot
     - 9.8
   * - logic_setup, logic_hold (ns)
     - 0
     - 0.139, 0.168
     - slow, fast
     - 0.139, 0.168
   * - logic_bench, logic_reset, logic_route
     - 0
     - 0, 0, 0
     -
     - met
   * - shift_match_mismatch (%)
     - 2
     - 0.89 E
     - tt
     - 1.11
   * - shift_after_same_sign (%)
     - 2
     - 1.52 E
     - ss_cold
     - 0.48
   * - dc_code_full_scale (LSB)
     - 0.5
     - 0.078 E
     - tt
     - 0.42
   * - overrange_fire, overrange_hold (D)
     - 8 min, 15 max
     - 9.63, 10.30 E
     - ss_hot, ff_cold
     - 1.63, 4.70
   * - overrange_margin (ns)
     - 0
     - 1.14 E
     - ff_cold
     - 1.14
   * - reset_offset (mV)
     - 16
     - 5.87 S
     - ss_cold
     - 10.1

Rows not met stand in signoff/pending with their reason.
