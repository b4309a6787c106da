shift_history   Shift of the second integrator after a code of the same sign

* ==============================================================================
* shift_history.sp   One-position steps that follow a three-position step
* ==============================================================================
* The loop drives the array with p = y + c, which keeps its sign from cycle to
* cycle, so a step often follows one of the same sign. Charge that the shift
* rails or bottom plates keep from the last transfer then shows as a step that
* depends on the code before it. tb/shift.sp steps from mid code and back
* only; this bench steps -1 right after -3 and +1 right after +3, both from v2
* near zero.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* rshunt holds the switched-capacitor nodes, which float between phases, so
* the operating point at time zero converges without the transient fallback.
* At 1e10 one mismatch sample of 72 stopped in the supply ramp with
* 'timestep too small', and at 1e9 none did.
.options method=gear reltol=1e-3 rshunt=1e9

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* The drawn block's own configuration supplies sc_integrator alone.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/clockgen.sp
.include $ROOT/spice/test_mux.sp
.include $ROOT/spice/comparator_core.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/ladder.sp
.include $ROOT/spice/quantizer.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tclk   = 31.25n
.param tramp  = 50n
.param first  = 16
.param vcm    = {vdd/2}
.param vref   = 0.24
.param rsrc   = 50
.param rv1    = 200
.param rlogic = 200

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Supply and references rise from zero, and the clock starts at 2 T.
vdd       vdd       0         pwl(0 0 {tramp} {vdd})
vvcm      vcms      0         pwl(0 0 {tramp} {vcm})
vrefp     refps     0         pwl(0 0 {tramp} {vcm+vref})
vrefn     refns     0         pwl(0 0 {tramp} {vcm-vref})
rvcm      vcms      vcm       {rsrc}
rrefp     refps     refp      {rsrc}
rrefn     refns     refn      {rsrc}

* bias cell, its other output loaded by a copy of the first integrator's diode
xbias     vdd       0         ibmil     ib        bias
xmil      ibmil     ibmil     0         0    sg13_lv_nmos w=4u l=2u ng=1

vclk      clks      0         pulse(0 {vdd} {2*tclk} 0.1n 0.1n {tclk/2-0.1n} {tclk})
rclk      clks      clk       {rsrc}

* v1 at zero differential through the first integrator's output impedance
rv1p      vcm       v1p       {rv1}
rv1n      vcm       v1n       {rv1}

* Integrator reset until cycle 7, after which the bias has settled at ss_cold
* (tb/shift.sp). It is not reset again, so v2 carries every transfer. The
* steps start at cycle first = 16: the output common mode comes out of the
* bias start up to 0.4 V high and the switched-capacitor CMFB takes about 40%
* of that off a cycle, so steps from cycle 10 at ss met a common mode up to
* 35 mV high (design note 31).
vrst      rsts      0         pwl(0 0 {tramp} {vdd} {7*tclk+5n} {vdd} {7*tclk+5.1n} 0)
vrstb     rstbs     0         pwl(0 0 {7*tclk+5n} 0 {7*tclk+5.1n} {vdd})
rrst      rsts      rst       {rlogic}
rrstb     rstbs     rstb      {rlogic}

