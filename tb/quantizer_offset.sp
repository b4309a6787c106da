quantizer_offset   Threshold errors of the ten comparators by bench servo

* ============================================================================
* quantizer_offset.sp   Threshold errors of the ten comparators
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, vdd, the mismatch sample and the cells come from signoff.

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vcm      = {vdd/2}
.param vref     = 0.48
.param period   = 31.25n
.param tfirst   = 10n
.param edge     = 0.1n

* copy of the second integrator output for each comparator
.param rv2      = 1k
.param cv2      = 0.2p

* ideal thresholds, (2k - 9) * 30 mV
.param thr0     = -270m
.param thr1     = -210m
.param thr2     = -150m
.param thr3     = -90m
.param thr4     = -30m
.param thr5     = 30m
.param thr6     = 90m
.param thr7     = 150m
.param thr8     = 210m
.param thr9     = 270m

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

* servo outputs, moved by alter between decisions
vp0    p0x    0      {vcm + thr0/2}
vn0    n0x    0      {vcm - thr0/2}
vp1    p1x    0      {vcm + thr1/2}
vn1    n1x    0      {vcm - thr1/2}
vp2    p2x    0      {vcm + thr2/2}
vn2    n2x    0      {vcm - thr2/2}
vp3    p3x    0      {vcm + thr3/2}
vn3    n3x    0      {vcm - thr3/2}
vp4    p4x    0      {vcm + thr4/2}
vn4    n4x    0      {vcm - thr4/2}
vp5    p5x    0      {vcm + thr5/2}
vn5    n5x    0      {vcm - thr5/2}
vp6    p6x    0      {vcm + thr6/2}
vn6    n6x    0      {vcm - thr6/2}
vp7    p7x    0      {vcm + thr7/2}
vn7    n7x    0      {vcm - thr7/2}
vp8    p8x    0      {vcm + thr8/2}
vn8    n8x    0      {vcm - thr8/2}
vp9    p9x    0      {vcm + thr9/2}
vn9    n9x    0      {vcm - thr9/2}

rp0    p0x    p0     {rv2}
rn0    n0x    n0     {rv2}
rp1    p1x    p1     {rv2}
rn1    n1x    n1     {rv2}
rp2    p2x    p2     {rv2}
rn2    n2x    n2     {rv2}
rp3    p3x    p3     {rv2}
rn3    n3x    n3     {rv2}
rp4    p4x    p4     {rv2}
rn4    n4x    n4     {rv2}
rp5    p5x    p5     {rv2}
rn5    n5x    n5     {rv2}
rp6    p6x    p6     {rv2}
rn6    n6x    n6     {rv2}
rp7    p7x    p7     {rv2}
rn7    n7x    n7     {rv2}
rp8    p8x    p8     {rv2}
rn8    n8x    n8     {rv2}
rp9    p9x    p9     {rv2}
rn9    n9x    n9     {rv2}
cp0    p0     0      {cv2}
cn0    n0     0      {cv2}
cp1    p1     0      {cv2}
cn1    n1     0      {cv2}
cp2    p2     0      {cv2}
cn2    n2     0      {cv2}
cp3    p3     0      {cv2}
cn3    n3     0      {cv2}
cp4    p4     0      {cv2}
cn4    n4     0      {cv2}
cp5    p5     0      {cv2}
cn5    n5     0      {cv2}
cp6    p6     0      {cv2}
cn6    n6     0      {cv2}
cp7    p7     0      {cv2}
cn7    n7     0      {cv2}
cp8    p8     0      {cv2}
cn8    n8     0      {cv2}
cp9    p9     0      {cv2}
cn9    n9     0      {cv2}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The ladder and comparators as wired in quantizer, with its wire loads; the
* shared input wire is split evenly over the ten comparator inputs.
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0  ladder
xcomp0  p0 n0 t0 t9 clk th0 thb0 vdd 0  comparator
xcomp1  p1 n1 t1 t8 clk th1 thb1 vdd 0  comparator
xcomp2  p2 n2 t2 t7 clk th2 thb2 vdd 0  comparator
xcomp3  p3 n3 t3 t6 clk th3 thb3 vdd 0  comparator
xcomp4  p4 n4 t4 t5 clk th4 thb4 vdd 0  comparator
xcomp5  p5 n5 t5 t4 clk th5 thb5 vdd 0  comparator
xcomp6  p6 n6 t6 t3 clk th6 thb6 vdd 0  comparator
xcomp7  p7 n7 t7 t2 clk th7 thb7 vdd 0  comparator
xcomp8  p8 n8 t8 t1 clk th8 thb8 vdd 0  comparator
xcomp9  p9 n9 t9 t0 clk th9 thb9 vdd 0  comparator

