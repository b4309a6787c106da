clip_levels   Swings of both integrators on an overdriven open loop

* ==============================================================================
* clip_levels.sp   v1 and v2 swings in the units of the loop
* ==============================================================================
* The loop is open: both DACs sit at mid code and the overrange reset is not
* connected, so each integrator runs into its own limit. A small input first
* gives the v1 step for one LSB of input, then +-1.5 of full scale drives both
* integrators into their limits.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* rshunt holds the switched-capacitor nodes that float between phases, as in
* the whole-modulator decks. Without it the run at ss_hot stopped in the
* supply ramp with 'timestep too small' at vdd.
.options method=gear reltol=1e-3 abstol=1e-11 vntol=10u rshunt=1e10

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param period   = 31.25n
.param tramp    = 50n
.param release  = {12.25 * period}
.param vsmall   = 0.125
.param vlarge   = 0.75
.param tlarge   = {release + 4 * period}
.param tneg     = {release + 14 * period}
.param tstop    = {release + 24 * period}
.param rsrc     = 50
.param rlogic   = 200
.param ta       = {release + 1.25 * period}
.param tb       = {release + 3.25 * period}
.param tpos     = {tneg - 5 * period}
.param tend     = {tstop - 5 * period}
.csparam tstop  = {tstop}
.csparam release = {release}
.csparam tneg   = {tneg}
.csparam ta     = {ta}
.csparam tb     = {tb}
.csparam tpos   = {tpos}
.csparam tend   = {tend}

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------
* Everything rises from zero, as in the whole-modulator benches.
vsup      vdds      0         pwl(0 0 {tramp} {vdd})
rsup      vdds      vdd       0.5
vvcm      vcms      0         pwl(0 0 {tramp} {vdd/2})
vrefp     refps     0         pwl(0 0 {tramp} {vdd/2+0.24})
vrefn     refns     0         pwl(0 0 {tramp} {vdd/2-0.24})
rvcm      vcms      vcm       5
rrefp     refps     refp      5
rrefn     refns     refn      5
vclk      clks      0         pulse(0 {vdd} {2*period} 0.1n 0.1n {period/2-0.1n} {period})
rclk      clks      clk       {rsrc}

* ------------------------------------------------------------------------------
* Input and control
* ------------------------------------------------------------------------------
* Differential input: 0.25 of full scale (4 LSB a cycle), then +1.5 and -1.5.
vdiff     diff      0         pwl(0 0 {tramp} {vsmall} {tlarge} {vsmall} {tlarge+0.1n} {vlarge}
+                                 {tneg} {vlarge} {tneg+0.1n} {-vlarge})
einp      inps      0         value={v(vcm) + v(diff)/2}
einn      inns      0         value={v(vcm) - v(diff)/2}
rinp      inps      inp       {rsrc}
rinn      inns      inn       {rsrc}

vrst      rsts      0         pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
vrstb     rstbs     0         pwl(0 0 {release} 0 {release+0.1n} {vdd})
rrst      rsts      rst       {rlogic}
rrstb     rstbs     rstb      {rlogic}

* mid code on both DACs, test pins idle
rhi       vdd       hi        {rlogic}
rlo       0         lo        {rlogic}
vtm       tm        0         0
rtp       vcm       tp        {rsrc}
rtn       vcm       tn        {rsrc}

* ------------------------------------------------------------------------------
* Device under test with its loads
* ------------------------------------------------------------------------------
xbias     vdd 0 ib_mil ib_fc bias
xclk      clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clkc clkl vdd 0 clockgen

xint1     inp inn v1p v1n sump sumn rst rstb vcm ib_mil vdd 0 ct_integrator
xdac      hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         sump sumn refp refn vdd 0 rdac

xint2     v1p v1n v2p v2n
+         hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb refp refn vcm ib_fc vdd 0
+         sc_integrator

xmux      tm tp tn v2p v2n qp qn vdd 0 test_mux
xquant    qp qn clkc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd 0 quantizer
xover     qp qn clkc hi hi rstb ovr ovrb vdd 0 overrange

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
save v(v1p) v(v1n) v(v2p) v(v2n) v(xquant.t0) v(xquant.t9)
tran 0.5n $&tstop
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)

* v1 step for one LSB, from two cycles of 4 LSB each before the large input,
* read at the end of phase 1 where Cs samples v1
meas tran v1_a find v1 at=$&ta
meas tran v1_b find v1 at=$&tb
let lsb_v = (v1_b - v1_a)/8

* quantizer step from the ladder taps
meas tran tap9 avg v(xquant.t9) from=$&release to=$&tneg
meas tran tap0 avg v(xquant.t0) from=$&release to=$&tneg
let step = 2*(tap9 - tap0)/9

* limits, over the last five cycles of each direction
meas tran v1_top max v1 from=$&tpos to=$&tneg
meas tran v1_bottom min v1 from=$&tend to=$&tstop
meas tran v2_top max v2 from=$&tpos to=$&tneg
meas tran v2_bottom min v2 from=$&tend to=$&tstop

let v1_lsb_mv = 1000*lsb_v
let d_mv = 1000*step
let v1_clip_pos_lsb = v1_top/lsb_v
let v1_clip_neg_lsb = -v1_bottom/lsb_v
let v2_clip_pos_d = v2_top/step
let v2_clip_neg_d = -v2_bottom/step
echo "v1_lsb_mv = $&v1_lsb_mv"
echo "d_mv = $&d_mv"
echo "v1_clip_pos_lsb = $&v1_clip_pos_lsb"
echo "v1_clip_neg_lsb = $&v1_clip_neg_lsb"
echo "v2_clip_pos_d = $&v2_clip_pos_d"
echo "v2_clip_neg_d = $&v2_clip_neg_d"
.endc

.end