* ------------------------------------------------------------------------------
* Shift code register
* ------------------------------------------------------------------------------
* The code has 16 + p ones. For p from -3 to +3 only bits 13 to 18 move, so the
* others are tied. pcode holds p of the next transfer in volts, and bit k is
* high while p > k - 16. The register takes the next code on clkl and drives
* the array 1.5 ns later with 0.1 ns edges, as in tb/shift.sp.
* From cycle first, after the cycles at mid code: +3, -3, -1, +1, a cycle at
* mid code, -3, +3, +1, -1, and three cycles at mid code. The -1 after -3 and
* the +1 after +3 both start from v2 near zero and are the steps judged; the
* +1 after -1 and the -1 after +1 follow a code of the other sign.
rd0       vdd       d0        {rlogic}
rdb0      0         db0       {rlogic}
rd1       vdd       d1        {rlogic}
rdb1      0         db1       {rlogic}
rd2       vdd       d2        {rlogic}
rdb2      0         db2       {rlogic}
rd3       vdd       d3        {rlogic}
rdb3      0         db3       {rlogic}
rd4       vdd       d4        {rlogic}
rdb4      0         db4       {rlogic}
rd5       vdd       d5        {rlogic}
rdb5      0         db5       {rlogic}
rd6       vdd       d6        {rlogic}
rdb6      0         db6       {rlogic}
rd7       vdd       d7        {rlogic}
rdb7      0         db7       {rlogic}
rd8       vdd       d8        {rlogic}
rdb8      0         db8       {rlogic}
rd9       vdd       d9        {rlogic}
rdb9      0         db9       {rlogic}
rd10      vdd       d10       {rlogic}
rdb10     0         db10      {rlogic}
rd11      vdd       d11       {rlogic}
rdb11     0         db11      {rlogic}
rd12      vdd       d12       {rlogic}
rdb12     0         db12      {rlogic}
rd19      0         d19       {rlogic}
rdb19     vdd       db19      {rlogic}
rd20      0         d20       {rlogic}
rdb20     vdd       db20      {rlogic}
rd21      0         d21       {rlogic}
rdb21     vdd       db21      {rlogic}
rd22      0         d22       {rlogic}
rdb22     vdd       db22      {rlogic}
rd23      0         d23       {rlogic}
rdb23     vdd       db23      {rlogic}
rd24      0         d24       {rlogic}
rdb24     vdd       db24      {rlogic}
rd25      0         d25       {rlogic}
rdb25     vdd       db25      {rlogic}
rd26      0         d26       {rlogic}
rdb26     vdd       db26      {rlogic}
rd27      0         d27       {rlogic}
rdb27     vdd       db27      {rlogic}
rd28      0         d28       {rlogic}
rdb28     vdd       db28      {rlogic}
rd29      0         d29       {rlogic}
rdb29     vdd       db29      {rlogic}
rd30      0         d30       {rlogic}
rdb30     vdd       db30      {rlogic}
rd31      0         d31       {rlogic}
rdb31     vdd       db31      {rlogic}

vcode     pcode     0         pwl(0 0
+                             {first*tclk+5n} 0      {first*tclk+5.1n} 3
+                             {(first+1)*tclk+5n} 3  {(first+1)*tclk+5.1n} -3
+                             {(first+2)*tclk+5n} -3 {(first+2)*tclk+5.1n} -1
+                             {(first+3)*tclk+5n} -1 {(first+3)*tclk+5.1n} 1
+                             {(first+4)*tclk+5n} 1  {(first+4)*tclk+5.1n} 0
+                             {(first+5)*tclk+5n} 0  {(first+5)*tclk+5.1n} -3
+                             {(first+6)*tclk+5n} -3 {(first+6)*tclk+5.1n} 3
+                             {(first+7)*tclk+5n} 3  {(first+7)*tclk+5.1n} 1
+                             {(first+8)*tclk+5n} 1  {(first+8)*tclk+5.1n} -1
+                             {(first+9)*tclk+5n} -1 {(first+9)*tclk+5.1n} 0)
bnext13   next13    0         v = v(pcode) > -2.5 ? {vdd} : 0
bnext14   next14    0         v = v(pcode) > -1.5 ? {vdd} : 0
bnext15   next15    0         v = v(pcode) > -0.5 ? {vdd} : 0
bnext16   next16    0         v = v(pcode) > 0.5 ? {vdd} : 0
bnext17   next17    0         v = v(pcode) > 1.5 ? {vdd} : 0
bnext18   next18    0         v = v(pcode) > 2.5 ? {vdd} : 0

