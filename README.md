# GEOAR

GEOAR is one channel of the I/Q baseband ADC of a direct-conversion Bluetooth
receiver on IHP SG13G2. It is a second-order hybrid continuous/discrete-time
delta-sigma modulator clocked at 32 MHz with an OSR of 32 over a 500 kHz band,
built from 1.2 V sg13_lv devices, rppd resistors and cap_cmim capacitors. An
11-level quantizer emulates a 33-level one by auto-ranging: the second
integrator subtracts a window shift and a range register adds the same shift
back in the logic.

## 1 Block diagram

The diagram below shows the signal path of one channel.

```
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
```

## 2 Results

The table below gives every locked row at the four locked corners, from the
run of `.ci/run` on a clean clone of 87ac1aa (the circuits and benches of
this tree; the commit after it changes documents and recorded results
only), with the input driven from 50 Ohm a side and refp, refn and vcm from
5 Ohm. A figure marked E comes from a simulation with the second integrator
extracted from its layout (Magic's extraction, with the fingers that are the
same device written once with m, design note 33) and every other cell from
its schematic, S from schematics alone, and M from the real-number model
with parameters from block runs at the same corner. The logic figures come
from RTL simulation and from the routed, extracted logic. Rows not met stand
in signoff/pending, which CI prints. The datasheet, doc/datasheet.rst, gives
the same figures with the margins and plots.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| dc_code, mean code error at -0.7, 0.1, 0.8 FS (LSB) | 0.5 | 0.059, 0.002, 0.066 E | 0.059, 0.014, 0.058 E | 0.036, 0.006, 0.034 E | 0.059, 0.006, 0.081 E | modulator_dc |
| dc_resets, auto-resets in those runs | 0 | 0, 0, 0 E | 0, 0, 0 E | 0, 0, 0 E | 0, 0, 0 E | modulator_dc |
| dc_code_full_scale, +15 LSB (LSB) | 0.5 | 0.078, no auto-reset E |  |  |  | modulator_dc |
| power at 1.2 V and 27 C (mW) | 3.5 | 2.81 E |  |  |  | power |
| shift_match (%) | 2 | 0.53 E | 1.38 E | 0.78 E | 0.92 E | shift |
| shift_match_mismatch, mean + 3 sigma of 10 samples (%) | 2 | 0.89 E |  |  |  | shift |
| sc_ota_gain (dB) | 55 | 68.5 S | 62.7 S | 71.9 S | 72.4 S | ota_fc |
| ota_fc_pm, ota_fc_cm_pm (deg) | 60, 45 | 82.2, 92.7 S | 77.8, 91.0 S | 78.0, 87.1 S | 78.5, 93.8 S | ota_fc_loop |
| ota_miller_pm, ota_miller_cm_pm (deg) | 60, 45 | 76.3, 67.6 S | 79.5, 58.2 S | 81.2, 68.7 S | 72.5, 64.2 S | ota_miller_loop |
| threshold_sigma, 30 samples (mV) | 6 | 4.40 mean RMS S |  |  |  | quantizer_offset |
| test_mode_thresholds (mV) | 2 | 1.0 E |  |  |  | test_mode |
| bias_startup (us) | 10 | 0.17 S | 0.22 S | 0.20 S | 0.13 S | bias_startup |
| decision_time, stretch (ns) | 2 |  | 0.94 S |  |  | comparator_speed |
| overrange_fire, overrange_hold (D) | 8 min, 15 max | 10.9, 10.2 E | 9.6, 9.3 E | 10.3, 9.6 E | 11.0, 10.3 E | overrange |
| overrange_margin (ns) | 0 | 1.36 E | 1.64 E | 1.89 E | 1.14 E | overrange |
| reset_offset, v1 in reset at -0.7, 0.8, 1 FS (mV) | 16 | 1.5, 1.7, 2.1 S | 2.9, 3.3, 4.1 S | 4.1, 4.7, 5.9 S | 0.8, 0.9, 1.1 S | ct_reset |
| model_agreement, model against transistors at -0.7, 0.1, 0.8 FS (LSB) | 0.25 | 0.023, 0.008, 0.023 M/E | 0.047, 0.000, 0.062 M/E | 0.039, 0.000, 0.047 M/E | 0.023, 0.008, 0.000 M/E | modulator_dc |
| sndr, 100 kHz at -6 dBFS (dB) | 68 | 77.1 M | 75.3 M | 77.6 M | 78.7 M | model_sndr |
| sndr_stretch (dB) | 80 | 77.1 M | 75.3 M | 77.6 M | 78.7 M | model_sndr |
| logic_bench, logic_reset, logic_route | 0 | 0, 0, 0 |  |  |  | logic_bench, logic_reset, logic_flow |
| logic_setup, logic_hold at the slow and fast corners (ns) | 0 | 0.139, 0.168 |  |  |  | logic_flow |

