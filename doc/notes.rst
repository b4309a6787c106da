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
release. Switches from each summing node to vcm, at least as strong as the
reset switches (design note 15), now hold the input common mode in reset,
and the first cycle after the release is clean at all four corners
(ota_miller_loop transient).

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

10. Operating point of the whole modulator at the cold corners
===============================================================

The whole-modulator decks started from a DC operating point at full supply.
At ss_cold every DC input and at ff_cold 0.8 of full scale failed it: dynamic
and true gmin stepping and source stepping gave up with singular matrices at
ladder taps, at vbp of ota_fc and in a comparator preamplifier, the rppd
models warned of voltages beyond vmax while Newton wandered, and the
transient fallback ended with 'timestep too small'. The circuit has no
floating node. The failures come from the many stable states of the latches,
the bias loop and the switched-capacitor nodes, which the stepping methods
cannot find from an arbitrary guess at 1.08 V and -40 C.

The supply, references, inputs and clock of every whole-modulator deck now
rise from zero in 50 ns (tb/geoar_core_bench.inc), so the operating point at
time zero is the trivial one with everything off, and rst_n is released 12.25
cycles later, after the bias has started (about 7 cycles at ss_cold). An
earlier trial of a ramp under uic stopped at 10 ns with a singular matrix at
the first integrator's summing node because the input sources sat at full
value while the supply was still at zero. With the inputs ramped as well, the
ss_cold runs at -0.7, 0.1 and 0.8 of full scale converted with errors of
0.028, 0.014 and 0.034 LSB and no auto-reset (schematic, `signoff sim
signoff/geoar.toml modulator_dc --corner ss_cold`). The start costs 9 cycles
of the 175 simulated.

11. Windup of the second integrator
====================================

At ff_cold and -0.7 of full scale the transistor loop ran an 18-cycle limit
cycle with v2 at up to 21 D and an auto-reset every period. The clip_levels
bench (open loop, both DACs at mid code) shows that ota_fc swings to 18 D at
ss_cold, 20 D at tt and 22 D at ff_cold, while the lock-up bench had assumed
8.3 D. With the measured swings the ideal loop of the lock-up bench locks up
in 57 of 368 cases, and in 29 with the detector blanked for 64 cycles.

The mechanism is a large limit cycle of the second-order loop. Once v2 is far
outside the quantizer window the quantization error is several LSB, the
register swings between its end and mid-range with three-position shifts,
and v1 and v2 ring around the input. An auto-reset restarts the loop in the
same state, so the cycle repeats for a held input. A hard bound on v2 between
6 and 9 D removes every lock-up, 9.5 D and above does not, and which inputs
lock up depends on the swing in no regular way. A passive clamp on the output
cannot make such a bound: a diode or follower that holds the slewing current
of ota_fc at 8 D conducts far too much at the 6 D that a three-position shift
reaches.

The bound is an overrange reset (spice/overrange.sp). Two comparator cores,
clocked with the quantizer, compare the quantizer input with taps of their
own and close the reset switches of the second integrator from their decision
to the end of phase 1, so v2 starts the next transfer from zero. The detector
is also blanked for 64 cycles after every release.

The first version reset v2 beyond 7 D on both sides. A review of the plan
found that it traps the loop just below full scale (at +14.125 LSB the reset
acts every other cycle with the register at +11 and the mean code right), and
that tones reach 7.5 D once the DAC is late. The logic now withholds the
reset on the side where the register sits at its end (en_hi, en_lo), and the
lock-up bench counts any overrange reset in the averaged cycles as a trap.
With the gating, a Python copy of the loop (not committed) finds neither
lock-up nor trap for trips from 8 to 16 D, DAC delays of 0 to 0.25 T, leaks
up to 0.4% and swings of v1 from 57 to 100 LSB and of v2 from 18 to 30 D,
and traps at 7.75 D.

The second version tripped at refp - refn, 8 D. The overrange bench then
gave 7.3 D at ss_hot and 9.8 to 10 D at ss_cold, because at the trip only the
two high gates of each four-input preamplifier conduct and the common mode
of v2 sits 23 mV above vcm at ss_hot and 39 mV below at ss_cold, which moves
the trip by twice as much. The taps now divide the supply (0.55 vdd apart),
which puts the trip at 9.0 to 9.2 D at ss_hot, 10.0 to 10.3 D at tt, 11.5
to 11.8 D at ss_cold and 11.1 to 11.4 D at ff_cold (schematic, `signoff sim
signoff/geoar.toml overrange`), all inside the window of 8 to 15 D. The
reset lets go 2.1 to 3.4 ns before ph2d rises.

On transistors, with the trip at 8 D and before the gating, ff_cold at -0.7
of full scale acquired within eight cycles after the release (the reset
acted three times) with an error of 0.059 LSB and no auto-reset, and tt at
+15 LSB gave an error of 0.086 LSB with no auto-reset (`signoff sim` of
modulator_dc). The final circuit is judged by the sign-off run.

12. Floating nodes at -40 C
===========================

With the overrange reset in place, whole-modulator runs at ff_cold stopped
with 'timestep too small' exactly at a clock edge, at a different cycle in
each run (9, 31, 42, 48, 55 and 107 cycles in six runs), with singular-matrix
warnings at ladder taps, at resistor DAC nodes and at the internal node of an
rppd in clockgen. Three of four runs at reltol 5e-3 stopped, and so did runs
at reltol 1e-3 and 2e-3, with the sparse solver, with itl4=100, with clock
edges of 0.3 ns and with gmin=1e-10. An ff_cold run that stopped at cycle 9
did so every time, which made a short reproduction.

The cause is a set of nodes with no DC path during part of the cycle: the
summing nodes, the bottom plates of Cs, the top plates and the nodes of the
switched-capacitor common-mode feedback of the second integrator. In a chip
junction leakage holds them, but at -40 C the kit's junctions leak less than
a femtoampere, so the Jacobian is nearly singular when a clock edge moves
every other node at once. 10 GOhm from those ten nodes to ground let the
reproduction run through, and so did `.options rshunt=1e10` (rshunt=1e12 was
not enough). The whole-modulator decks now carry rshunt=1e10, 0.1 nS from
every node to ground. The 60 pA that it draws from a summing node at 0.6 V
moves v2 by about 20 uV a cycle, against a quantizer step of 60 mV, and the
same on both sides.

13. Shift match at the corners
==============================

The shift bench reads v2 at the comparator instant, after a cycle whose
code moves the shift by one to three positions. The first sign-off run on
the extracted integrator gave 2.06% at tt, 4.31% at ss_hot, 2.58% at
ss_cold and 1.35% at ff_cold. Runs of the bench with extra probes at ss_hot
(schematic) split the error into its parts.

* With an ideal amplifier in place of ota_fc the error was 0.1%, so the
  capacitor network, the switches and the clocks are right.
* v2 still moved by 4 mV in phase 1 after the transfer, and the summing
  node held 0.74 mV at the end of phase 2 against the 0.26 mV that the DC
  gain explains. The top plates throw that residue away in phase 1, which
  costs 1.6% of a three-position step. The transfer does not settle.
* Without the quantizer on v2 the error fell from about 2% to 1%. The ten
  comparator inputs behind the test mux are the largest load of ota_fc.
* More DC gain alone (longer booster devices) changed nothing, and 1.5
  times the current of ota_fc made it worse, because the fold and output
  devices lose their saturation margin at 1.08 V.
* The extracted cell adds about 2% of its own. Each Cf unit carries
  0.56 fF of wiring between its plates against 0.44 fF for a shift unit,
  and the top plates couple 1.65 fF (p side) and 0.66 fF (n side) to v2,
  which act as extra feedback capacitance in phase 2.

Three changes came out of it. ph2d now rises 1.8 ns after the falling clock
edge at ff_cold and 3.3 to 3.5 ns at ss (4.6 to 4.9 ns before), which is
still 0.3 ns after the latest code from the register. The loop path of the
test mux is twice as wide (1.3 kOhm at ss_cold against 3.2 kOhm, both at
vcm). The nmos cascode boosters of ota_fc run at four times their current,
and the booster reference is raised (xrefb half as wide) to give the
current sinks more headroom, which sat at 0.14 V against a saturation
voltage of 0.17 V at ss_hot. Neither the new reference nor the new sink
voltage was printed. On the extracted cell the first two changes gave 1.21% at tt, 0.62% at ff_cold, 2.25% at ss_cold and
3.28% at ss_hot, and all three give 1.00%, 0.62%, 1.64% and 2.55%
(`signoff sim signoff/geoar.toml shift --samples 0`, one corner each). ss_hot
still misses. What is left there is the settling into the quantizer load and
about 1% from the coupling of the layout to v2, which needs the Cf wiring
and the top-plate straps redrawn.

The shift bench at ss_cold also showed why that corner is fragile. On the
schematic the tail node of ota_fc falls to zero once the bias has settled,
because the input pair needs more gate voltage than the 0.54 V of vcm at
ss, 1.08 V and -40 C. The pair then runs without a defined tail current and
the output common mode swings by up to 0.45 V. The extracted cell happened to
do better. The cure is an input common mode of its own for ota_fc, about
0.8 V, with pmos top-plate switches, because nmos switches cannot pass it.
That change came later (design notes 26 and 27).

The bench itself started from a DC operating point that converged only by
ngspice's transient fallback, with the common-mode feedback node set by
.ic. It now ramps its supply and references from zero like the
whole-modulator decks, with rshunt=1e10 for the floating switched-capacitor
nodes, and holds the integrator in reset for seven cycles, because the bias
takes about 200 ns to settle at ss_cold and steps measured before that were
up to 12% off. It runs at reltol=1e-3, which moved the figure at tt by
0.02% against 1e-4 and halves its time.

The first mismatch run of the bench (10 samples at tt) gave errors up to
19.5%, because the offset of ota_fc and of the switch charge moves v2 by the
same amount in every cycle, up to 22 mV, and the integrator of the bench is
open. The bench now measures that drift in the mid-code cycle after each pair
of steps and takes it out of both steps. The samples then give 0.96 to 2.08%
and a mean plus three sigma of 2.85%, and the nominal figure moved to 1.37%
at tt and 2.63% at ss_hot (`signoff sim signoff/geoar.toml shift --samples
10`). The mismatch row shift_match_mismatch stands in signoff/pending.

14. Time of the sign-off run
============================

The last CI run took 91 minutes for the models configuration, for about 565
minutes of CPU. test_mode (43 minutes, three simulations in a row) and the
long modulator_dc runs set the wall time, and the shift mismatch row and the
drawn integrator's configuration add about 90 minutes of CPU. Three changes
spread or cut the work without touching a row or a corner.

* test_mode splits each of its coarse, middle and fine staircases into three
  parts, each with its own warm-up, and runs them side by side. The
  comparators hold no state from cycle to cycle in test mode, so the parts
  give the same codes.
* The overrange staircase climbs 0.75 D a cycle over 24 cycles each way
  instead of 0.37 D over 42, and the release comes after 8.25 cycles, which
  is 59 cycles instead of 99. The trip is still read to within 0.75 D, far
  inside the window of 8 to 15 D.
* The shift bench runs at reltol=1e-3 (design note 13).

The .ci/run of this tree then took 95 minutes in all, 94 of them for the
models configuration (600 CPU-minutes), with test_mode at 20 minutes wall
against 43. The 13 whole-modulator runs (407 CPU-minutes, up to 39 minutes
each) now set the wall time, and signoff started the last of them after
about an hour, so the margin to 100 minutes is small.

15. Input current through the reset switches
============================================

In reset the amplifier holds the two summing nodes of ct_integrator together,
so the switches to vcm carry no differential current and the whole input
current flows through the switches across C_int into the outputs. v1 in reset
is therefore the input current times twice the resistance of one reset
switch. These were transmission gates of minimum length (8 um nmos, 16 um
pmos) working at vcm, where at ss and -40 C the nmos has little overdrive and
the pmos hardly conducts. A new bench, ct_reset, holds rst high at -0.7, 0.8
and 1 of full scale and prints the worst v1 in reset. At ss_cold it found
131 to 159 mV, about ten LSB of v1, so every restart there began from that
offset.

A DC run of single switches at vcm (not committed) showed that at ss_cold the
resistance of an nmos falls eightfold from a length of 0.13 um to 0.3 um,
because the threshold at minimum length is higher, while a pmos at vcm is 3 to
36 times weaker than that nmos at every corner. Each reset switch is now one
nmos of 60/0.3 um. The switches to vcm got the same nmos beside their 48 um
pmos, so that they still hold the summing nodes at least as near vcm as the
outputs.

