=================
GEOAR datasheet
=================

1. Description
==============

GEOAR is one channel of the I/Q baseband ADC of a direct-conversion
Bluetooth receiver on IHP SG13G2. It is a second-order delta-sigma modulator
clocked at 32 MHz with an oversampling ratio of 32 over a 500 kHz band. The
first integrator is active-RC around a two-stage Miller OTA, and the second
is switched-capacitor around a gain-boosted folded-cascode OTA. An 11-level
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

The block diagram is in the README. The analog blocks are hand-written
SPICE subcircuits (spice/), the logic is rtl/geoar_ctrl.sv, which runs in
ngspice through d_cosim, and the second integrator is drawn in Magic
(layout/sc_integrator.tcl).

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
       (16 LSB of 31.25 mV)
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
integrator is extracted from its layout and every other block is schematic.
Unless a row says otherwise, the figures below come from the `.ci/run` of
the tree named in the README (@CI@).

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
@TABLE@

The SNDR of the model against input level at the worst corner (ss_hot) is
shown below. The peak is 80.4 dB at -0.5 dBFS, and at 0 dBFS, beyond the
stable range of 15 LSB, the loop overloads and resets (model, `make
sndr-sweep CORNER=ss_hot` on the parameters of a `signoff sim signoff/geoar.toml
model_sndr` run of this tree, recorded in doc/results/sndr_sweep_ss_hot.csv).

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
(geoar/params.py). The noise figures are estimates from .noise, because the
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
     - 72.5
     - 66.6
     - 77.3
     - 75.8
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
     - 1.0029
     - 0.9956
     - 1.0006
     - 1.0061
     - tb/shift.sp, E
   * - v1 swing (LSB), v2 swing (D)
     - 78.9, 19.6
     - 86.0, 17.4
     - 86.0, 17.8
     - 70.1, 21.8
     - tb/model_swing.sp, S
   * - input noise in band (uV rms)
     - 24.5
     - 29.8
     - 22.2
     - 19.9
     - tb/model_noise.sp, S
   * - ota_fc noise on v2 (uV rms)
     - 848
     - 1025
     - 831
     - 762
     - tb/model_noise.sp, S

4. Test mode and the tester
===========================

With tm high the logic holds the shift at zero and both DACs at mid code,
holds both integrators in reset and brings out the raw thermometer code on
therm[9:0], and test_mux connects tp and tn to the quantizer input in place
of v2. The tester (geoar/tester.py) steps tp and tn differentially about vcm,
first in coarse steps and then in 0.5 mV steps around each transition, and
recovers the ten thresholds. In the test_mode bench each recovered
threshold lies within @TM@ mV of a fine differential ramp of the lone
comparator at tt (E), against 2 mV. The tester's own tests include a
comparator with a known offset and a garbled capture, which must fail.

The threshold errors of the quantizer before trim over 30 fixed-seed
mismatch samples at tt are shown below (schematic with wire loads,
doc/results/threshold_errors.csv). Their RMS over the ten thresholds,
averaged over the samples, is @SIGMA@ mV against 6 mV.

.. image:: threshold_errors.png

5. Layout of the second integrator
==================================

The second integrator (sc_integrator with ota_fc, sc_cmfb and the shift
array) is drawn by layout/sc_integrator.tcl with the kit's device
generators. Cs, Cf and the 32 shift units of both sides form one
common-centroid array of unit cap_cmim with a ring of dummies, the ota_fc
input pair is common-centroid, its current sources are interdigitated and
the two halves are mirrored. The cell measures @AREA@ um2, has no DRC
violation in the kit's KLayout deck and matches its schematic in LVS. Its
extracted netlist (capacitance only) replaces the schematic in every bench
that holds the block.

.. image:: sc_integrator_layout.png

6. Control logic
================

rtl/geoar_ctrl.sv has a self-checking Verilator bench (tb/geoar_ctrl_tb.sv)
that compares every output on every cycle with a reference written from the
thermometer code and the register equations, over every entry of Table 4.1
at every register position, every auto-reset path with its blanking and
restart, test mode, single bubbles, seeded random codes and the model loop
with held inputs and tones: @LOGIC@. The reset test in Icarus finds no
unknown output after the release. Through the stock OpenROAD flow at 31.25
ns with a 5% derate, the routed logic (716 cells) has a worst setup slack of
@SETUP@ ns at the slow corner and a worst hold slack of @HOLD@ ns at the fast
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
@MARGINS@

Rows not met stand in signoff/pending with their reason.