cw_clk   clk    0      20f    $ wire estimate
cw_t0    t0     0      4f     $ wire estimate
cw_t1    t1     0      4f     $ wire estimate
cw_t2    t2     0      4f     $ wire estimate
cw_t3    t3     0      4f     $ wire estimate
cw_t4    t4     0      4f     $ wire estimate
cw_t5    t5     0      4f     $ wire estimate
cw_t6    t6     0      4f     $ wire estimate
cw_t7    t7     0      4f     $ wire estimate
cw_t8    t8     0      4f     $ wire estimate
cw_t9    t9     0      4f     $ wire estimate
cw_p0    p0     0      1.5f   $ wire estimate
cw_n0    n0     0      1.5f   $ wire estimate
cw_p1    p1     0      1.5f   $ wire estimate
cw_n1    n1     0      1.5f   $ wire estimate
cw_p2    p2     0      1.5f   $ wire estimate
cw_n2    n2     0      1.5f   $ wire estimate
cw_p3    p3     0      1.5f   $ wire estimate
cw_n3    n3     0      1.5f   $ wire estimate
cw_p4    p4     0      1.5f   $ wire estimate
cw_n4    n4     0      1.5f   $ wire estimate
cw_p5    p5     0      1.5f   $ wire estimate
cw_n5    n5     0      1.5f   $ wire estimate
cw_p6    p6     0      1.5f   $ wire estimate
cw_n6    n6     0      1.5f   $ wire estimate
cw_p7    p7     0      1.5f   $ wire estimate
cw_n7    n7     0      1.5f   $ wire estimate
cw_p8    p8     0      1.5f   $ wire estimate
cw_n8    n8     0      1.5f   $ wire estimate
cw_p9    p9     0      1.5f   $ wire estimate
cw_n9    n9     0      1.5f   $ wire estimate

* logic inputs
cth0    th0    0      5f
cth1    th1    0      5f
cth2    th2    0      5f
cth3    th3    0      5f
cth4    th4    0      5f
cth5    th5    0      5f
cth6    th6    0      5f
cth7    th7    0      5f
cth8    th8    0      5f
cth9    th9    0      5f

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Each comparator has its own servo. After every decision its differential
* input steps toward the decision boundary, by 4 mV for eight decisions and
* then by 0.5 mV for 32. The threshold is the midpoint of the last fine level
* decided low and the last decided high.
.control
save v(vdd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9)

let period  = 31.25n
let tfirst  = 10n
let ncoarse = 8
let nfine   = 32
let coarse  = 4m
let fine    = 0.5m
let ncycle  = ncoarse + nfine

* read each decision 0.6 T after its clock edge, while clk is low
let n = 0
while n < ncycle
  let tread = tfirst + (n + 0.6)*period
  stop when time = $&tread
  let n = n + 1
end
let tend = tfirst + (ncycle - 0.4)*period

* servo state
let level    = vector(10)*0
let ideal    = vector(10)*0
let low      = vector(10)*0
let high     = vector(10)*0
let seenlow  = vector(10)*0
let seenhigh = vector(10)*0
let k = 0
while k < 10
  let ideal[k] = (2*k - 9)*30m
  let level[k] = ideal[k]
  let k = k + 1
end

tran 0.2n $&tend

let half = v(vdd)[0]/2
let vcm  = v(vdd)[0]/2
let n = 0
while n < ncycle
  let last = length(time) - 1
  foreach k 0 1 2 3 4 5 6 7 8 9
    let decision = v(th$k)[last]
    let now = level[$k]
    if n < ncoarse
      if decision > half
        let high[$k] = now
        let seenhigh[$k] = 1
        let level[$k] = now - coarse
      else
        let low[$k] = now
        let seenlow[$k] = 1
        let level[$k] = now + coarse
      end
    else
      if decision > half
        let high[$k] = now
        let seenhigh[$k] = seenhigh[$k] + 1
        let level[$k] = now - fine
      else
        let low[$k] = now
        let seenlow[$k] = seenlow[$k] + 1
        let level[$k] = now + fine
      end
    end

    * fine search starts in the middle of the coarse bracket
    if n = ncoarse - 1
      if seenlow[$k] * seenhigh[$k] > 0
        let level[$k] = (low[$k] + high[$k])/2
      end
      let seenlow[$k] = 0
      let seenhigh[$k] = 0
    end

    let vpos = vcm + level[$k]/2
    let vneg = vcm - level[$k]/2
    alter vp$k dc = $&vpos
    alter vn$k dc = $&vneg
  end
  let n = n + 1
  if n < ncycle
    resume
  end
end

* results
let missing = 0
let sumsq = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  if seenlow[$k] * seenhigh[$k] = 0
    let missing = missing + 1
    echo "Error: the servo of comparator $k never found its threshold"
  end
  let found = (low[$k] + high[$k])/2
  let errmv = (found - ideal[$k])*1e3
  let sumsq = sumsq + errmv^2
  echo "err{$k}_mv = $&errmv"
end

if missing = 0
  let rms_error_mv = sqrt(sumsq/10)
  echo "rms_error_mv = $&rms_error_mv"
end
.endc
