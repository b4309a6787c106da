comparator_ramp   Lone comparator threshold by a fine differential ramp

* ============================================================================
* comparator_ramp.sp   Lone comparator threshold by fine ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, vdd and the cells come from the simulation header.

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param k        = 9
.param vcm      = {vdd/2}
.param vref     = 0.48
.param period   = 31.25n
.param tfirst   = 10n
.param edge     = 0.1n
.param rsource  = 1k
.param cload    = 5f

* ramp start, ideal threshold less 8 mV
.param start    = {(2*k - 9)*30m - 8m}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vrp    refpx  0      {vcm + vref/2}
vrn    refnx  0      {vcm - vref/2}
rrp    refpx  refp   20
rrn    refnx  refn   20

vclk   clkx   0      pulse(0 {vdd} {tfirst} {edge} {edge} {period/2 - edge} {period})
rclk   clkx   clk    100

* ramp outputs, stepped by alter between decisions
vp     px     0      {vcm + start/2}
vn     nx     0      {vcm - start/2}
rp     px     inp    {rsource}
rn     nx     inn    {rsource}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0  ladder

* comparator k between taps t(k) and t(9-k)
.if (k == 0)
xdut   inp inn t0 t9 clk q qb vdd 0  comparator
.elseif (k == 1)
xdut   inp inn t1 t8 clk q qb vdd 0  comparator
.elseif (k == 2)
xdut   inp inn t2 t7 clk q qb vdd 0  comparator
.elseif (k == 3)
xdut   inp inn t3 t6 clk q qb vdd 0  comparator
.elseif (k == 4)
xdut   inp inn t4 t5 clk q qb vdd 0  comparator
.elseif (k == 5)
xdut   inp inn t5 t4 clk q qb vdd 0  comparator
.elseif (k == 6)
xdut   inp inn t6 t3 clk q qb vdd 0  comparator
.elseif (k == 7)
xdut   inp inn t7 t2 clk q qb vdd 0  comparator
.elseif (k == 8)
xdut   inp inn t8 t1 clk q qb vdd 0  comparator
.elseif (k == 9)
xdut   inp inn t9 t0 clk q qb vdd 0  comparator
.endif

cq     q      0      {cload}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The differential input rises by 0.5 mV each cycle from 8 mV below the ideal
* threshold. The threshold is the midpoint of the last level decided low and
* the first decided high; the run stops there.
.control
save v(vdd) v(q)

let period = 31.25n
let tfirst = 10n
let step   = 0.5m
let ncycle = 33

let n = 0
while n < ncycle
  let tread = tfirst + (n + 0.75)*period
  stop when time = $&tread
  let n = n + 1
end
let tend = tfirst + ncycle*period

tran 0.2n $&tend

let half  = v(vdd)[0]/2
let vcm   = v(vdd)[0]/2
let level = 2*(@vp[dc] - vcm)
let below = 0
let found = 0
let n = 0
while n < ncycle
  let decision = v(q)[length(time) - 1]
  if decision > half
    if n = 0
      echo "Error: comparator already high at the first ramp level"
    else
      let thr_mv = (level - step/2)*1e3
      let found = 1
    end
    break
  end
  let level = level + step
  let vpos = vcm + level/2
  let vneg = vcm - level/2
  alter vp dc = $&vpos
  alter vn dc = $&vneg
  let n = n + 1
  if n < ncycle
    resume
  end
end

if found = 1
  echo "thr_mv = $&thr_mv"
else
  echo "Error: comparator never decided high over the ramp"
end
.endc