The table gives the worst v1 in reset in mV differential (schematic,
`signoff sim signoff/geoar.toml ct_reset`), before and after the change.

=========  ===================  ===================
Corner     Before (-0.7/0.8/1)  After (-0.7/0.8/1)
=========  ===================  ===================
tt         15.5 / 17.7 / 22.2   1.5 / 1.7 / 2.1
ss_hot     33.9 / 38.7 / 48.1   2.9 / 3.3 / 4.1
ss_cold    131 / 141 / 159      4.1 / 4.7 / 5.8
ff_cold    8.0 / 9.2 / 11.5     0.8 / 0.9 / 1.1
=========  ===================  ===================

The larger switches add junction and overlap capacitance to the summing nodes.
ota_miller_loop (schematic) gave a differential phase margin of 76.3, 79.5,
81.2 and 72.5 degrees at tt, ss_hot, ss_cold and ff_cold against 76.5, 79.7,
81.5 and 72.8 before. The common-mode margin moved by less than 0.1 degree,
the leak by less than 0.01% and the step per cycle by less than 0.05 mV. With
the new sizes the sparse solver of ngspice chose an ordering at ss_cold that
made each factorization of ota_miller_loop about 40 times slower (10 minutes a
run against 2), so that bench now uses KLU, which gave the same figures at
ss_hot and ss_cold.

The two sides are equal, so the channel charge released at the end of reset
lands in common mode. In transients of the ct_reset deck with rst released
(not committed), v1 at zero input did not move differentially, and at full
scale and ss_cold it moved in the first 10 ns after the release by 47.1 mV
against 47.4 mV before the change. The common mode of v1 stepped by 2 mV at
ss_cold and 5 mV at ff_cold. With both outputs pulled to ground in reset for
0.5 us and let go, the reset state came back at every corner, at ss_hot
within 0.7 us against 0.3 us before. From the supply ramp at full scale, v1
at the release time of the whole-modulator decks was 12 mV at ss_cold against
139 mV before.

The gates of the new reset switches load rst with an estimated 0.7 to 1 pF,
which the driver of rst in the logic must be sized for. In the benches rst
comes from an ideal bridge.

16. Crossed corners
===================

The locked corners pair slow transistors with slow passives and fast with
fast. `make crossed` runs every block bench once at four crossings that the
ranges of the specification allow: ff at 1.08 V and 105 C with bcs passives
(ff_hot_low), ss with bcs passives at -40 C and 1.08 V (ss_bcs_cold), and ff
with wcs passives at 1.32 V and both temperature ends (ff_wcs_cold,
ff_wcs_hot). The second integrator is the extracted cell, the other blocks
are schematics. The table gives the figures of the rows and the other
figures that bound them, from the run of this tree.

============================  ===========  ===========  ===========  ===========
Figure                        ff_hot_low   ss_bcs_cold  ff_wcs_cold  ff_wcs_hot
============================  ===========  ===========  ===========  ===========
ota_fc gain (dB)              60.3         69.4         70.4         62.9
ota_fc_loop pm, cm pm (deg)   91.8, 93.9   97.7, 84.2   76.6, 93.7   88.0, 95.9
ota_fc hold-phase pm (deg)    84.6         82.9         63.6         77.4
ota_miller pm, cm pm (deg)    73.4, 59.3   75.5, 62.6   79.6, 71.0   80.2, 72.0
reset v1, worst (mV)          2.5          6.9          0.9          1.3
bias start-up (us)            0.16         0.18         0.13         0.15
decision time (ns)            0.73         0.73         0.35         0.55
DAC delay (T)                 0.155        0.157        0.180        0.191
v1 and v2 swing (LSB, D)      56.6, 17.7   57.1, 18.1   99.2, 22.1   100.7, 21.8
shift error (%)               2.69         2.05         1.42         2.10
============================  ===========  ===========  ===========  ===========

Every row is met except shift_match at ff_hot_low, ss_bcs_cold and
ff_wcs_hot, which miss by the same mechanisms as ss_hot at the locked corners
(design note 13) and stand in signoff/pending under crossed_shift_match. The
lowest v1 swing, 56.6 LSB at ff_hot_low, is below the 69 LSB of the locked
corners, so the lock-up bench was run with 56.6 LSB and 17.7 D and trips of
9 and 11.5 D, and with the ff_wcs_cold swings (99.2 LSB, 22.1 D, trip
10.8 D). It found no lock-up and no trap. The first crossed run, before the
corner work, stopped the shift bench at ss_bcs_cold in its operating point;
the bench now starts from a supply ramp.

17. Stops at ff_cold after the corner changes
=============================================

In the .ci/run of this tree all three modulator_dc runs at ff_cold stopped
with 'timestep too small', at 1.84 us (cycle 59), at 3.34 us (cycle 107) and
at one more rising clock edge, with vmax warnings of the ladder's rppd units
while Newton wandered. The runs at tt, ss_hot and ss_cold converted with
errors of 0.0016 to 0.059 LSB and no auto-reset. The symptom is the one of
design note 12, which rshunt=1e10 had cured before the clock phases, the
test mux, the cascode boosters and the reset switches of ct_integrator were
changed. A start-up check of two whole-modulator runs at
ff_cold and ss_cold (-0.7 of full scale) ran for nine minutes, past the
release and about 50 cycles, without a stop, so the run has to go further
to show it. The 0.8 FS run is a deterministic reproduction: its deck from
that sign-off run, rerun alone with ngspice, stopped again at 1.3125 us
(cycle 42) after about nine minutes, and with rshunt=1e9 instead of 1e10 it
stopped at 1.4375 us (cycle 46), so more shunt conductance alone is not the
cure, although the 0.1 FS run with rshunt=1e9 went past its own stop at
1.84 us and was still running at 2.1 us when it was ended. Which change brought the stops back is not known yet, and the ff_cold
rows stand in signoff/pending.

A later look at the same deck, rerun with ngspice up to 1.33 us with every
node saved from 1.27 us, showed no node outside the rails and no ramp before
the stop. The last accepted point is the clock breakpoint at 1.3125 us
itself; Newton then fails at every step after it down to 2e-20 s, and the
message names no node ('cause unrecorded'), so no node was recorded as
failing the convergence test. The vmax warnings of the
ladder come only in that last burst. The digital nodes of d_cosim carry no
event near that time (eprvcd). The sparse solver stops at the same point.
Small changes of the step sequence move the stop: abstol 1e-12 with vntol
1 uV stopped at cycle 10, trapezoidal integration at cycle 33, and a maximum
step of 1 ns instead of 2 ns went past cycle 42. With the circuit of design
note 18 every ff_cold run still stops (-0.7, 0.1 and +15 LSB at 1.72, 1.375
and 1.84 us). Each cell changed since the stops were last cured was put back
in turn into a copy of the 0.8 FS deck with the 80u/0.3u cascodes (which
stopped at 1.4375 us): the old ct_integrator stopped at 1.375 us, the old
clockgen at 0.41 us, the old schematic of sc_integrator at 30 ns, and the
old test mux ran past 1.6 us, but the same test mux stopped the +15 LSB run
earlier (1.78 us against 2.28 us) and let the 0.1 FS run past its stop.
In the .ci/run of the tree with the changes of design note 18 the run at
-0.7 FS at tt stopped as well, at 3.845 us, 1.7 ns after a rising edge and
with the same message, the first stop at tt. Putting back no single cell
removed the stops, and the rows stay in signoff/pending.

18. Shift match: top-plate bus, pmos cascodes and ss_cold
=========================================================

Copies of the extracted shift deck at ss_hot (`signoff sim
signoff/sc_integrator.toml shift --corner ss_hot`, 2.63%) split the error
further. With a clock period four times as long the error was 1.61%, so
most of it is static; with the quantizer switched off v2 by the test mux
2.45%; with the parasitic capacitance from topp to v2p and from topn to v2n
taken out of the netlist 1.78%; with every parasitic capacitance taken out
1.43%; the schematic gives 1.38%.

Two changes were tried.

* The v2p strap of the summing-node switch row ran 0.45 um beside the topp
  bus for 10 um (1.65 fF, and 0.66 fF from topn to v2n elsewhere). A vss
  line on Metal3 between the buses and the row left 0.64 fF on each side.
  Extracted error: 0.94% at tt, 2.26% at ss_hot, 3.21% at ss_cold and
  0.65% at ff_cold.
* ota_fc had 63.6 dB of gain at ss_hot, 60.6 dB with 0.3 V of differential
  output, which with a feedback factor of about 0.1 is 0.7 to 1% of gain
  error. The fold sources sit at the edge of saturation (0.18 V across them
  against 0.19 V needed), so the pmos cascodes set the output resistance.
  At 0.3 um instead of 0.15 um (same width) the gain at ss_hot is 66.6 dB
  (ota_fc bench). Extracted error with both changes: 0.91% at tt, 1.53% at
  ss_hot, 4.07% at ss_cold and 1.21% at ff_cold (`signoff sim
  signoff/sc_integrator.toml shift`, one run at each corner).

The cascodes were first drawn at 80u/0.3u, with 68.8 dB at ss_hot (64.6 dB
at 0.3 V of output). The shift error was then 0.85% at tt, 1.87% at ss_hot,
4.42% at ss_cold and 1.59% at ff_cold, and the overrange bench at tt showed
v2 swinging to the far side after each overrange reset and setting off the
next one (fire at 8.6 D, hold up to 11.2 D, against 10.2 and 10.2 D with the
old cascodes), which `make clip-levels` refused. 40u/0.3u gave 10.4 and
10.3 D.

With 40u/0.3u the clip_levels bench stopped in the supply ramp at ss_hot
with 'timestep too small' at vdd, and ran with rshunt=1e10 like the
whole-modulator decks. The overrange bench then gave 10.98 D for the
smallest level that fired and 11.02 D for the largest left alone at
ff_cold. Each figure takes the worse of both polarities, so they overlap
where the positive and negative trips differ; make clip-levels was changed
to refuse an overlap only where it reaches the 0.75 D step of the
staircase, which still catches the ringing above (2.6 D).

Tried on the ota_fc bench with the 80u/0.3u cascodes and dropped: the pmos
boosters at four and at two times their current (48 and 59 dB at ss_hot
with 0.3 V of output; the shift bench gave 2.69% at ss_hot on the
schematic), 120u/0.3u cascodes (0.9 dB more at ss_hot), longer pmos booster
devices (65.7 dB at tt against 67.9 dB) and longer nmos booster devices
(0.3 dB more).

ss_cold still misses, and its figure moves from run to run of a changed
circuit (2.49%, 3.21%, 4.42%, 4.07%). The waveform of v2 there shows why:
the last step of a pair settles through the whole of phase 2 with a time
constant of about 3 ns and is still moving at the comparator instant, and v2
then moves 5 to 10 mV in the following mid-code cycle, which the bench takes
for drift. In the operating point of the ota_fc bench at ss_cold the input
pair works in triode at vcm = 0.54 V (tail node 0.06 V, 0.095 V across the
pair), and the fold sources give 214 uA against 181 uA through each input
device, so the output branches carry only 33 uA. 18%
more fold current gave 4.23% and 16% less tail current 7.82% (both on copies
of the extracted netlist). The cure is an input common mode of about 0.75 V
for ota_fc; the input cascode, whose gate already sits at 0.98 V at ss_hot,
cannot follow it, so the amplifier's input stage has to change. That is left
for a later change, and shift_match at ss_cold stays in signoff/pending.

The .ci/run of the tree with both changes (the shield and the 40u/0.3u
cascodes) gave the same shift figures, 2.50% for the mismatch row (0.49 to
1.99% in ten samples), and the six whole-modulator runs at ss_hot and
ss_cold and two of three at tt met their rows (0.0016 to 0.073 LSB, no
auto-reset). But the run at -0.7 FS at tt stopped at 3.845 us and one part
of the test_mode staircase at 63 ns, both with 'timestep too small' and no
node named, the failure of design note 17, which had not been seen at tt
before. Rows that the tree before these changes met at tt would then have
stood open, so both changes were taken back out of the tree and kept on a
branch, with the input common mode of ota_fc (a first cut, schematic only)
on another, until the stops of design note 17 were understood. Design note
20 found their cause, and both changes are back in the tree.

20. Cause of the stops: a NaN that every retry inherits
========================================================

