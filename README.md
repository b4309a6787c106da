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

The table below gives every locked row at the typical corner (tt, 1.2 V,
27 C) and, where they were run, at the other corners. All figures come from
the schematic, that is transistors with estimated wire loads. No block is
drawn yet and the model is not built yet. Rows not met at every corner stand
in signoff/pending, which CI prints.

| row | limit | figure at tt | other corners | bench |
|---|---|---|---|---|
| dc_code_tt, mean code error at -0.7, 0.1, 0.8 FS | 0.5 LSB | 0.052, 0.006, 0.066 LSB | ss_hot 0.052, 0.006, 0.058 | modulator_dc |
| dc_resets_tt, auto-resets in those runs | 0 | 0, 0, 0 | ss_hot 0, 0, 0 | modulator_dc |
| power at 1.2 V and 27 C | 3.5 mW | 2.34 mW | | power |
| shift_match | 2 % | 1.01 % | ss_hot 2.45, ss_cold 4.67, ff_cold 0.54 (missed, pending) | shift |
| sc_ota_gain | 55 dB | 67.3 dB | 62.7 to 71.3 dB | ota_fc |
| threshold_sigma, 30 samples | 6 mV | 4.40 mV mean RMS | | quantizer_offset |
| test_mode_thresholds | 2 mV | 1.0 mV | | test_mode |
| ota_miller_pm, ota_miller_cm_pm | 60, 45 deg | 76.5, 67.5 deg | 72.8 to 81.5, 58.2 to 68.6 deg | ota_miller_loop |
| ota_fc_pm, ota_fc_cm_pm | 60, 45 deg | 97.5, 88.6 deg | 85.0 to 101.2, 86.7 to 91.4 deg | ota_fc_loop |
| bias_startup | 10 us | 0.16 us | 0.12 to 0.20 us | bias_startup |
| decision_time (stretch, ss_hot) | 2 ns | | ss_hot 0.94 ns | comparator_speed |
| sndr, model_agreement, logic rows | | not built yet | | pending |

The block runs give these further figures at tt, none of them a row: hold-phase
margin of the second integrator 85 deg (design target 45, 68.6 deg at ss_cold),
first-integrator leak from the Cs kick 0.20% a cycle (plan below 0.4%), and an
effective resistor DAC delay of 5.35 ns or 0.171 T (rdac_step, run by
`signoff sim signoff/geoar.toml rdac_step --corner tt`). The lock-up bench
(`make lockup`) finds no lock-up in 368 restarts of the ideal loop.

Figures of the table come from the first run of `.ci/run` on a clean clone
(sign-off of the four locked corners). The tt figures of test_mode, power
and modulator_dc come from `signoff sim signoff/geoar.toml BENCH --corner tt`
runs of the same circuits, because test_mode stopped in that sign-off run
with a simulator setting that has since been dropped (design note 7).
Junction areas of every MOSFET are computed by the kit's own subcircuit from
w and ng.

## 3 Tools

GEOAR needs the following tools on the path.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | the logic in ngspice (through `ngspice vlnggen`) and the lock-up bench |
| Python 3 with numpy and pytest | measurement, the production tester and the tests |
| Magic 8.3 | the layout of the second integrator (layout/sc_integrator.tcl) |
| KLayout with its Python module (`$PYTHON_EXE`) | the picture of that layout |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, Magic's device generators, DRC and LVS decks |

## 4 Use

Both commands do their own set-up on a fresh machine. The first runs the whole
modulator at typical on a DC input of 0.1 of full scale and prints the mean
code (about 25 minutes on one thread):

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
| `make layout-plot` | redraws doc/sc_integrator_layout.png from that GDS |
| `make clip-levels` | measures the integrator swings and the overrange trip at the four corners into tb/clip_levels.txt (about 20 minutes on four threads) |
| `make lockup` | the held-input sweep of the ideal loop with each corner's levels |
| `make crossed` | every block bench at the crossed corners of tb/crossed.toml, one table in build/crossed/table.md |

## 5 Contents

The repository is laid out as follows.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per cell |
| layout/ | the Magic script of the second integrator and its picture script |
| rtl/ | geoar_ctrl.sv and its d_cosim shell |
| model/ | the real-number loop around geoar_ctrl |
| tb/ | ngspice benches and the lock-up bench |
| geoar/ | Python measurement, bench drivers and the production tester |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the Python code, with their cases and planted faults (faults/) |
| doc/ | design review and design notes |
