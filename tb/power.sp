power   Supply power of the whole modulator

* ==============================================================================
* power.sp   Supply power of geoar_core on a DC input
* ==============================================================================
* The references, the input and the bench clock come from their own sources
* and are not counted. The logic runs in d_cosim and draws nothing from vdd.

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
.param vin      = 0.05
.param release  = {12.25 * period}
.param t_start  = {release + 16 * period}
.param t_stop   = {t_start + 48 * period}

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

vinp    inp_src  0        pwl(0 0 {tramp} {vdd / 2 + vin / 2})
vinn    inn_src  0        pwl(0 0 {tramp} {vdd / 2 - vin / 2})
rinp    inp_src  inp      50
rinn    inn_src  inn      50

vrst    rst_src  0        pwl(0 0 {release} 0 {release + 0.1n} {vdd})
rrst    rst_src  rst_n    1k
vtm     tm_src   0        0
rtm     tm_src   tm       1k
rtp     vcm      tp       1k
rtn     vcm      tn       1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include $ROOT/tb/geoar_core_bench.inc

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.tran 2n {t_stop}
.save i(vsup)

.meas tran supply_a avg i(vsup) from={t_start} to={t_stop}
.meas tran power_mw param='-supply_a * vdd * 1000'


.end
