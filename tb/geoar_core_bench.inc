* ==============================================================================
* geoar_core_bench.inc   Supplies, references, clock and logic for geoar_core
* ==============================================================================
* Included by the whole-modulator decks, which define the logic and bridge
* models, add the input, rst_n, tm and test-pin sources and set period.
* Every source that the decks add must ramp with the supply or stay at zero
* until tramp.

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------

* The supply and references rise from zero, so the operating point at time
* zero is the trivial one with everything off. Gmin and source stepping from
* full supply failed at ss_cold and ff_cold, and the bias must start from
* zero anyway.
.param tramp    = 50n

vsup    vdd_src  0        pwl(0 0 {tramp} {vdd})
rsup    vdd_src  vdd      0.5
vgnd    vss      0        0

vcm     vcm_src  0        pwl(0 0 {tramp} {vdd / 2})
vrefp   refp_src 0        pwl(0 0 {tramp} {vdd / 2 + 0.24})
vrefn   refn_src 0        pwl(0 0 {tramp} {vdd / 2 - 0.24})
rcm     vcm_src  vcm      5
rrefp   refp_src refp     5
rrefn   refn_src refn     5

vclk    clk_src  0        pulse(0 {vdd} {2 * period} 0.1n 0.1n {period / 2 - 0.1n} {period})
rclk    clk_src  clk      50

* vpace drives nothing. Its corners fall 50 and 60 ps into every clock edge
* and then every 100 ps from 0.2 to 3.4 ns after it, the time in which
* clockgen, the comparators and the switches of the integrators change state
* at every corner (ph2d rises last, 3.3 ns after the falling edge at ss).
* Each corner is a breakpoint, after which ngspice restarts from a tenth of
* its step, so steps there stay below about 50 ps. The kit's compiled models
* have no voltage limiting: a longer step across a switching node can make
* Newton diverge, every retry inherits the NaN, and the run stops with
* 'timestep too small' (design notes 20 and 34). A first form of vpace began
* each period on a corner of vclk, and runs then stopped exactly at the start
* of a rising edge; its period now begins 50 ps into each edge, so that no
* corner of it falls on one of vclk.
vpace   pace     0        pwl(
+       0 0  10p 1  150p 0  250p 1  350p 0  450p 1  550p 0  650p 1  750p 0
+       850p 1  950p 0  1050p 1  1150p 0  1250p 1  1350p 0  1450p 1  1550p 0  1650p 1
+       1750p 0  1850p 1  1950p 0  2050p 1  2150p 0  2250p 1  2350p 0  2450p 1  2550p 0
+       2650p 1  2750p 0  2850p 1  2950p 0  3050p 1  3150p 0  3250p 1  3350p 0
+       {period / 2} 0) r=0 td={2 * period + 50p}
rpace   pace     0        1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* The path is relative to this file, which ngspice and signoff both follow.
.include ../spice/geoar_core.sp

xdut    vdd vss inp inn refp refn vcm clk rst_n tm tp tn
+       dout5 dout4 dout3 dout2 dout1 dout0
+       therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+       geoar_core
