overrange   Threshold and timing of the second-integrator overrange reset

* ==============================================================================
* overrange.sp   Overrange reset of sc_integrator on a v2 staircase
* ==============================================================================
* v1 is held at a small difference, so v2 climbs by about 0.75 D a cycle until
* the overrange reset returns it to zero, first upwards and then, after a
* second release from the loop reset, downwards.
* At every comparator instant v2 is read with the reset that followed, and the
* reset must have let go before the bottom plates switch on ph2d.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-3 abstol=1e-11 vntol=10u

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param period   = 31.25n
.param tramp    = 50n
.param release  = {8.25 * period}
.param cycles   = 24
.param tflip    = {release + cycles * period}
.param tstop    = {release + 2 * cycles * period + 2.5 * period}
.param vstep    = 12m
.param rsrc     = 50
.param rv1      = 200
.param rlogic   = 200
.csparam period  = {period}
.csparam release = {release}
.csparam cycles  = {cycles}
.csparam tflip   = {tflip}
.csparam tstop   = {tstop}

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------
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

* vstep and vphase drive nothing. Their corners put breakpoints 50 ps into
* every clock edge and 1.25 ns after every edge, where the delayed phases
* switch, so ngspice takes small steps there. With long steps across those
* points the run stopped at ff with wcs passives (design note 20).
vstep     step      0         pulse(0 1 {2*period+50p} 10p 10p {period/2-10p} {period/2})
rstep     step      0         1k
vphase    phase     0         pulse(0 1 {2*period+1.25n} 10p 10p {period/2-10p} {period/2})
rphase    phase     0         1k

xbias     vdd       0         ibmil     ib        bias
xmil      ibmil     ibmil     0         0    sg13_lv_nmos w=4u l=2u ng=1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* v1 through the first integrator's output impedance, +vstep then -vstep
vdiff     diff      0         pwl(0 0 {tramp} {vstep} {tflip} {vstep} {tflip+0.1n} {-vstep})
ev1p      v1ps      0         value={v(vcm) + v(diff)/2}
ev1n      v1ns      0         value={v(vcm) - v(diff)/2}
rv1p      v1ps      v1p       {rv1}
rv1n      v1ns      v1n       {rv1}

* loop reset held until the release, and again for two cycles at the flip
vrst      rsts      0         pwl(0 {vdd} {release} {vdd} {release+0.1n} 0
+                                 {tflip} 0 {tflip+0.1n} {vdd} {tflip+2*period} {vdd}
+                                 {tflip+2*period+0.1n} 0)
vrstb     rstbs     0         pwl(0 0 {release} 0 {release+0.1n} {vdd}
+                                 {tflip} {vdd} {tflip+0.1n} 0 {tflip+2*period} 0
+                                 {tflip+2*period+0.1n} {vdd})
rrst      rsts      rst       {rlogic}
rrstb     rstbs     rstb      {rlogic}

* mid code on the shift array, both sides of the overrange enabled, test pins
* idle
rhi       vdd       hi        {rlogic}
rlo       0         lo        {rlogic}
vtm       tm        0         0
rtp       vcm       tp        {rsrc}
rtn       vcm       tn        {rsrc}

* ------------------------------------------------------------------------------
* Device under test with its loads
* ------------------------------------------------------------------------------
xclk      clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clkc clkl vdd 0 clockgen
xint      v1p v1n v2p v2n
+         hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 rst2b refp refn vcm ib vdd 0
+         sc_integrator
xmux      tm tp tn v2p v2n qp qn vdd 0 test_mux
xquant    qp qn clkc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd 0 quantizer
xover     qp qn clkc hi hi rstb rst2 rst2b vdd 0 overrange

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
save v(v2p) v(v2n) v(vcm) v(rst2) v(ph2d) v(xquant.t0) v(xquant.t9) v(vdd)
tran 0.25n $&tstop
let v2 = v(v2p) - v(v2n)
let half = 0.5*v(vdd)[length(v(vdd))-1]

* common mode of v2 against vcm, which moves the four-input comparators' trip
let cm_error = 0.5*(v(v2p) + v(v2n)) - v(vcm)
meas tran v2_cm avg cm_error from=$&release to=$&tstop

* quantizer step from the ladder taps
meas tran tap9 avg v(xquant.t9) from=$&release to=$&tstop
meas tran tap0 avg v(xquant.t0) from=$&release to=$&tstop
let step = 2*(tap9 - tap0)/9

* Cycle k: v2 just before the comparator instant k T, the reset in the middle
* of the phase 1 that follows, and the rise of ph2d after it. The cycles of
* the loop reset at the flip are left out.
let fire_min = 100
let hold_max = 0
let margin_min = 100
let resets = 0
let first = floor(release/period) + 2
let last = floor(tstop/period) - 1
let skip_from = floor(tflip/period)
let skip_to = skip_from + 4
let k = first
while k <= last
  if k >= skip_from & k <= skip_to
    let k = k + 1
    continue
  end
  let tk = k*period
  let tsample = tk - 0.3n
  let tmid = tk + 0.25*period
  let tend = tk + period
  meas tran v2k find v2 at=$&tsample
  meas tran rstk find v(rst2) at=$&tmid
  let level = abs(v2k)/step
  let tfall = -1
  let tph2d = -1
  if rstk > half
    let resets = resets + 1
    if level < fire_min
      let fire_min = level
    end
    meas tran tfall when v(rst2)=half fall=1 from=$&tmid to=$&tend
    meas tran tph2d when v(ph2d)=half rise=1 from=$&tmid to=$&tend
    let margin = tph2d - tfall
    if tfall < 0 | tph2d < 0
      let margin = -1
    end
    if margin < margin_min
      let margin_min = margin
    end
  else
    if level > hold_max
      let hold_max = level
    end
  end
  let k = k + 1
end

* a run in which the reset never acted gives zero for both figures of it
if resets = 0
  let fire_min = 0
  let margin_min = 0
end
let over_fire_d = fire_min
let over_hold_d = hold_max
let reset_margin_ns = 1e9*margin_min
let d_mv = 1000*step
let v2_cm_mv = 1000*v2_cm
echo "d_mv = $&d_mv"
echo "v2_cm_mv = $&v2_cm_mv"
echo "resets = $&resets"
echo "over_fire_d = $&over_fire_d"
echo "over_hold_d = $&over_hold_d"
echo "reset_margin_ns = $&reset_margin_ns"
.endc

.end