The drawn second integrator has its own sign-off (signoff/sc_integrator.toml),
which ends SIGNOFF PASS: DRC clean in the kit's KLayout deck, LVS matched,
30771 um2, the planted layout fault caught, and the shift bench on its
extracted netlist with the figures of the shift_match row above; its own row
shift_after_same_sign (2%) gives 0.29, 1.13, 1.52 and 0.08% at tt, ss_hot,
ss_cold and ff_cold (design notes 31 and 34). ota_fc takes its input common mode from a replica of its own input
stage (about 0.8 V) and
its top-plate switches are pmos (design notes 26 and 27). The block runs give
these further figures, none of them a row: hold-phase margin of the second
integrator 66 to 74 deg (design target 45; ota_fc_loop in the same
`.ci/run`, schematic), and, from runs of the ota_fc bench before ota_fc
took 13 uA (design note 27, schematic), output common-mode error of ota_fc
within 8 mV of vcm and the operating point of its input stage with the
tail 0.29 V and the pair 0.45 V above saturation at ss_cold. The lock-up bench (`make lockup`) finds no lock-up and no
trap in 368 restarts at each corner's measured swings and overrange trip,
and at those of the four crossed corners of design note 30. `make crossed` on
this tree (design note 35, outside CI) meets every row at the four
crossings, with shift_match 1.17 to 1.61% and shift_after_same_sign 0.19
to 1.24%.

The whole `.ci/run` of 87ac1aa took about 84 minutes on eight cores, two
other simulations running beside it for its first 40 minutes. The models
configuration took 84 minutes, with 13 whole-modulator runs of 27 to 41
minutes each including the model's block runs (458 minutes in all; vpace of
design note 34 holds their steps short in every clock edge), model_sndr at
about 3 minutes a corner, test_mode at 15 minutes, power at 12 minutes and
the shift bench 14 runs of up to 2.6 minutes, and the drawn integrator's
configuration 9 minutes beside it. No whole-modulator run needed the second
run with a smaller step (design note 28).

## 3 Tools

GEOAR needs the following tools on the path.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | the logic in ngspice (through `ngspice vlnggen`) and the lock-up bench |
| Python 3 with numpy and pytest | measurement, the production tester and the tests |
| Icarus Verilog 13 | the reset test of the logic |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the logic from RTL to a routed layout |
| Magic 8.3 | the layout of the second integrator (layout/sc_integrator.tcl) |
| KLayout with its Python module (`$PYTHON_EXE`) | the picture of that layout and the DRC of the routed logic |
| ImageMagick (`magick`) | the plots, where matplotlib is not installed |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, Magic's device generators, DRC and LVS decks |

## 4 Use

Both commands do their own set-up on a fresh machine. The first runs the whole
modulator at typical on a DC input of 0.1 of full scale, prints the cycle that
the simulation has reached every few cycles, and ends with the mean code, the
model's mean code on the same input and the time (about 30 minutes on one
thread):

    make dc DC_INPUT=0.1

The second runs the tests, and .ci/run calls it after the sign-off:

    make check

`make signoff` runs `signoff run signoff/geoar.toml`, and `.ci/run` builds
everything from source, signs off every configuration in signoff/ side by
side, prints the time of every bench and signoff/pending.

The following targets are run by hand and their results are recorded in
doc/notes.rst.

| target | what it does |
|---|---|
| `make layout` | draws the second integrator into build/layout/sc_integrator.gds |
| `make extracted` | Magic's extraction of that layout (`signoff extract`) and the same with identical fingers merged, build/extracted/sc_integrator.merged.spice, which the sign-off simulates; `make all` runs it |
| `make layout-plot` | redraws doc/sc_integrator_layout.png from that GDS |
| `make clip-levels` | measures the integrator swings and the overrange trip at the four corners into tb/clip_levels.txt (about 20 minutes on four threads) |
| `make lockup` | the held-input sweep of the ideal loop with each corner's levels |
| `make logic-bench`, `make logic-reset` | the self-checking bench of the logic and its reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic in build/flow (about 4 minutes on two cores), with slack and violations |
| `make sndr-sweep CORNER=ss_hot` | the model from -80 to 0 dBFS with the parameters that `signoff sim signoff/geoar.toml model_sndr --corner ss_hot` left, into doc/results/sndr_sweep_ss_hot.csv, doc/sndr_vs_level.png and doc/spectrum.png |
| `python3 -m geoar.results record build/signoff/geoar`, then `plot` | the DC transfer and threshold tables of a sign-off run into doc/results, and their plots |
| `make crossed` | every block bench at the crossed corners of tb/crossed.toml, one table in build/crossed/table.md |

## 5 Contents

The repository is laid out as follows.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per cell |
| layout/ | the Magic script of the second integrator and its picture script |
| rtl/ | geoar_ctrl.sv and its d_cosim shell |
| model/ | the real-number model around geoar_ctrl |
| tb/ | ngspice benches, the lock-up bench, the logic bench and its reset test |
| flow/ | the OpenROAD flow settings and constraints of the logic |
| geoar/ | Python measurement, bench drivers and the production tester |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the Python code, with their cases and planted faults (faults/) |
| doc/ | datasheet, design review, design notes, plots and recorded results |
