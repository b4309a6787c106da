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
```

## 2 Results

The table gives every locked row at the typical corner (tt, 1.2 V, 27 C) as
run here, each with the run that made it. All figures come from the
schematic (transistors with estimated wire loads); no block is drawn yet and
the model is not built yet. The corners and mismatch are the subject of
later work and stand in signoff/pending.

RESULTS_TABLE

## 3 Tools

GEOAR needs the following tools on the path.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | the logic in ngspice (through `ngspice vlnggen`) and the lock-up bench |
| Python 3 with numpy and pytest | measurement, the production tester and the tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models |

## 4 Use

Both commands do their own set-up on a fresh machine. The first runs the whole
modulator at typical on a DC input of 0.1 of full scale and prints the mean
code (about 25 minutes on one thread):

    make dc DC_INPUT=0.1

The second runs the tests, and .ci/run calls it after the sign-off:

    make check

`make signoff` runs `signoff run signoff/geoar.toml`, and `.ci/run` builds
everything from source, signs off every configuration in signoff/ and prints
signoff/pending.

## 5 Contents

The repository is laid out as follows.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per cell |
| rtl/ | geoar_ctrl.sv and its d_cosim shell |
| model/ | the real-number loop around geoar_ctrl |
| tb/ | ngspice benches and the lock-up bench |
| geoar/ | Python measurement, bench drivers and the production tester |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the Python code, with their cases |
| doc/ | design review and design notes |
