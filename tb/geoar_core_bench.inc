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

* vstep drives nothing. Its corners fall 50 and 60 ps into every clock edge,
* so ngspice restarts from a small step there while clockgen switches. Longer
* steps across an edge made Newton diverge in the kit's compiled models, which
* have no voltage limiting, and the run stopped on the NaN (design note 20).
vstep   step     0        pulse(0 1 {2 * period + 50p} 10p 10p {period / 2 - 10p} {period / 2})
rstep   step     0        1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* The path is relative to this file, which ngspice and signoff both follow.
.include ../spice/geoar_core.sp

xdut    vdd vss inp inn refp refn vcm clk rst_n tm tp tn
+       dout5 dout4 dout3 dout2 dout1 dout0
+       therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+       geoar_core
