comparator_speed   Comparator decision time at 10 mV overdrive

* ============================================================================
* comparator_speed.sp   Decision time at 10 mV overdrive
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, vdd and the cells come from signoff.

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vcm       = {vdd/2}
.param vref      = 0.48
.param period    = 31.25n
.param edge      = 0.1n
.param overdrive = 10m
.param rv2       = 1k
.param cv2       = 0.2p
.param cload     = 5f

* thresholds of the two comparators under test (middle and edge of the ladder)
.param thr_mid   = 30m
.param thr_edge  = 270m

* first clock edge and input change (input moves 5 ns after clk falls)
.param tclk      = 20n
.param tin       = {tclk + period/2 + 5n}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vrp    refpx  0      {vcm + vref/2}
vrn    refnx  0      {vcm - vref/2}
rrp    refpx  refp   20
rrn    refnx  refn   20

vclk   clkx   0      pulse(0 {vdd} {tclk} {edge} {edge} {period/2 - edge} {period})
rclk   clkx   clk    100

* Input alternates between -10 mV and +10 mV of overdrive every cycle, so q
* toggles at each decision.
vmp    mpx    0      pulse({vcm + (thr_mid - overdrive)/2}  {vcm + (thr_mid + overdrive)/2}  {tin} {edge} {edge} {period - edge} {2*period})
vmn    mnx    0      pulse({vcm - (thr_mid - overdrive)/2}  {vcm - (thr_mid + overdrive)/2}  {tin} {edge} {edge} {period - edge} {2*period})
vep    epx    0      pulse({vcm + (thr_edge - overdrive)/2} {vcm + (thr_edge + overdrive)/2} {tin} {edge} {edge} {period - edge} {2*period})
ven    enx    0      pulse({vcm - (thr_edge - overdrive)/2} {vcm - (thr_edge + overdrive)/2} {tin} {edge} {edge} {period - edge} {2*period})
rmp    mpx    mp     {rv2}
rmn    mnx    mn     {rv2}
rep    epx    ep     {rv2}
ren    enx    en     {rv2}
cmp    mp     0      {cv2}
cmn    mn     0      {cv2}
cep    ep     0      {cv2}
cen    en     0      {cv2}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xlad   refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0  ladder

* comparator 5 (t5 against t4) and comparator 9 (t9 against t0)
xmid   mp mn t5 t4 clk qmid qbmid vdd 0  comparator
xedge  ep en t9 t0 clk qedge qbedge vdd 0  comparator

* logic inputs driven by q and qb
cqm    qmid   0      {cload}
cqbm   qbmid  0      {cload}
cqe    qedge  0      {cload}
cqbe   qbedge 0      {cload}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
save v(clk) v(qmid) v(qedge) v(vdd)
tran 10p 120n

let half = v(vdd)[0]/2

* cycle 1 sets q, cycle 2 clears it, cycle 3 sets it again
let t2 = 20n + 2*31.25n - 1n
let t3 = 20n + 3*31.25n - 1n

let worst = 0
let found = 0
foreach out qmid qedge
  let q_fall = -1
  let q_rise = -1
  meas tran q_fall trig v(clk) val=$&half rise=1 td=$&t2 targ v($out) val=$&half fall=1 td=$&t2
  meas tran q_rise trig v(clk) val=$&half rise=1 td=$&t3 targ v($out) val=$&half rise=1 td=$&t3
  if q_fall > 0
    let found = found + 1
    if q_fall > worst
      let worst = q_fall
    end
  end
  if q_rise > 0
    let found = found + 1
    if q_rise > worst
      let worst = q_rise
    end
  end
  let fall_ns = q_fall*1e9
  let rise_ns = q_rise*1e9
  echo "$out: q falls after $&fall_ns ns, rises after $&rise_ns ns"
end

if found < 4
  echo "Error: a comparator output never crossed vdd/2 after its clock edge"
else
  let decision_ns = worst*1e9
  echo "decision_ns = $&decision_ns"
end
.endc