aclk      [clkl]              [dclk]              bridge_in
anext13   [next13]            [dnext13]           bridge_in
anext14   [next14]            [dnext14]           bridge_in
anext15   [next15]            [dnext15]           bridge_in
anext16   [next16]            [dnext16]           bridge_in
anext17   [next17]            [dnext17]           bridge_in
anext18   [next18]            [dnext18]           bridge_in
areg13    dnext13   dclk      dlow      dlow      dq13      dqb13     register
areg14    dnext14   dclk      dlow      dlow      dq14      dqb14     register
areg15    dnext15   dclk      dlow      dlow      dq15      dqb15     register
areg16    dnext16   dclk      dlow      dlow      dq16      dqb16     register
areg17    dnext17   dclk      dlow      dlow      dq17      dqb17     register
areg18    dnext18   dclk      dlow      dlow      dq18      dqb18     register
aout13    [dq13 dqb13]        [qa13 qb13]         bridge_out
aout14    [dq14 dqb14]        [qa14 qb14]         bridge_out
aout15    [dq15 dqb15]        [qa15 qb15]         bridge_out
aout16    [dq16 dqb16]        [qa16 qb16]         bridge_out
aout17    [dq17 dqb17]        [qa17 qb17]         bridge_out
aout18    [dq18 dqb18]        [qa18 qb18]         bridge_out
adlow     dlow      logic_zero

rd13      qa13      d13       {rlogic}
rdb13     qb13      db13      {rlogic}
rd14      qa14      d14       {rlogic}
rdb14     qb14      db14      {rlogic}
rd15      qa15      d15       {rlogic}
rdb15     qb15      db15      {rlogic}
rd16      qa16      d16       {rlogic}
rdb16     qb16      db16      {rlogic}
rd17      qa17      d17       {rlogic}
rdb17     qb17      db17      {rlogic}
rd18      qa18      d18       {rlogic}
rdb18     qb18      db18      {rlogic}

.model bridge_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model register   d_dff(clk_delay=1.4n set_delay=1n reset_delay=1n ic=0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
.model logic_zero d_pulldown(load=1e-15)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xclk      clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clkc clkl vdd 0 clockgen
xint      v1p v1n v2p v2n
+         d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+         d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+         db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+         db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31
+         ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb refp refn vcm ib vdd 0
+         sc_integrator

* next stage: test mux in loop mode and the quantizer with its ladder
vtm       tm        0         0
rtp       vcm       tp        {rsrc}
rtn       vcm       tn        {rsrc}
xmux      tm tp tn v2p v2n qp qn vdd 0 test_mux
xquant    qp qn clkc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd 0 quantizer

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Comparator instant n falls at (n + 1) T. With first = 16, instants 13 to 15
* are at mid code, 16 to 19 take +3, -3, -1, +1, 20 is at mid code, 21 to 24
* take -3, +3, +1, -1, and 25 to 27 are at mid code.
* geoar/shift_history.py takes the error from the samples file.
.control
save v(vdd) v(v2p) v(v2n) v(clkc) v(xquant.t0) v(xquant.t9)
tran 0.5n 920n
let v2 = v(v2p) - v(v2n)
let half = 0.5*v(vdd)[length(v(vdd))-1]

* A measure that finds no event leaves its result as it was, so each result
* starts at an impossible value and the run stops if one still holds it.
let lost = 0

* v2 at each comparator instant
foreach n 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let v2_$n = 1e30
  meas tran v2_$n find v2 when v(clkc)=half rise=$n
  if v2_$n > 1e29
    echo "error: v2 found no comparator instant $n"
    let lost = lost + 1
  end
end

* quantizer step D from the ladder taps
foreach k 0 9
  let tap$k = 1e30
  meas tran tap$k avg v(xquant.t$k) from=875n to=906.25n
  if tap$k > 1e29
    echo "error: no average of ladder tap $k"
    let lost = lost + 1
  end
end
if lost > 0
  quit 1
end
let step = 2*(tap9 - tap0)/9
print step

* samples for geoar/shift_history.py
print v2_13 v2_14 v2_15 v2_16 v2_17 v2_18 v2_19 v2_20 v2_21 v2_22 v2_23 v2_24 v2_25 v2_26 v2_27 step > shift_history_samples.txt
.endc

.end