The stops of design note 17 were traced on the 0.8 FS ff_cold deck of a
sign-off run (circuit of 7c4f97d), rerun alone with ngspice, which stopped at
1.4375 us each time.

* With `set ngdebug` every attempt after the stop reported 'non-convergence,
  node inp is nan', inp being the first node that ngspice checks. A NaN in
  the solution fails the convergence test without naming a node, hence
  'cause unrecorded'.
* With floating-point traps armed in the ngspice process (a preloaded
  library, under gdb), the first overflow came in the kit's compiled PSP103
  model, in a comparator input device, while ngspice was solving the point at
  1.4377 us. The solution it was evaluating had about 1000 nodes far outside
  the rails, up to 1e20 V, the supply node among them, so Newton had
  diverged. A first NaN came from a log of a negative number in the same
  model.
* The kit's PSP103 and r3_cmc Verilog-A sources hold no $limit, so the
  compiled models get no voltage limiting from ngspice, unlike its built-in
  devices. ngspice starts each retry of a rejected point from the last
  iterate, and the compiled models evaluate at it, so once it holds a NaN
  every retry fails, down to the smallest step. One diverged point ends the
  run.
* The last accepted point was the start of a rising clock edge, and the
  point that diverged lay 0.2 ns later, beyond the end of the 0.1 ns edge:
  the step had jumped over the whole edge while clockgen switched. At every
  edge before it the run had a point inside the edge, and so had every run
  that ended in these stops (a script over the saved time points, not
  committed): each stopped at the first edge that it stepped over. All 24
  stopped ff_cold runs whose time points were still on this machine, from
  the sign-off runs and trials of design note 17, end at the start of a
  rising edge. ngspice's
  pulse source sets the breakpoint at the end of an edge only when the run
  lands on its start as a breakpoint; why the run landed there without it,
  once in 40 to 100 cycles, was not found.
* With the clock edges at 0.5 ns two of the four ff_cold decks below
  stopped earlier, at 0.42 and 1.30 us, each after accepted points 0.05 and
  0.15 ns into a falling edge, so the step that diverged lay inside an edge
  that had its breakpoints. A
  step of a tenth of a nanosecond or more while clockgen switches is what
  diverges, whether or not a breakpoint is missed.

The bench (tb/geoar_core_bench.inc, used by modulator_dc, test_mode and
power) now holds a second pulse source, vstep, that drives only a 1 kOhm
resistor. Its corners fall 50 and 60 ps into every clock edge, so every edge
has breakpoints of its own and ngspice restarts from a step of about 1 ps
inside it while clockgen switches. The four ff_cold decks of the sign-off
run of 7c4f97d that had stopped (at 1.4375, 1.906, 2.281 and 3.344 us) ran
to the end with it, with no edge stepped over and 11% more time points, and
gave code errors of 0.075, 0.006, 0.073 and 0.094 LSB at -0.7, 0.1, 0.8 and
+15/16 FS with no auto-reset (ngspice on the saved decks with the new bench,
not a sign-off run). With this tree (the circuit of design note 18 and
vstep) `signoff sim signoff/geoar.toml modulator_dc` ran the four runs at tt
and the four at ff_cold to the end, with code errors of 0.014 to 0.094 LSB
and no auto-reset.

vstep makes such a divergence less likely but does not give the compiled
models the limiting that they lack. In the same tree one part of the test
mode staircase at tt still stopped, at 63.18 ns, 0.68 ns after the first
rising edge, where ph2 falls while the integrators start up. The steps there
were about 40 ps, and the solution that overflowed had the top-plate buses
of sc_integrator at 1e21 and 1e25 V, so Newton can diverge at small steps
too. On the deck of that part other pivot tolerances and a larger gmin
stopped at the same point, while the sparse solver, rshunt=1e9 or 1e8,
reltol=1e-3 and trapezoidal integration each ran through; on a copy cut
short at 160 ns the sparse solver stopped there as well. Copies run to
200 ns with maximum steps of 1.7 to 2.3 ns instead of 2 ns gave no stop in
16, and with rshunt=1e9 one stop in 16, so each of these only moves the
point where a divergence falls. The test mode deck now also holds vphase,
with corners 0.55 ns after every clock edge, about where ph1 or ph2 falls;
with it the part that had stopped ran to its end.

The .ci/run of this tree (clean clone, 85 minutes) then ran all 13
whole-modulator runs, the nine test mode parts and the power run to their
ends, and dc_code and dc_resets were met at every corner (0.006 to 0.089
LSB, no auto-reset).

21. Parameters of the model from block runs
===========================================

The model (model/geoar_model.sv) takes its parameters from block runs at the
same corner through geoar/params.py, which model_sndr and every modulator_dc
run call in their own folders. The decks are the block benches where one
existed (ota_fc, ota_miller_loop for the leak, rdac_step for the DAC delay,
shift for the mean ratio of its six steps, quantizer_offset without
mismatch), and three new ones: tb/ota_miller.sp (open-loop DC gain),
tb/model_swing.sp (static swings) and tb/model_noise.sp (.noise).

* The swings came first from tb/clip_levels.sp, a 36-cycle transient of the
  open loop that took 236 s of one core at tt, about as long as all the
  other decks together. An integrator has no DC feedback, so an operating
  point with a held input beyond full scale drives its amplifier to the
  limit of its output stage. tb/model_swing.sp finds the swings that way in
  47 s: 78.9 LSB and 19.6 D at tt against 78.1 and 19.9 in the transient
  (schematic, `signoff sim` of both at tt).
* tb/model_noise.sp at first measured the spectral density with `meas`,
  which ngspice does not allow on a noise plot, and its integrated totals
  were lost on the next analysis. The totals are now read from each noise
  plot before the next run. A 10 kOhm rppd in the same deck gives 12.9 nV
  per root hertz at 27 C, which is 4kTR, so the kit's resistors make noise
  there.
* spice.run took every log line that began with "error" for an ngspice
  error, and the shift deck prints error_pct. A line of the form name =
  value is now a figure.

The block runs take 3 minutes 52 seconds of one core at tt (ota_fc 3 s,
ota_miller 3 s, ota_miller_loop 36 s, rdac_step 7 s, shift 130 s,
quantizer_offset 35 s, model_swing 47 s, model_noise 8 s).

22. A planted fault that the model catches
==========================================

The first fault tried for the model was a cascode of ota_fc at minimum
length. The cascodes are gain-boosted, so the pmos cascodes at 0.13 um
lowered the gain only from 72.5 to 66.0 dB at tt, and even the pmos cascode
gates on the wrong bias net (51.6 dB) or on vss (34.9 dB at ss_hot) left the
model above 68 dB at -6 dBFS: with the ss_hot parameters the model gives
75.3 dB at 72 dB of gain, 72.7 dB at 40 dB and 70.3 dB at 35 dB, and only
below 30 dB does the loop lose its margin. An ota_miller input pair at a
tenth of its length raised the input noise from 29.8 to 31.9 uV, because
the thermal noise of the resistors dominates. The planted fault is therefore
a tail device of ota_fc typed at a tenth of its width (25.5u for 255u), a
dropped digit. The gain falls to 29.5 dB at tt and 15.4 dB at ss_hot, and
model_sndr gave 38.5 dB at ss_hot on a patched copy (`signoff sim`, not a
sign-off run).

23. Crossed corners of the finished tree
========================================

