test_mode   Whole modulator in production test mode

* ==============================================================================
* test_mode.sp   geoar_core in test mode, test pins stepped
* ==============================================================================
* Run by geoar.test_mode, which puts the kit header and the cells in front,
* sets tstop and writes the staircase of the test pins.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The whole modulator runs with reltol 5e-3 and KLU, which takes 60% of the
* time of reltol 1e-3 with sparse and gave the same codes over 18 cycles.
* Trapezoidal integration was faster again but stopped once with 'timestep
* too small' in a comparator. Block accuracy is judged in the block benches.
* ngspice lowers trtol to 1 once XSPICE devices are present. Raising it
* with xtrtol ran faster, but stopped with 'timestep too small' in corner
* and test-mode runs, so the default stays.
* rshunt puts 10 GOhm from every node to ground. The summing nodes, the
* sampling and top plates and the common-mode feedback nodes of the second
* integrator float between phases, and at -40 C the kit's junctions leak too
* little to hold them, so runs at ff_cold stopped with 'timestep too small'
* at random clock edges. The 60 pA that it draws from a summing node moves
* v2 by about 20 uV a cycle, far below the 60 mV step.
.options method=gear reltol=5e-3 abstol=1e-11 vntol=10u klu rshunt=1e10

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param period   = 31.25n

* ------------------------------------------------------------------------------
* Logic and bridges
* ------------------------------------------------------------------------------
* d_cosim delay stands for the clock-to-output of the code registers.

.model geoar_ctrl d_cosim(simulation="$ROOT/build/cosim/geoar_ctrl_cosim.so" delay=1n)
.model geoar_in   adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd}
+                            rise_delay=10p fall_delay=10p)
.model geoar_out  dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* ------------------------------------------------------------------------------
* Input and control sources
* ------------------------------------------------------------------------------

vinp    inp_src  0        pwl(0 0 {tramp} {vdd / 2})
vinn    inn_src  0        pwl(0 0 {tramp} {vdd / 2})
rinp    inp_src  inp      50
rinn    inn_src  inn      50

vrst    rst_src  0        pwl(0 0 {tramp} {vdd})
rrst    rst_src  rst_n    1k
vtm     tm_src   0        pwl(0 0 {tramp} {vdd})
rtm     tm_src   tm       1k

vtp     tp_src   0        pwl(@TP@)
vtn     tn_src   0        pwl(@TN@)
rtp     tp_src   tp       1k
rtn     tn_src   tn       1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include $ROOT/tb/geoar_core_bench.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.tran 2n {tstop}

.control
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4)
+    v(therm5) v(therm6) v(therm7) v(therm8) v(therm9)
run
wrdata @OUT@ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4)
+    v(therm5) v(therm6) v(therm7) v(therm8) v(therm9)
rusage totaltime
.endc

.end
