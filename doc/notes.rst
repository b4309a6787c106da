=====================
GEOAR design notes
=====================

Each design failure met during the work is kept here with its cause and fix.

1. Restart after a swing
========================

The first version of rtl/geoar_ctrl.sv restarted the range register on the
side of the last saturated code after every auto-reset, as the plan read. The
lock-up bench (``make lockup``, tb/lockup_tb.sv around the ideal loop of
model/geoar_model.sv) then found 34 of 368 cases locked up. In each of them
the input came back to mid-range while the register restarted at +11 or -11.
The second-order loop rang for more than the 16 blanked cycles, the ringing
crossed from -5 to +5 two cycles apart, the detector fired on the swing and
restarted the register at +-11 once more, so the cycle repeated every 18
cycles.

A swing is not a one-sided overload, so the register now restarts at +1 after
a swing and at +11 or -11 only after four saturated cycles on one side. The
same bench then reports no lock-up in 368 cases.

2. Reset of the first integrator
================================

With reset switches only across the integrating capacitors, the reset
operating point of ct_integrator latched with both outputs near 0.15 V and the
input pair of ota_miller starved, because the amplifier input followed its
own output. At ss_hot the loop needed about four cycles to recover after the
release. Switches from each summing node to vcm, three times stronger than the
reset switches, now hold the input common mode in reset, and the first cycle
after the release is clean at all four corners (ota_miller_loop transient).

3. Comparator kickback
======================

The four-input StrongARM with its 5 um2 input quad on the clocked tail kicked
the input gates by 20 to 80 mV at each decision, unequally on the ladder taps
and on v2. In the first quantizer_offset runs three thresholds at each end
were never found and the middle ones were off by up to 40 mV. The quad is now
a static preamplifier with rppd loads (gain about 3.8 at 21 uA) in front of a
two-input StrongARM, which cut the kick to about 2 mV. The ten preamplifiers
add about 0.21 mA.

4. Hysteresis of the SR latch
=============================

Wired in the usual way, the output SR latch loaded the StrongARM outputs
differently for each stored bit and gave the comparator 14 mV of hysteresis.
The StrongARM outputs now drive the bottom device of each NAND stack, whose
source and drain both sit at vss during reset. A ramp in 2 mV steps up and
down then shows no hysteresis, and 0.1 mV steps show about 0.3 mV.

5. Charge injection at the summing nodes of sc_integrator
=========================================================

Switch charge moved the input common mode of ota_fc by about 0.13 V between
the phases. Through the gate capacitance of the current sinks it became a
100 mV jump of the output common mode in ph1, and the shift error at tt was
2.5%. A half-size dummy switch on each summing node brought it to 1.0%.

6. Gain of ota_fc and the quantizer load
========================================

The plain folded cascode gave 51 to 58 dB over the corners against the floor
of 55 dB, so its output cascodes are gain-boosted (67 dB at tt, 63 dB at
ss_hot). The quantizer and test mux load v2 with about 0.5 pF a side rather
than the 0.2 pF of the plan, which pulled the crossover from 88 to 55 MHz, so
ota_fc now takes about 0.9 mA against the 0.8 mA of the budget.

7. Time of the whole-modulator run
==================================

A run of geoar_core over 163 cycles, with about 650 MOSFETs and 600 rppd
segments, is held back by the cost of a PSP103 evaluation (6.5 us here) and by
about 940 Newton iterations a cycle around the clock edges. The first three
attempts were made at tt on dc_input = 0.8.

* Gear integration at reltol 1e-3 with the sparse solver: about 15 s a cycle
  over a run of 10 cycles, so about 40 minutes for the whole run.
* Gear at reltol 5e-3 with KLU: the whole run in 24 minutes, mean code
  12.734 LSB.
* Trapezoidal integration at reltol 5e-3 with KLU: 5.3 s a cycle over 18
  cycles with the same codes, but the whole run stopped at cycle 84 with
  'timestep too small' in the preamplifier of one comparator.

A fourth attempt found that ngspice lowers trtol from 7 to 1 for the whole
circuit once an XSPICE device is present, which multiplies the time points at
every clock edge. With `set xtrtol=3` in the control section, gear at reltol
5e-3 and KLU, the 163 cycles at tt ran in 16.5 minutes (about 18 minutes with
eight runs side by side) with the same mean code. In the first full sign-off
run with it, however, the middle test-mode run at tt, two of the three ff_cold
runs and all three ss_cold runs stopped with 'timestep too small' after
singular-matrix warnings at comparator and ladder nodes. At xtrtol=7 even the
first 95 ns failed. The benches therefore keep ngspice's trtol of 1 and take
about 24 minutes a run.

The aim of 10 minutes for 160 cycles is not met and stays in signoff/pending.

8. Test-mode staircase
======================

The first test_mode run used the coarse staircase of 10 mV steps and then
0.5 mV steps across every bracket with 1 mV of margin, 317 cycles in all. A
middle staircase of 2 mV steps now narrows each bracket first, which makes
187 cycles. The margin beyond each fine bracket stays, because a threshold
within 0.25 mV of a bracket end was once decided differently from the coarse
run.

9. First look at the corners
============================

The first whole sign-off run (typical work only, no corner work yet) met the
DC rows at ss_hot as well as at tt. At ff_cold the run at -0.7 of full scale
reset nine times and missed the mean code by 1.93 LSB, and the other ff_cold
runs and all ss_cold runs stopped with 'timestep too small'. The shift match
missed at ss_hot (2.45%) and ss_cold (4.67%). These stay in signoff/pending
for the corner work, with the causes seen so far in the block runs: ph2d
rising 4.1 to 4.4 ns after T/2 at ss, the bias falling to 6.2 uA at ss_cold,
and a test mux of 5 kOhm at ss_cold in front of 0.5 pF of comparator inputs.