`make crossed` was run again on this tree (the circuit of design note 18 and
the model's block runs), now also with the overrange bench and model_sndr,
48 runs in all. The second integrator is the extracted cell. The table gives
the figures that changed since design note 16 and the new benches.

============================  ============  ============  ============  ============
Figure                        ff_hot_low    ss_bcs_cold   ff_wcs_cold   ff_wcs_hot
============================  ============  ============  ============  ============
ota_fc gain (dB)              61.9          74.3          77.4          67.5
shift error (%)               1.64          2.65          1.96          1.03
overrange fire, hold (D)      8.37, 7.83    10.94, 10.76  11.11, 10.42  8.53, 8.37
overrange margin (ns)         1.24          1.47          1.76          1.76
model SNDR at -6 dBFS (dB)    76.2          78.4          78.1          75.7
v1 and v2 swing (LSB, D)      56.6, 17.6    57.1, 18.1    103.3, 22.1   104.2, 21.8
============================  ============  ============  ============  ============

Three runs failed at first, and each was mended:

* The overrange bench stopped with 'timestep too small' at ff_wcs_cold and
  ff_wcs_hot, at 657.5 and 157.6 ns, each about 1.3 ns after a rising clock
  edge, where the delayed phases switch. The bench now holds two pulse
  sources that drive only their own resistors and put breakpoints 50 ps and
  1.25 ns after every clock edge, as the whole-modulator benches do (design
  note 20). Both runs then ended, and the locked corners moved by 0.02 D at
  most (`signoff sim` of overrange at the six corners).
* model_swing, one of the model's block runs, hung in true gmin stepping at
  ss_bcs_cold after dynamic gmin stepping failed at the resistor nodes of
  its balanced DAC. With rshunt=1e12 it converged in 17 s, and the swings at
  the locked corners are unchanged to 0.01.

At ff_hot_low the overrange reset acts from 8.37 D and leaves 7.83 D alone,
so its trip lies near 8.1 D, close to the 8 D of the row. The lock-up bench
with the ff_hot_low swings (56.6 LSB, 17.6 D) and trips of 8.1 and 7.8 D
found no lock-up and no trap in 368 cases each (the lock-up binary of this
tree with those plusargs). The shift match misses at ss_bcs_cold (2.65%) and
stays in signoff/pending; at the other three crossings it is met.

24. Shift error at ss_cold, step by step
========================================

The shift bench takes the drift of v2 from the mid-code cycle after each
pair of steps and removes it from both steps of the pair. The table splits
the shift errors of the `.ci/run` of fc948db (extracted integrator) by step,
with the drift that the bench removed and the errors without that removal.

=========  ======================  ======================  ======================
Corner     1 position              2 positions             3 positions
=========  ======================  ======================  ======================
tt         -0.3 mV, 0.91 / 0.33    -0.4 mV, 0.36 / 0.26    -0.4 mV, -0.28 / 0.15
ss_hot     -0.3 mV, 0.74 / -0.29   -0.3 mV, -0.37 / -0.40  -0.5 mV, -1.53 / -0.81
ss_cold    -1.0 mV, -3.22 / -0.40  -4.6 mV, -1.33 / 2.69   -8.9 mV, -1.46 / 4.07
ff_cold    -0.5 mV, 1.18 / 1.21    -0.5 mV, 0.44 / 0.70    -0.6 mV, -0.25 / 0.39
=========  ======================  ======================  ======================

Each cell gives the drift, then the error of the step up and of the step
back down in percent. Without the removal the ss_cold errors are -2.34 and
-1.28% for one position, 0.62 and 0.75% for two and 1.03 and 1.59% for three.

At the other corners the drift is a constant 0.3 to 0.6 mV a cycle, the
offset that the bench is built to remove. At ss_cold it grows with the
square of the step (1.0, 4.6 and 8.9 mV after one, two and three positions
up and back), so it is no offset but a residue of the steps themselves that
is still settling one cycle later and that does not cancel between a step up
and the same step down. An even-order effect of that kind fits the input
pair of ota_fc working near triode at the common mode of ss_cold (design
note 18), where a common-mode excursion of the summing nodes during the
transfer changes the differential gain until the switched-capacitor CMFB has
restored it. The same split was not made for the input common mode of its
own for ota_fc that was tried on a branch and did not land. It is the next
measurement on the way to shift_match at ss_cold: the drift after each pair,
on the schematic and on the extracted cell, with that common mode and
without it.

25. Drift removal of the shift bench
====================================

The shift bench takes v2 at every comparator instant and leaves the
arithmetic to geoar/shift.py, which runs after each run of the deck and is
tested on known answers (tests/test_shift.py: a constant offset, a ratio error
of 1%, a residue that grows with the step, the worst step in either order, a
factor of two, and missing or garbled input). The drift of the open integrator
is taken from a quiet transfer before the steps, not from the mid-code cycle
after each pair, because that cycle still holds the residue of the step
(design note 24). The first two transfers after a release from reset carry
the release itself (0.3 to 0.9 mV off the later ones at tt and ss_hot), so
the drift comes from the third.

On the extracted integrator of the previous tree the change moved the error
by -0.11 to +0.12% where the integrator settles (tt 1.03%, ss_hot 1.42%,
ff_cold 1.23% against 0.91, 1.53 and 1.21%), and the drift before the steps
and after them agreed within 0.06 mV. At ss_cold it gave 2.57% against 4.07%
(`signoff sim signoff/geoar.toml shift --samples 0`, one corner each).

With the mismatch of the new input stage (note 26) the drift reached
-26 to +52 mV a transfer in 10 samples at tt. The open integrator then walked
v2 beyond the window before the last pair, where the amplifier has lost its
gain, and the worst sample gave 2.25% (3 sigma figure 2.62%, schematic).
The loop keeps v2 inside the window, so the bench now resets the integrator
for one cycle before the second and the third pair and starts each pair two
transfers after the release. The same 10 samples then gave 0.14 to 1.03%,
mean plus three sigma 1.44%, and the nominal figures did not move (tt 0.46%,
ss_cold 1.36%, schematic, `signoff sim signoff/geoar.toml shift --samples
10 --schematic` at tt and `--samples 0` at ss_cold).

26. Input stage of ota_fc at its own common mode
================================================

The nmos input pair of ota_fc sat at vcm = vdd/2, which at ss, 1.08 V and
-40 C left its tail node at 0.06 V (design note 18). The amplifier now makes
its own input common mode, cmi, the top plates are precharged to cmi instead
of vcm, and a reset ties both summing nodes to cmi and shorts v2p to v2n,
because the input and output common modes differ. Two input stages were
built for it and compared by one run of the shift bench on the schematic at
ss_cold.

A, pmos pair near a fifth of the supply
---------------------------------------

A pmos pair folded onto nmos sinks takes cmi = vdd/5 from a divider of five
rppd units, which nmos top-plate switches pass with full overdrive. The
trials, all on the schematic:

* First cut, with the whole fold sink under the common-mode feedback and cmi
  from 10 uA into 24 kOhm: the sinks loaded cmfb with four times the gate
  area of the old sinks, the output common mode stayed at vdd for seven
  cycles after the release, and the shift error at ss_cold was 34% (drift
  removal of design note 24).
* A fixed part of each sink at the gate voltage of ib and the rest under the
  common-mode feedback: at ss_cold the pmos mirrors gave 35% less current
  than the nmos ones, the fixed part took it all and the outputs sat at 0.15
  to 0.35 V. 6.3%.
* The final cut below: the fixed sinks mirror a pmos current through a diode
  of their own (vfold) and carry about 60% of the fold current, pmos input
  cascodes with their gates on vss keep the pair's output conductance off the
  fold nodes, and the pair runs at 350 uA a side. Gain 65.7 to 74.1 dB, loop
  crossover 69 to 87 MHz with 81 to 92 deg (ota_fc, ota_fc_loop at the four
  corners). Shift error with the bench of note 25 (before the resets between
  pairs): 3.62% at ss_cold, 0.36% at tt. Each step back toward zero lost 4 to
  16 mV, which settled with a time constant of about 9 ns, the slow pmos
  cascode booster (a 1u/0.5u common-source stage into the gate of an 80 um
  cascode).

The netlist lines of that cut that differ from the old ota_fc:

::

  xfoldsrc  vfold     vbp       vdd       vdd  sg13_lv_pmos w=6u    l=0.3u ng=1
  xfolddio  vfold     vfold     vss       vss  sg13_lv_nmos w=6u    l=0.5u ng=1
  xrefb     vref      vrefg     vss       vss  sg13_lv_nmos w=0.5u  l=0.5u ng=1
  xcmir1    vdd       cmi1      vss            rppd w=0.5u l=40u b=0
  (xcmir2 to xcmir4 the same in series, xcmir5 from cmi to vss)
  xcmidec   vdd       cmi       vdd       vdd  sg13_lv_pmos w=10u   l=5u   ng=2
  xtail     tail      vbp       vdd       vdd  sg13_lv_pmos w=312u  l=0.3u  ng=52
  xinp      drainn    inp       tail      vdd  sg13_lv_pmos w=280u  l=0.13u ng=20
  xicp      foldp     vss       drainp    vdd  sg13_lv_pmos w=280u  l=0.13u ng=20
  xfoldp    foldp     vfold     vss       vss  sg13_lv_nmos w=120u  l=0.5u  ng=20
  xsinkp    foldp     cmfb      vss       vss  sg13_lv_nmos w=114u  l=0.5u  ng=19
  xsrcp     srcp      vbp       vdd       vdd  sg13_lv_pmos w=48u   l=0.3u  ng=8
  xpcp      outp      pgatep    srcp      vdd  sg13_lv_pmos w=80u   l=0.3u  ng=8
  xncp      outp      ngatep    foldp     vss  sg13_lv_nmos w=60u   l=0.5u  ng=6
  xpbfp     vdd       srcp      levelp    vss  sg13_lv_nmos w=2u    l=0.3u ng=1
  xpbcsp    pgatep    levelp    vdd       vdd  sg13_lv_pmos w=1u    l=0.5u ng=1
  (xinn, xicn and the n side the same, the boosters as before on foldp, srcp)

with nmos top-plate switches of 12u/0.3u (ph1 to cmi, ph2 to the summing
node), 6u/0.3u dummies, and the reset of sc_integrator as in B.

B, nmos pair near 0.8 V
-----------------------

The nmos pair stays and drains straight into the fold nodes, without the
input cascode, whose gate could not follow a higher common mode. cmi comes
from a replica stack, a copy of the bias diode under one finger of the input
pair fed by four times the pmos bias current, so it sits at the tail's gate
voltage plus one input gate-source voltage (0.79 V at tt, 0.90 V at ss_cold)
and rises with the thresholds where the pmos top-plate switches need it. The
tail has the 6 um fingers of the bias diode, because wider fingers have a
lower threshold and at 21 um the tail took 87 times ib at ss_cold against
66 at tt. The trials:

* A replica stack at the bias current with 2 pF of decoupling: cmi was still
  at 0.58 V at cycle 9 of the shift bench and the error at ss_cold was 36%.
* The stack at four times the bias current with 0.5 pF, and the pair at half
  its old width (67.5u/0.18u), which halves its drain load on the fold node:
  1.68% at ss_cold with the bench of note 25 (2.08% with that of note 24),
  0.45% at tt.
* A divider at 0.7 vdd for cmi instead of the stack: the output common mode
  was upset after the reset and large steps settled in about 7 ns against
  1.5 ns. 8.6% at ss_cold (bench of note 24).

B was kept, at 1.68% against 3.62% for A. Two changes followed it: the short
of v2 in reset went from 2 um to 16 um, since the amplifier does not drive v2
to zero while both summing nodes sit at cmi and the overrange reset leaves
about 10 ns, and cmi keeps its MIM decoupling, because an nmos MOS capacitor
of the same value in its place lost 4 mV on the first step back at ss_cold
(2.79% against 1.35%). The lines of B that differ from the old ota_fc:

::

  xcmsrc    cmi       vbp       vdd       vdd  sg13_lv_pmos w=24u   l=0.3u ng=4
  xcmin     cmi       cmi       cmtail    vss  sg13_lv_nmos w=8.4u  l=0.18u ng=1
  xcmtail   cmtail    cmtail    vss       vss  sg13_lv_nmos w=24u   l=0.5u ng=4
  xcmdec    cmi       vss       cap_cmim w=18.3u l=18.3u
  xtail     tail      ib        vss       vss  sg13_lv_nmos w=360u  l=0.5u ng=60
  xinp      foldp     inp       tail      vss  sg13_lv_nmos w=67.5u l=0.18u ng=8
  xinn      foldn     inn       tail      vss  sg13_lv_nmos w=67.5u l=0.18u ng=8

The operating point of the ota_fc bench (schematic) puts the tail 0.29 V and
the pair 0.45 V above their saturation voltages at ss_cold, and 0.26 V and
0.72 V at ff_cold. The fold sources still sit at the edge of saturation, as
they did before (+28 mV at ss_cold, -8 mV at ff_cold, about zero at tt and
ss_hot), because the pmos booster holds the fold node 0.14 to 0.19 V below
vdd. A narrower booster stage (1u/0.5u for 1.6u/0.5u) gave them 57 to 83 mV
but cost 2 to 5 dB of gain (59.4 dB at ss_hot) and raised the output
common-mode error to 75 mV at ff_cold, so it was not kept.

Schematic figures of B before the bias change of note 27: gain 67.8, 64.8,
74.0 and 69.3 dB at tt, ss_hot, ss_cold and ff_cold, shift error 0.46% at tt
and 1.36% at ss_cold with the bench of note 25, and 1.44% for the mismatch
row (10 samples at tt).

27. Output common mode of ota_fc and the thresholds
===================================================

The first whole-modulator run with input stage B (tt, 0.1 FS, schematic)
converted with an error of 0.002 LSB but fired one auto-reset. v2 rang near
half the clock rate with an RMS of 3.6 D and peaks of 7.9 D, against 1.3 D
and 2.9 D in the same run of the previous tree, and its common mode sat
17 mV above vcm. The loop codes put the quantizer boundaries 0.1 to 0.45 D
inside their design values: with the signal pair of each four-input
comparator above the common mode of its ladder pair, the trips close in by
roughly 1% per mV. The plan's loop equations with those thresholds give the
same ringing and 0 to 4 auto-resets in 400 cycles, and none with the design
thresholds.

The output common mode of ota_fc is vcm plus the difference between cmfb
and ib, so it is right only when the current sinks, whose gate is cmfb, carry
8 ib. Their current is what the fold sources leave over from the input pair.
The pmos bias came from a mirror of ib whose drain sat at vbp, 0.55 to
0.85 V, against 0.31 to 0.38 V for the bias diode, so it carried 1.34 ib at
tt and 1.18 ib at ss_cold, and the fold sources followed. The output
branches then carried 99, 84, 28 and 110 uA at tt, ss_hot, ss_cold and
ff_cold (operating point of the ota_fc bench), and the common-mode error of
that bench was +34, +9, -8 and +53 mV.

The pmos bias now comes from four tail fingers held at the tail voltage by a
copy of one input finger with its gate on cmi, and the fold sources have
32 fingers of the diode's 6 um. The bench's common-mode error is +7, +6,
-7 and -1 mV and the gain 70.2, 64.9, 73.7 and 74.0 dB at the four corners.
The same run at tt then gave no auto-reset at any of the four inputs (0.0063
to 0.078 LSB), v2 an RMS of 0.95 D with peaks of 2.9 D, and a common mode
3 mV below vcm (`signoff sim signoff/geoar.toml modulator_dc --corner tt
--schematic`).

The new cascode of the bias makes a loop: cmi comes from a pmos on vbp, and
vbp takes its current through a device gated by cmi, so both can sit at
zero. At ss_cold the bias loop started only about cycle 17 of the shift
bench, which then measured no first and second step (100%), and the
overrange bench fired at 0.6 D. A pmos of 0.3u/10u from vdd to cmi, about
1 uA, now lifts cmi out of that state. The shift bench at ss_cold then gave
0.73% and the overrange bench fired at 10.7 D and held at 9.9 D
(schematic). The schematic shift errors of this circuit are 0.71% at tt,
1.18% at ss_hot, 0.73% at ss_cold and 0.75% at ff_cold (`signoff sim
signoff/geoar.toml shift --samples 0 --schematic`, one run at each corner).

ota_fc_loop on the same circuit gives a loop crossover of 54, 63, 71 and
57 MHz at tt, ss_hot, ss_cold and ff_cold with 76 to 81 deg of margin, 88 to
94 deg in common mode and 63 to 72 deg in the hold phase (schematic).

28. Stops of ngspice with the new input stage
=============================================

Two runs of the new circuit stopped with 'timestep too small', the failure
of design note 20, where Newton diverges at one step and every retry of it
inherits the divergence.

* One of 10 mismatch samples of the shift bench at tt stopped at 30.8 ns, in
  the supply ramp. A copy of its deck ran through with rshunt=1e9 and with
  reltol=1e-4, and also with the start-up leak left out or with junction
  areas given to it, so the stop depends on the step sequence alone. Run to
  100 ns, 72 seeds at tt stopped once with rshunt=1e10 and never with 1e9.
  The shift bench now has rshunt=1e9. The nominal figure at tt moved from
  0.71% to 0.68% and the mismatch row gave 1.57% (schematic).
* The whole-modulator run at ss_cold and 0.1 FS stopped at 2.81 us. The
  whole-modulator benches (modulator_dc and the parts of test_mode) now run
  a deck once more with a maximum step of 1.9 ns instead of 2 ns when
  ngspice stops that way, and print a line that says so. Any other failure,
  or a second stop, still fails the bench (tests/test_spice.py).

29. The redrawn integrator and its extracted shift
==================================================

layout/sc_integrator.tcl was redrawn for input stage B and the bias of note
27. The input pair is drawn ABBA BAAB with the tail beside it, the top-plate
switches and dummies are pmos in one row above the vss shield, the short of
v2 sits with the output devices, and cmi has a MIM decoupling capacitor
beside the bias rows. Every shift unit's bottom-plate track now runs the
full height of its column and no shift unit sits in an end row, which took
the spread of the parasitic between a unit's bottom-plate wiring and its top
plate from 0.208 to 0.095 fF (0.363 to 0.457 fF) and removed its growth with
the row. A Cf unit carries 0.513 fF, which lowers Cd/Cf by about 0.6%. The
cell measures 29841 um2.

On the first extraction the shift error was 2.93% at ff_cold and 1.98% at
tt. Copies of the extracted ff_cold deck with groups of parasitic
capacitance taken out split it: without any capacitance on the four clock
phases 0.33%, without that on ph2 and ph2b alone 0.47%, and without the
coupling between clock lines 1.26%. The load on ph2 and ph2b sets how late
ph2 ends against the comparator instant, where v2 still moves from the
top-plate switches. The clock links are now 2.7 um apart with no phase
beside its complement, and the phases are joined by the left links only,
which took the load of ph2 from 114 to 34 fF and of ph2b from 95 to 29 fF.
With the start-up switch of note 27 the sign-off run of the drawn cell
(`signoff run signoff/sc_integrator.toml`) gives DRC and LVS clean and an
extracted shift error of 1.05% at tt, 0.79% at ss_hot, 1.78% at ss_cold and
1.45% at ff_cold.

Two clock changes were tried on the extracted cell (`signoff sim
signoff/sc_integrator.toml shift`) and not kept:

* ph2 and ph2b drivers of clockgen twice as wide (xp2bn 6u, xp2bp 12u,
  xp2n 8u, xp2p 16u, two gates each): 0.87% at tt, 1.26% at ff_cold and
  1.80% at ss_cold. The gain is small against a change in the timing of
  every whole-modulator bench.
* clkc from the buffered clock (gates of xccn and xccp on clkb instead of
  ph1b), so that the comparators decide before ph2 ends: 4.73% at tt,
  4.86% at ss_hot, 7.33% at ss_cold and 4.93% at ff_cold, because the
  comparators then kick v2 while the top plates are still on it.

At ss_cold the first pair is still taken while the output common mode
settles from the start of the bias: cmi reaches 0.87 V at cycle 7, and v2's
common mode climbs to 0.78 V at cycle 8 and comes back to 0.54 V by cycle 12.
On the symmetric schematic this leaves v2 alone (0.91%), on the extracted
cell it costs the first pair about 1% (ratios 0.988 and 0.982), and the
later pairs are within 0.7%.

Matching of the shift
---------------------

The kit's mismatch model of cap_cmim gives a relative sigma of 1% over the
square root of the area in um2, 0.353% for a unit of 2.835 by 2.835 um. A
step of k positions moves k units against the eight of Cf on each side, so
the ratio of one side has a sigma of 0.353% times the root of 1/k + 1/8, and
the differential step, the mean of the two sides, that over root 2: 0.26%
for one position, 0.20% for two and 0.17% for three.

Ten samples at tt on the extracted cell (`signoff sim signoff/geoar.toml
shift --samples 10`) gave errors of 0.65 to 1.88%, a mean of 1.13% and a
sigma of 0.48%, so the row's mean plus three sigma is 2.57% and it is
missed. The ratio of the one-position step up had a mean of 1.0097 and a
sigma of 0.63%, more than twice the 0.26% of the capacitors, so the devices
(charge of the switches, offset of ota_fc) spread it as much as the
capacitors do. Units of twice the area would take the capacitor share to
0.19% and the total to about 0.60%, which leaves the row missed, so the
units were not changed. What misses the row is the nominal error of the
drawn cell at tt (1.05%, of which the schematic has 0.68%) together with
the spread of the devices.

30. Crossed corners with the new input stage
============================================

`make crossed` was run again on this tree (48 runs, the second integrator
extracted). The table gives the main figures at the four crossings, the
loop margins in the order differential, common mode and hold phase.

============================  ============  ============  ============  ============
Figure                        ff_hot_low    ss_bcs_cold   ff_wcs_cold   ff_wcs_hot
============================  ============  ============  ============  ============
ota_fc gain (dB)              61.8          71.8          75.7          68.4
ota_fc_loop margins (deg)     80, 96, 72    78, 88, 70    77, 93, 61    76, 96, 64
shift error (%)               0.63          1.60          1.90          2.37
overrange fire, hold (D)      8.41, 7.83    10.24, 9.60   10.43, 9.70   9.63, 8.91
overrange margin (ns)         1.04          1.24          1.64          1.60
model SNDR at -6 dBFS (dB)    76.1          78.5          77.9          75.7
v1 and v2 swing (LSB, D)      56.6, 17.3    57.1, 17.9    99.2, 22.1    100.7, 21.6
============================  ============  ============  ============  ============

Every row is met except shift_match at ff_wcs_hot, where every step comes
out about 2% large (ratios 1.019 to 1.024), which stands in signoff/pending.
At ss_bcs_cold, where the old input stage missed (2.65%), the error is now
1.60%. The lock-up bench with the swings and trips of the four crossings
(56.5 LSB, 17.3 D and 8.1 D; 57.1, 17.9 and 9.9; 99.2, 22.1 and 10.1; 100.7,
21.6 and 9.3) finds no lock-up and no trap in 368 cases each.

31. Shift after a code of the same sign
=======================================

The loop drives the shift array with p = y + c, which keeps its sign from
cycle to cycle, but tb/shift.sp steps from mid code and back only. The new
bench tb/shift_history.sp, with the row shift_after_same_sign of
signoff/sc_integrator.toml (2%), steps +3, -3, -1, +1, 0, -3, +3, +1, -1 with
no reset after the release and judges the -1 after -3 and the +1 after +3,
both from v2 near zero. On the extracted cell of b09d7dd, with the steps from
cycle 10, it gave 0.26% at tt, 2.15% at ss_hot, 5.90% at ss_cold and 0.65%
at ff_cold (`signoff sim signoff/sc_integrator.toml shift_history`), and
0.36% at ss_cold on the schematic.

Cause. The rails rhigh and rlow went back to vcm only through xhcmn, xhcmp,
xlcmn and xlcmp, which have 0.54 V of drive at ss, 1.08 V and -40 C. Probed
at the end of ph1, the bottom plates kept the last code within a few mV, so
part of the last shift was given back in the next transfer.

Trials on copies of the extracted netlist of b09d7dd, ss_cold and ss_hot,
steps from cycle 10 (the first figure is the row at ss_cold):

* A, the rails shorted at the end of ph2 by a gate pair on ph2db and ph2d,
  ``xrsn rhigh ph2db rlow vss sg13_lv_nmos w=16u l=0.3u ng=2`` and
  ``xrsp rhigh ph2d rlow vdd sg13_lv_pmos w=16u l=0.13u ng=2``: 2.33% and
  1.90%. Each rail carries 32 units, whatever the code, so the short brings
  both to vcm by charge sharing.
* B, A with the unit nmos at 2u instead of 0.5u: 2.21% and 1.80%. Probed,
  the plates that had sat at refp then trailed the rail by 0.9 to 2 mV and
  those at refn by under 0.1 mV.
* D, the unit nmos at 2u alone: 5.50% and 2.03%.
* E, B with the vcm switches and the short on ph1d and ph1db: 2.44% and
  1.97%; F, A on ph1d and ph1db: 2.61% and 2.07%.
* G, B with the unit pmos at 8u: 2.47% and 1.95%; H, G with 1 pF more on
  cmi: 2.20% and 1.90%.
* I, B with clkc from ph1db: 1.18% and 1.81%. I0, the cell of b09d7dd with
  clkc from ph1db: 0.44% at tt and 5.09% at ss_cold.

Probed, the rest after the short was mostly in v2 at the comparator instant:
clkc rose with ph1, where the top plates meet cmi, and v2 carried a kick of
up to 3 mV that followed the code just shifted. The output common mode also
comes out of the bias start up to 0.4 V high and the CMFB takes about 40% of
that off a cycle, so steps from cycle 10 met a common mode up to 35 mV high.
The bench therefore starts its steps at cycle 16, and clkc is now ph1 and
ph1d: it rises with ph1d and falls with ph1, so the overrange reset lets go
as before.

With the short, B and the new clkc the extracted shift bench then missed at
ss_cold (2.65%, ratio mean 0.985) while the schematic gave 0.79% (ratio mean
1.002). Trials on the extracted cell at ss_cold, shift bench: without the
short 1.39%; with the short and the old clkc 2.82%; without the short and
vcm switches twice as wide 2.50%; the short on ph1 and ph1b 2.53%, on ph1d
and ph1db 2.38%; a 40 ns clock 1.61% (ratio mean 0.990); ib of ota_fc at
12.5 uA 2.23%. Every step came out short by about 0.8% at tt and 1.5% at ss,
and the rail memory had hidden it in the pairs of the shift bench, whose
second step follows one of the other sign. The drawn cell adds 3.5 fF of
wiring from v2 to each summing node and 0.6 fF from v2 to the top plates,
which act as more Cf. The Cf units are therefore drawn 2.805 um high, 1%
below the other units: on the extracted netlist with that change alone the
shift bench gave 0.47, 0.94, 1.82 and 0.86% and the new row 1.20, 0.56, 0.90
and 1.58% at tt, ss_hot, ss_cold and ff_cold.

Kept: the short (xrsn, xrsp) in the side blocks of the rail switches, the
unit nmos at 0.5u (B gained 0.1% over A), clkc from ph1 and ph1d
(``xcanda cand ph1 candm``, ``xcandb candm ph1d vss``, two pmos in parallel,
then xccn and xccp on cand), and the Cf units 1% low
(``xcfp0 sump v2p cap_cmim w=2.835u l=2.805u`` and the fifteen others). `signoff run signoff/sc_integrator.toml` on that tree: DRC
clean, LVS matched, the planted layout fault caught, 30771 um2, the extracted
shift 0.47, 0.94, 1.82 and 0.86% and shift_after_same_sign 1.19, 0.56, 0.90
and 1.58% at tt, ss_hot, ss_cold and ff_cold.

At the crossed corners, on 590c342 (`signoff sim tb/crossed.toml shift` and
`shift_history --samples 0`, extracted): shift_match 0.79, 1.28, 1.24 and
1.59% and shift_after_same_sign 0.58, 0.29, 2.15 and 1.98% at ff_hot_low,
ss_bcs_cold, ff_wcs_cold and ff_wcs_hot. At fast devices with wcs passives
every step comes out 1 to 2% large (ratio mean 1.009 at ff_wcs_cold and
1.014 at ff_wcs_hot), so the new row misses at ff_wcs_cold and is listed in
signoff/pending. A smaller trim of Cf would take that corner down and
ss_cold, a locked corner, past 2%. The mean plus three sigma of the shift
with mismatch at tt (`signoff sim signoff/geoar.toml shift --samples 10`)
is 1.70%, with every sample 0.32 to 1.27%; it was 2.57% before.

Probed on the extracted cell of 590c342 at ss_cold (shift_history bench),
0.1 ns before each fall of ph1 from cycle 15 to 26: both rails sit within
0.07 to 0.12 mV of vcm, and the bottom plates 2.8 to 5.7 mV above it, of
which about 2 mV follows the last code. Before the short, the plates last at
refp sat 14 to 17 mV and those last at refn 6 to 7.5 mV above vdd/2. The
common part comes from the step of the top plates at ph1, which the unit
drivers, with 0.54 V of drive, take back slowly; the part that follows the
code is what trial G (unit pmos at 8u) and B (unit nmos at 2u) took down
to under 0.5 mV, and is the next step if the row needs more margin, with
the 10 fF that flow/constraint.sdc gives the code outputs raised to match.

Backed out. The clean-clone .ci/run of 590c342 failed after about three
hours. modulator_dc at tt and -0.7 FS did not finish within signoff's 60
minutes, and the run at +15 LSB stopped at 'Timestep too small' at 32.9 ns
and finished only on the second try with a 1.9 ns step, which signoff voids
(2711 CPU seconds, against 12 to 14 minutes a run before). The rail short,
the new clkc and the lower Cf units were therefore taken out again, and the
cell, its layout and clockgen went back to those of b09d7dd. Which of the
three slowed the whole-modulator deck was not known then: none of its runs
was made on the new circuits before CI. The row and its bench stayed, and
the row stood in signoff/pending. The figures above of 590c342 are figures of that
tree only.

Put back with a slower comparator clock. Each change was then run alone in
the whole-modulator deck at tt, on copies of the run folders of modulator_dc
with `ngspice -b`, one thread a run and up to eight runs side by side:

* the cell and clkc of b09d7dd: -0.7 FS in 1890 CPU seconds;
* the extracted cell of 590c342 (short and Cf) with the clkc of b09d7dd:
  -0.7 FS in 1853 s and +15 LSB in 1871 s, so neither the short nor the Cf
  units slow the deck;
* clkc = ph1 and ph1d straight from the NAND (``xccn clkc cand``), on
  either cell: -0.7 FS stopped with 'timestep too small' at 190.1 ns, in the
  reset, 2.6 ns after a rise of clk, where ph1d rises and the comparators
  fire on the same edge. The same deck cut at 190.3 ns ran through, so the
  stop depends on the step history; signoff's second try with a 1.9 ns step
  is what ran past 60 minutes in CI;
* clkc as a NOR of ph1b and ph1db (``xcnp1 cnorm ph1b vdd``, ``xcnp2 clkc
  ph1db cnorm``, 12u, and two nmos of 3u): stopped at 189.8 ns at -0.7 and at
  +0.8 FS;
* clkc from ph1db through one inverter, and the NAND followed by three
  inverters: both ran past the reset at -0.7 and +0.8 FS.

The second keeps the fall of clkc with ph1, which the overrange reset
needs, so clkc is now the NAND of ph1 and ph1d with three inverters
(``xcc1n clkc1 cand`` 1u/2u, ``xcc2n clkc2 clkc1`` 1.5u/3u, ``xccn clkc
clkc2`` 3u/6u). Whole-modulator runs at tt with it, on the
extracted cell of the short and Cf: -0.7 FS in 2204 CPU seconds and +0.8 FS
in 2233 s, with 33151 and 33218 time points against 31429 for b09d7dd; the
separate edge of clkc costs about 6% more points, and the CPU seconds were
taken with up to twelve runs on the eight cores.

The old clkc cannot stay beside the short and the Cf units: with them,
the extracted shift bench gave 2.12% at tt and 2.61% at ff_cold (ratio mean
1.018 and 1.020) and 1.89% at ss_cold (0.997). A comparator instant inside
the kick of ph1 adds about 1% to every step at the fast and typical
corners, and the Cf units then overshoot.

With the short, the Cf units and the new clkc, on the extracted cell
(`signoff sim signoff/sc_integrator.toml shift` and `shift_history` at each
corner): shift_match 0.38, 0.97, 1.85 and 0.76% and shift_after_same_sign
1.16, 0.59, 0.96 and 1.55% at tt, ss_hot, ss_cold and ff_cold. At the
crossed corners (`signoff sim tb/crossed.toml shift` and `shift_history
--samples 0`): shift_match 0.83, 1.31, 1.14 and 1.51% and
shift_after_same_sign 0.55, 0.39, 2.13 and 1.99% at ff_hot_low,
ss_bcs_cold, ff_wcs_cold and ff_wcs_hot. Shift with mismatch at tt
(`signoff sim signoff/geoar.toml shift --samples 10`): mean plus three sigma
1.43%, every sample 0.12 to 0.95%, so shift_match_mismatch is met (2.57%
on b09d7dd).

Backed out again. The clean-clone .ci/run of 399e6d7 (the short, the Cf
units and clkc as the NAND with three inverters) was stopped after 47
minutes: modulator_dc at ss_hot and +0.8 FS stopped with 'timestep too
small' at 223.4 ns on both tries, and at ss_hot and -0.7 FS at 3.035 us on
the first. sc_integrator was SIGNOFF PASS in that run, with the figures
above. Any comparator clock that rises apart from the edge of ph1 has so
far made the whole-modulator deck stop somewhere, so the circuits went back
to those of b09d7dd once more, and shift_after_same_sign stands in
signoff/pending. What is left to try: keep clkc on ph1 and take the kick
of the ph1 edge out of v2 in the integrator (slower top-plate switch edges,
or dummies on the summing nodes sized for the pmos switches), so that the
short and the Cf units can stay; or find what in the reset the late clkc
makes stop (the stop sits in the reset, 2.6 ns after a rise of clk, at tt,
and at 223 ns at ss_hot).

Run again with the merged netlist of design note 33: the circuits of
399e6d7 (short, Cf units, clkc as the NAND with three inverters) with the
tooling of c66a253, `signoff sim signoff/geoar.toml modulator_dc` at the
four corners and four inputs, sixteen runs side by side. ss_hot -0.7 FS ran
past the 3.035 us and ss_hot +0.8 FS past the 223.4 ns of the CI stops of
399e6d7, but two runs stopped with 'timestep too small' and were run again
with a 1.9 ns step, which signoff voids: ss_cold +0.8 FS at 3.660 us, in the
ladder of the quantizer, and ss_hot +0.8 FS at 5.4415 us. The others ended
with dc_code 0.0016 to 0.0781 LSB and no auto-reset, except ss_cold at +15
LSB (1.06 LSB and two auto-resets; the +15 LSB rows are held at tt only,
where it gave 0.078 LSB and none). ff_cold +0.8 and +15 LSB were stopped
unfinished at the end of the session. A copy of the ss_hot +0.8 FS deck cut
at 320 ns also ran through with ``cw_da da vss 1f`` and ``cw_db db vss 1f``
in comparator_core. So the late clkc still makes whole-modulator runs stop,
now at other instants; the stops move with the step history and are not yet
understood.

Third round (trials on copies of 65a1624, each built with `make layout
extracted` and run with `signoff sim signoff/sc_integrator.toml shift` and
`shift_history` at tt, ss_hot, ss_cold and ff_cold on the extracted cell;
figures in that order, shift_match first, then shift_after_same_sign):

* 1, the rail short on ph2d and ph2db, the Cf units 1% low, and clkc = clk
  or ph1 (``xccna clkc clkb ccm``, ``xccnb ccm ph1b vss``, nmos 6u, and
  ``xccpa``, ``xccpb`` pmos 6u, with the input inverter at 2u/4u), so that
  the comparators decide at the end of ph2 where v2 is settled: 3.53, 3.74,
  6.95 and 3.76%, and 0.98, 0.95, 0.91 and 0.83% (4.49% and 6.13% at tt and
  ss_cold on the schematic). Every step right after one of the other sign
  came out 2.5 to 6% short. Probed at tt (a copy of the run folder that
  saves more nodes), the comparators fired 0.18 ns after the rise of clk
  and the top plates let go at 0.43 ns; their kickback moved v2 by -14 mV
  at 0.3 ns, and v2 then ended 7.8 mV (3%) beyond its value at the end of
  ph2, where it stayed. With the quantizer's clock tied low the same deck
  kept v2 and the return step landed at +1.25 mV. Kickback that reaches
  the summing node while the top plates are still on it is kept.
* A comparator clock from an ideal source 1, 2 and 4 ns before the rise of
  clk (same circuit): at tt the steps were 0.9% large at 1 ns, but at
  ss_cold v2 had not settled (the steps drifted 3.3, 6.7 and 14.3 mV after
  the pairs). The transfer settles from ph2d, about 3 ns after the fall of
  clk, with a time constant of about 2 ns, and reaches its last 0.1% only
  13 ns after the fall of clk at tt and at ss_cold.
* 2, the clkc of this tree (ph1), the Cf units 1% low, and the short and the
  four vcm switches on ph1d and ph1db, so that the rails stay at the code
  until the top plates sit at cmi: 1.99, 1.80, 2.03 and 2.35% (ratio mean
  1.017, 1.012, 0.995 and 1.018), and 1.22, 0.51, 1.69 and 1.83%. 2a, the
  same with Cf units of the usual size: 0.99, 0.82, 2.95 and 1.33%, and
  0.24, 1.44, 2.59 and 0.84%; 2b, with Cf units 2.825 um high: 1.32, 1.14,
  2.65 and 1.67%, and 0.56, 1.13, 2.29 and 1.17%.

Probed at ss_cold on trial 2: when ph2 ends the switch xtsmp lets go on
ph2b and its dummy takes the charge back on ph2, 0.14 ns later, and in
between the summing nodes' common mode jumps by 43 mV. The output common
mode follows by -13 mV, and v2 moves by +8 mV where it sits at -240 mV and
by 0.1 mV where it sits near zero: at 1.08 V the two outputs at vcm plus
and minus 120 mV see different output resistances, so a common-mode jump
becomes a differential one that grows with v2. At the comparator instant
(ph1, 1.8 ns after clk) it was still +3 mV, a step about 1.5% short at
ss_cold and 0.7% large at tt, which no trim of Cf serves at all corners.

* 2c, 2a with the top-plate switches at 20u (ng=2) and their dummies at
  10u: 0.78, 0.84, 1.95 and 1.06%, and 0.15, 1.59, 2.67 and 0.81%.
* 2d, 2c with the unit drivers at 8u (pmos) and 1u (nmos): 0.85, 0.89, 2.16
  and 1.10%, and 0.14, 1.73, 2.42 and 0.83%.
* 2e, 2c with the short and the vcm switches back on ph2d and ph2db, as in
  399e6d7: 0.94, 0.84, 1.51 and 1.34%, and 0.16, 1.59, 2.34 and 0.46%. At
  ss_cold the -1 after -3 and the +1 after +3 were both 2.3% short, while
  the steps after a code of the other sign were within 1.1%.

Put in as 5bc2e1c and backed out: 2e (``xrsn rhigh ph2db rlow``
16u/0.3u and ``xrsp rhigh ph2d rlow`` 16u/0.13u, ``xtsmp``/``xtsmn`` 20u
ng=2, ``xdump``/``xdumn`` 10u ng=1, Cf units and clkc as before). Before
it went in, `signoff sim signoff/geoar.toml modulator_dc` with it at the
four corners and four inputs, sixteen runs side by side, had none stopped,
dc_code 0.0016 to 0.081 LSB with no auto-reset and model_agreement at most
0.055 LSB. At ss_cold and +15 LSB, which no row holds, it gave 1.07 LSB and
two auto-resets; a copy of that run with the extracted cell of 65a1624 gave
1.08 LSB and two auto-resets too, so that case is not new.

The clean-clone .ci/run of 5bc2e1c failed (exit 1). Its rows: shift_match
0.94, 0.84, 1.51 and 1.34%, shift_after_same_sign 0.16, 1.59, 2.34 and
0.46% (still missed at ss_cold), shift_match_mismatch 1.67% (mean plus
three sigma of 10 samples; 2.02% on 65a1624, so met), dc_code 0.0016 to
0.081 LSB with no auto-reset, model_agreement at most 0.055 LSB, power
2.47 mW, DRC clean and LVS matched. Two runs stopped with 'timestep too
small': test_mode at tt, where one ramp deck stopped at 876.7 ns on both
tries (in the quantizer's ladder) and another at 345.4 ns ran on its
second try, so test_mode_thresholds gave no value; and the shift block run
of model_sndr at ss_cold on the copy with the planted fault
ota_fc_tail_narrow (223.0 ns, 'trouble with node vcm'), so that fault went
uncaught. The thirteen modulator_dc runs took 1037 to 1291 CPU seconds
each (806 to 958 in the run of ceac77f), and the models configuration
3861 s; one more single-thread run shared the eight cores for its first 25
minutes. The session was too short to find those stops and run .ci/run
again, so the circuit went back to that of 65a1624 (ec65e17), and
shift_after_same_sign stays in signoff/pending. The next attempt can start
from 2e, with the stops of test_mode and of the faulted shift block run to
be found first.

Probed 0.05 ns before each fall of ph1 at ss_cold (a copy of the
2e shift_history run folder that saves the plates of units 13 to 18 of
both sides), from instant 16 to 26: the rails sat 2.1 and 2.5 mV above
vcm and every bottom plate 8.5 to 11.4 mV above it. A plate whose unit has
its pmos on sat about 1.1 mV above one whose nmos is on, and a plate that
came from the other reference another 1 to 2 mV apart. In ph1 the code of
the last transfer still selects the device, and near vcm both devices have
about 0.54 V of gate drive, little above their thresholds at ss and -40 C,
so the plates keep the last code by about 2 mV. Those values were read
inside the kick of the ph1 edge; 0.3 ns earlier the plates sat 0.1 to 2.5 mV
above vcm. Over the three units that a three-position step moves on each
side, 2 mV would be about the 2.3%, but the fourth round below shows that
the plates no longer carry the error.

Fourth round. Trials on copies of the run folders of 2e at ss_cold (the
extracted cell of 5bc2e1c, tb/shift_history.sp), changed in the netlist
and run again with `ngspice -b`; figures are shift_after_same_sign first,
then the steps after a code of the other sign:

* the unit drivers four times as wide (``w=16u`` and ``w=2u`` in place of
  4u and 0.5u, in the extracted netlist): 3.00 and 1.19%. The plates then
  follow the rails to within 0.6 mV, and the rails come back to vcm more
  slowly (16 mV at 4 ns into ph1 against 3.4 mV);
* every bottom plate tied to vcm through an ideal switch (100 Ohm) while
  ph1 is high: 2.33 and 1.32%, the same as 2e (2.34 and 1.11%). So with the
  rail short the plates no longer carry the error. On the cell of 65a1624
  the same switches take 5.97% to 2.54%;
* the bench clock at 62.5 ns (both phases twice as long): 0.19 and 0.65%;
  at 40 ns with ph1 as before and ph2 9 ns longer: 0.75 and 0.93%; at 40 ns
  with ph2 as before and ph1 9 ns longer: 2.23 and 0.91%. The error is the
  part of the transfer that has not settled at the end of ph2, which the
  next transfer completes;
* probed at ss_cold: when ph2 connects the top plates, which sit at cmi,
  13 mV below the summing nodes, the summing nodes drop in common mode and
  v2 moves 65 mV the wrong way, from -355 to -420 mV, before the transfer
  starts on ph2d; the transfer then slews at about 50 mV/ns and is still
  0.1 to 0.5 mV off at the summing nodes when ph2 ends;
* a shift array without vcm (each unit reset in ph1 to refn or refp, half
  of each side either way, rails held at refp and refn, the code gated by
  ph2d through ideal gates): 0.24 and 2.42%, shift_match 0.51% at ss_cold
  and 1.07% at tt. The same with switched rails and one reset switch a
  unit (``Xrs`` nmos 1u/0.13u to refn on ph2db, pmos 2u/0.13u to refp on
  ph2d): 1.51 and 1.62%, shift_match 1.57% at ss_cold and 2.18% at tt. Not
  kept: it needs 64 more devices in the drawn array and gains nothing once
  the plates are no longer the cause;
* the bias current of ota_fc raised (``xmp6`` in bias.sp, 10u/2u): 13u gave
  1.52 and 0.99%, 14.5u 1.35 and 0.93%, 16u 1.24 and 0.88%; on the cell of
  65a1624, 16u gave 4.73% and 16u with the ideal plate switches 1.16%.

At ss_hot the extracted shift bench (tb/shift.sp) then lost accuracy on
the largest step, where v2 swings to 6 D and the output of the fold sources
has least headroom: shift_match 0.84% with 10u, 1.38% with 13u, 1.75% with
14.5u and 2.15% with 16u (ratio_up3 0.979). 13u is kept with 2e: the
transfer then settles in time at ss_cold, and ss_hot keeps a margin.

2e with ota_fc at 13 uA (``xmp6 ib_fc pb vdd vdd sg13_lv_pmos w=13u l=2u``),
built with `make layout extracted`, before it went in, each a `signoff
sim` run of this tree: shift_match 0.53, 1.38, 0.78 and 0.92% and
shift_after_same_sign 0.29, 1.13, 1.52 and 0.08% at tt, ss_hot, ss_cold and
ff_cold (extracted); at the crossed corners (`signoff sim tb/crossed.toml
shift --samples 0` and `shift_history`) shift_match 1.61, 1.19, 1.26 and
1.17% and shift_after_same_sign 1.24, 1.02, 0.52 and 0.19% at ff_hot_low,
ss_bcs_cold, ff_wcs_cold and ff_wcs_hot; shift with mismatch at tt 0.89%
(mean plus three sigma of 10 samples); sc_ota_gain 68.5, 62.7, 71.9 and
72.4 dB, ota_fc_pm 82.2, 77.8, 78.0 and 78.5 deg and ota_fc_cm_pm 92.7,
91.0, 87.1 and 93.8 deg (schematic); power 2.81 mW at tt (2.47 mW with
10 uA); test_mode at tt ran through with test_mode_thresholds 1 mV; and
model_sndr at ss_cold on a copy with the planted fault ota_fc_tail_narrow
ran through its block runs and gave 20.3 dB, so that fault is caught
there. modulator_dc was not run before the .ci/run.

The clean-clone .ci/run of ea05867 (2e with ota_fc at 13 uA) failed (exit
1). The drawn integrator's configuration ended SIGNOFF PASS with the
figures above. In the models configuration every row that gave a value was
met: dc_code 0.0063 to 0.075 LSB with no auto-reset in the eleven runs that
ran through, dc_code_full_scale 0.078 LSB, model_agreement at most 0.055
LSB, shift_match_mismatch 0.89%, sndr 75.27 dB at ss_hot, power 2.81 mW,
test_mode_thresholds 1 mV, and the three planted faults caught. But
modulator_dc at ff_cold and 0.8 FS stopped with 'timestep too small' at
4.689 us, 'cause unrecorded', and its second try with a 1.9 ns step
(0.089 LSB) is void, so dc_code, dc_resets and model_agreement gave no
value there. The runs took 884 to 1156 CPU seconds each (806 to 958 in the
run of ceac77f), and the models configuration 3345 s.

The latch sources da and db of comparator_core were the only nodes of that
cell without a wire estimate, and a copy of a stopped deck in design note
33 had run through with 1 fF on each. They now have 1 fF each (``cw_da``,
``cw_db``), with the circuits of ea05867 otherwise unchanged; no
whole-modulator run was made with them before the .ci/run.

Run again outside CI (copies of that run folder, `ngspice -b`, one thread
each): the deck with its first ``.tran 2n`` stopped at 4.68866 us as in
CI, and the same deck with ``cw_da`` and ``cw_db`` of 1 fF in both copies
of comparator_core ran through to 5.48 us.

The clean-clone .ci/run of 9914bca (ea05867 with those two capacitors)
was seen to fail the same way before it ended: modulator_dc at ff_cold and
0.1 FS stopped with 'timestep too small' at 2.626 us, and it ended with exit
1, where test_mode at tt also stopped (the third part of its fine
staircase, at 0.158 us; design note 34). So the capacitors move the stops
and do not remove them. The circuits went back to those of 65a1624
(spice/sc_integrator.sp, layout/sc_integrator.tcl, spice/bias.sp and
spice/comparator_core.sp), whose clean-clone .ci/run (ec65e17) was green.
Design note 34 found where these stops lie and holds the steps short
there; the circuits of ea05867 (without ``cw_da`` and ``cw_db``) are back
in the tree with it.

Found on the way and left as it is (no row covers it): at ss_cold the
loop path of test_mux does not follow the output that rises. In the probe
of trial 2, qn stayed 25 to 50 mV below v2n through the whole cycle while
v2n sat at 0.61 to 0.66 V, and qp followed v2p at 0.42 V to within 1 mV.
So near 0.6 V at ss, 1.08 V and -40 C that transmission gate hardly
conducts (its comment gives about 1.3 kOhm at ss_cold), and the quantizer
sees a smaller, lagging v2 when v2 is large. Its devices were not probed
further. The shift benches read v2 itself, not qp - qn.

32. Cost of the whole-modulator runs in CI
==========================================

In the stopped run of 399e6d7 each modulator_dc run took about 41 minutes
of simulation (nine runs and the eight runs of the drawn cell's
configuration side by side) and then 9 to 11 minutes (model_wall_s 553 to
683 s) for the model's block runs, which every one of the 13 runs and the
four model_sndr runs made again for its corner. Those block runs are now
made once a corner: geoar.params.cached_parameters keys them by the header
without its dc_input lines, the netlist, the supply and the files of tb/
and spice/, and the first run at a corner makes them under a lock in
build/params while the others wait and read them (tests/test_params.py).
In the clean-clone .ci/run of cf4d581 the nine first modulator_dc runs
made three sets, one a corner, and got the same dc_code and model_agreement
figures as the run of a76e256 to the last digit; so the 13 runs make four
sets where they made 13, about 90 CPU-minutes less. model_sndr makes its
own set at each corner in that run: its list of cells has no overrange, so
its netlist is another file and the key differs.

Since then model_sndr lists the same cells as modulator_dc, in the same
order, and the key leaves out comment lines (the bench's name that signoff
writes at the head of the netlist), so the two benches share one set a
corner; the eight decks of a set run side by side, one ngspice each
(tests/test_params.py).

33. Cost of the whole-modulator runs, second look
=================================================

The project's CI of 40074c6 and of 8b51353 was stopped at 7200 s. Profile
of a copy of the modulator_dc deck at tt and 0.1 FS, cut to 20 cycles after
the release, with the extracted cell of b09d7dd and `rusage all`: 244 s,
of which 207 s load the devices, 16 s factor and 5 s solve, for 25897
Newton iterations and 6941 time points (1549 rejected). The same cut deck
on schematics alone (673 MOSFETs against 881) took 183 s. A PSP103
evaluation costs about 10 us here and an rppd segment 0.7 to 1.9 us, so the
MOSFETs set the time. The extracted cell holds 411 of them where its
schematic holds 301, because Magic writes every finger as a device.

Trials on that cut deck, CPU seconds of runs side by side:

* ``.options xtrtol=7`` (ngspice's usual trtol in place of the 1 that it
  sets once XSPICE devices are present): 14991 iterations and 3172 time
  points, the same codes over 19 cycles, 129 s against 212 s; xtrtol=3 gave
  19576 iterations and xtrtol=2 21368. With xtrtol=7 in tb/modulator_dc.sp,
  tb/test_mode.sp and tb/power.sp, `signoff sim signoff/geoar.toml
  modulator_dc` at ss_cold and ff_cold stopped with 'timestep too small' in
  six of eight runs, between 157 and 377 ns, while the comparators fire.
  Not kept. A copy of the ss_cold +0.8 FS deck cut at 420 ns, which stopped
  at 376.9 ns, ran through with ``cw_da da vss 1f`` and ``cw_db db vss 1f``
  in comparator_core; one run, not followed further.
* ``chgtol=1e-13``: 'timestep too small' at 1.0 us. Not kept.
* rdac with four or two rppd segments a unit (l=150.96u and 301.91u, which
  keep the unit at 307 kOhm) instead of eight: the same iterations and 7%
  and 11% less time (197 s against 212 s, 235 s against 263 s). Not kept:
  four segments keep 94% of the distributed delay and two 75%, for a small
  gain.
* PSP103 compiled here from the kit's Verilog-A with openvaf: 9% less load
  time over six cycles, with other iteration counts. Not kept; the kit's
  compiled model stays the reference.
* Fingers merged: 134 s against 171 s (22% less), the same codes over all
  19 cycles. Kept, as below.

geoar/merge_fingers.py writes the fingers of Magic's extraction that are
the same device (model, nets, width, length, junction areas and perimeters,
drain and source in either order where the kit allows) once with m; 411
MOSFETs become 220. Two traps shaped it. PSP103 takes the junction
sidewall as PS less the gate-edge width and clips it at zero, so junction
values are never pooled, only identical fingers counted. The kit's
subcircuit computes all four junction values itself when as is zero, so a
finger with a zero as keeps its drain and source in order. `make
extracted` runs `signoff extract signoff/sc_integrator.toml sc_integrator
-D merged=` (Magic's own netlist) and the script, and both configurations
name the result as the cell's extracted netlist, which signoff checks
against the schematic and Magic's capacitance. Group by group, separate
and merged fingers gave the same DC currents and 1 MHz capacitance (1e-6
apart) and the same transient waveforms at ss and -40 C (1e-10 V apart).

In the benches the two netlists then differ a little:

============================  ================  ================
figure                        Magic's netlist   fingers merged
============================  ================  ================
shift, tt, error_pct          1.055             1.088
shift_history, ss_cold        6.097, 1.956      5.968, 2.198
same, reltol=1e-4             6.138, 1.947      5.972, 2.197
same, rshunt=1e12             5.892, 2.315      5.886, 2.316
modulator_dc, tt, code error  0.0594 to 0.0859  the same to 4 digits
============================  ================  ================

(shift_history gives error_pct and error_other_pct; `signoff sim
signoff/sc_integrator.toml shift --corner tt` and `shift_history --corner
ss_cold`, with and without ``-D merged=``, and copies of their decks with
the options changed.) The difference goes with rshunt: ngspice puts it on
every node, and each PSP103 instance has three internal nodes (7009
equations against 6436 in the cut deck), so the 191 fingers that the merge
removes took 573 shunts of 1 GOhm with them. With rshunt=1e12 the two agree
within 0.01 points. The same table shows that rshunt=1e9 itself moves the
ss_cold figures of the shift_history bench by 0.2 to 0.4 points.

In the clean-clone .ci/run of ceac77f, the first with the merged netlist,
the drawn integrator's configuration took 364 s (992 s in that of cf4d581)
and the models configuration 3045 s. The 13 modulator_dc runs took 862 to
1152 s each, with 806 to 958 CPU seconds of simulation where another run
had made the block runs, against about 1200 s of simulation a run before
(four runs side by side). The extracted shift moved with the netlist:
shift_match 1.09, 0.84, 1.38 and 1.47% at tt, ss_hot, ss_cold and ff_cold
(1.05, 0.79, 1.78 and 1.45% in the run of a76e256), shift_after_same_sign
0.11, 1.62, 5.97 and 0.66%, and the shift with mismatch at tt 2.02% (mean
plus three sigma of 10 samples; 2.57% before). The planted fault
ota_fc_tail_narrow went uncaught there: it narrowed the tail in the
schematic only, and signoff refused the merged netlist, which no longer
matched, so the SNDR runs gave no value. The fault now narrows the tail in
the layout too and rebuilds it with `make layout extracted`; on such a copy
`signoff sim signoff/geoar.toml model_sndr --corner tt` gave gain_fc_db
37.5 and an SNDR of 18.8 dB against 68.

The clean-clone .ci/run of c66a253, with the fault narrowed in both views,
ended with exit 0 in about 50 minutes (models configuration 2819 s, drawn
integrator 371 s): every figure of both configurations equal to that of
ceac77f, the three planted faults of geoar and the layout fault of
sc_integrator caught, and only the rows of signoff/pending open.

34. Steps held short while clockgen switches
============================================

The four stops of design note 31 were run again outside CI from copies of
their decks (`ngspice -b`, one thread each, the first ``.tran 2n``
restored), and each stopped at the same time as in CI. The time points
that they wrote up to the stop place every one of them just before ph1d
rises, with the step growing:

==========================================  ==========  ============  =================
deck                                        stop        after edge    last steps
==========================================  ==========  ============  =================
modulator_dc, ff_cold, 0.8 FS (ea05867)     4.68866 us  1.161 ns      26, 42, 45 ps
modulator_dc, ff_cold, 0.1 FS (9914bca)     2.62615 us  1.154 ns      26, 40, 44 ps
test_mode, tt, fine part 3 (9914bca)        0.15791 us  1.664 ns      42, 56, 70 ps
test_mode, tt, fine part 2 (9914bca)        0.65794 us  1.693 ns      not kept
==========================================  ==========  ============  =================

(after edge: time after the start of the rising clock edge. The time
points of fine part 2 were overwritten by its second try, which stopped at
0.15791 us.) Copies of the modulator_dc
deck cut to 24 cycles and saving the clocks give the 50% crossings of
clockgen's outputs, in ns after the rising edge and after the falling edge
(at 15.625 ns):

=========  ======  ======  ======  ======  ======  ======  ======  ======
corner     ph2 ↓   ph2d ↓  ph1 ↑   clkc ↑  ph1d ↑  ph1 ↓   ph2 ↑   ph2d ↑
=========  ======  ======  ======  ======  ======  ======  ======  ======
ff_cold    0.29    0.75    0.88    0.92    1.35    15.85   16.46   17.41
tt         0.43    1.05    1.25    1.29    1.90    15.93   16.84   17.89
ss_hot     0.58    1.60    1.91    2.00    2.88    16.06   17.41   18.68
ss_cold    0.57    1.60    1.93    2.00    2.92    16.06   17.44   18.89
=========  ======  ======  ======  ======  ======  ======  ======  ======

(tt from a copy on the circuits of 65a1624, the other corners on those of
ea05867; clockgen is the same in both.)

ph1d rises at 1.35 ns at ff_cold and 1.90 ns at tt, 0.2 ns after the
stops. Between 1.0 and 1.2 ns after the edge the ff_cold copy stepped by
39 ps in the median and 77 ps at most, so the point that diverged was a
step of 45 to 90 ps while the ph1d driver switched. This is the failure of
design note 20 (a step across a switching node, Newton diverging in the
kit's compiled models, every retry inheriting the NaN), 1.2 to 1.7 ns
after the edge where vstep held only its first 60 ps. The 1 fF of
``cw_da`` and ``cw_db`` moved the stops by changing the step sequence; it
did not make them.

The bench (tb/geoar_core_bench.inc, used by modulator_dc, test_mode and
power) now holds vpace in place of vstep: a PWL source that drives only
1 kOhm, with corners 50 and 60 ps into every clock edge and then every
100 ps from 0.2 to 3.4 ns after it, repeated every half period. Each
corner is a breakpoint, after which ngspice restarts from a tenth of its
step, so the steps stay below about 50 ps while clockgen, the comparators
and the switches change state, up to the rise of ph2d at ss (3.3 ns after
the falling edge). vphase of tb/test_mode.sp (a corner 0.55 ns after every
edge) lies inside those windows and is gone. The changed lines::

    -vstep   step     0        pulse(0 1 {2 * period + 50p} 10p 10p {period / 2 - 10p} {period / 2})
    -rstep   step     0        1k
    +vpace   pace     0        pwl(
    ++       0 0  10p 1  150p 0  250p 1  ...  3250p 1  3350p 0
    ++       {period / 2} 0) r=0 td={2 * period + 50p}
    +rpace   pace     0        1k

(the form that stands; the first form, in the table below as 'vpace,
first form', had the same corners counted from the start of each edge,
``0 0  0.05n 1  0.06n 0  0.2n 1 ... 3.4n 1  {period / 2} 0`` with
``td={2 * period}``.)

Trials on the 24-cycle copy of the ff_cold 0.8 FS deck of ea05867 (CPU
seconds, up to ten runs side by side; points a clock period after the
start):

====================================================  ========  ========  ======
holder                                                ff_cold   ss_cold   points
====================================================  ========  ========  ======
vstep alone (the bench before)                        213       202       198
corners every 100 ps, 0.2 to 2.0 ns after each edge   258       257       321
corners every 50 ps, 0.2 to 2.0 ns after each edge    331       348       451
corners every 100 ps, 0 to 3 ns after each edge       310       301       424
``.tran 2n {tstop} 0 0.1n`` (maximum step 0.1 ns)     330                 439
``.tran 2n {tstop} 0 0.05n``                          446                 716
vpace, first form (every 100 ps, 0.2 to 3.4 ns)       333       302       437
====================================================  ========  ========  ======

A maximum step of 0.1 ns everywhere costs as much as vpace and leaves
steps of up to 0.1 ns inside the edges; vpace gives its points to the
edges. With corners every 100 ps to 2.0 ns the two stopped ff_cold decks ran
to 5.48 us (1253 and 1170 CPU seconds). With vpace the two test_mode parts
ran to their ends (195 and 193 CPU seconds), where the part 3 copy without
it stopped at 0.15791 us again.

The .ci/run of 2d3143f (the first form of vpace) was stopped after
modulator_dc at ff_cold and -0.7 FS stopped at 1.875 us, and the copy of
the 0.1 FS ff_cold deck of 9914bca with that form stopped at 2.78125 us:
both exactly at the start of a rising clock edge (the copy within 1e-22 s,
after steps of 2 ns through the quiet half of the period and one of 0.58
ns that landed on the edge; the time points of the CI run were overwritten
by its second try). The copy run again with `set ngdebug`: every retry
reported a NaN at node inp, so Newton had diverged at the first step from
the edge. This is the form of stop that design note 20 found before vstep.
The first form began and repeated its waveform on that instant, on the
corner of vclk. In the ngspice sources read (vsrcacct.c of an older
release), breakpoints closer than a minimum spacing (5e-5 of the maximum
step, 0.1 ps here) are merged, and a PULSE or PWL source sets its next
breakpoint only when the run lands on one of its own corners, so one of
the two sources can lose its next corner at a shared instant, and the
step after it can cross the whole edge. That this is what happened was not
traced in ngspice 45 itself. vpace now begins and repeats 50 ps into each
edge, with the same corners, and none of them falls on one of vclk.

With the second form, copies of the two decks that had stopped with the
first (modulator_dc at ff_cold and -0.7 FS from the .ci/run of 2d3143f,
and the 0.1 FS ff_cold deck of 9914bca) ran to 5.48 us, in 1760 and 1705
CPU seconds beside a .ci/run; the 0.8 FS ff_cold deck of ea05867, which had
stopped at 4.68866 us with vstep alone, ran to its end with the first form
(1648 CPU seconds). These copies show that the known stops are gone, not
that no other step can diverge: the compiled models still have no voltage
limiting.

The clean-clone .ci/run of 87ac1aa (the circuits of ea05867 and vpace in
its second form) ended with exit 0 in about 84 minutes, two of the copies
above running beside it for its first 40 minutes: SIGNOFF PASS for both
configurations (models 5018 s, drawn integrator 518 s), every row met, the
three planted faults of geoar and the layout fault of sc_integrator caught.
All 13 modulator_dc runs and the test_mode and power runs reached their
ends at the first try: dc_code 0.0016 to 0.0813 LSB with no auto-reset,
dc_code_full_scale 0.078 LSB, model_agreement at most 0.0625 LSB,
test_mode_thresholds 1.0 mV, power 2.81 mW; shift_after_same_sign 0.29,
1.13, 1.52 and 0.08% and shift_match 0.53, 1.38, 0.78 and 0.92% at tt,
ss_hot, ss_cold and ff_cold, shift_match_mismatch 0.89% (all extracted).
The modulator_dc runs took 1487 to 1914 CPU seconds each (806 to 958 in
the run of ceac77f), 27453 s in all.

35. Crossed corners with ota_fc at 13 uA
========================================

`make crossed` was run again on the tree of 0b1284b (52 runs, the second
integrator extracted, all of them to their ends, `build/crossed/table.md`,
outside CI). The table gives the main figures at the four crossings.

============================  ============  ============  ============  ============
Figure                        ff_hot_low    ss_bcs_cold   ff_wcs_cold   ff_wcs_hot
============================  ============  ============  ============  ============
ota_fc gain (dB)              58.0          70.0          74.1          66.9
ota_fc_loop margins (deg)     82.8, 97.4    80.1, 87.4    78.1, 93.2    77.3, 96.4
ota_miller_loop margins       73.4, 59.3    75.5, 62.6    79.6, 71.0    80.2, 72.0
shift error (%)               1.61          1.19          1.26          1.17
shift after same sign (%)     1.24          1.02          0.52          0.19
overrange fire, hold (D)      8.58, 8.13    10.15, 10.14  11.07, 10.36  9.51, 8.82
v1 in reset, worst (mV)       2.5           6.9           0.9           1.3
bias start-up (us)            0.17          0.19          0.14          0.16
model SNDR at -6 dBFS (dB)    75.9          78.5          77.9          75.5
v1 and v2 swing (LSB, D)      57.5, 17.1    57.9, 17.5    104.1, 21.7   105.1, 21.2
============================  ============  ============  ============  ============

(loop margins in the order differential and common mode; all figures on
schematics except the shift rows and the overrange bench, which hold the
extracted integrator.) Every row of the limits is met at the four
crossings; sndr_stretch (80 dB, a stretch row) is missed there as at the
locked corners. shift_match at ff_wcs_hot, which missed in design note 30
(2.37%), is now 1.17%. The lock-up bench (build/lockup/lockup_tb, run by
hand) with these swings and the overrange hold figure as the trip (57.5
LSB, 17.1 D and 8.1 D; 57.9, 17.5 and 10.1; 104.1, 21.7 and 10.4; 105.1,
21.2 and 8.8) finds no lock-up and no trap in 368 cases each.
