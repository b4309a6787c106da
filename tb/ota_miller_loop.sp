ota_miller_loop   First-integrator loop gain and per-cycle leak

* ==============================================================================
* ota_miller_loop.sp   First-integrator loop gain and per-cycle leak
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* ct_integrator closes its loop inside the cell and ota_miller closes its
* common-mode loop inside too, so neither loop can be broken from outside.
* The loop gain is therefore taken on a copy of the integrator built here
* around a copy of ota_miller whose output stage is brought out (dp, dn). The
* copy carries the same rdac cell and loads as the cell in place, and its
* closed-loop response is checked against the cell's before any margin is
* printed. Keep it equal to spice/ota_miller.sp and spice/ct_integrator.sp.

.subckt ota_miller_open inp inn outp outn vcm ib vdd vss dp dn

* bias mirror, 4u/2u fingers throughout
xmb     ib      ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
xm0     tail    ib      vss     vss     sg13_lv_nmos w=60u  l=2u   ng=15
xm13    ctail   ib      vss     vss     sg13_lv_nmos w=24u  l=2u   ng=6

* input stage
xm1     o1n     inp     tail    vss     sg13_lv_nmos w=100u l=2u   ng=10
xm2     o1p     inn     tail    vss     sg13_lv_nmos w=100u l=2u   ng=10
xm3     o1n     cmc     vdd     vdd     sg13_lv_pmos w=50u  l=2u   ng=5
xm4     o1p     cmc     vdd     vdd     sg13_lv_pmos w=50u  l=2u   ng=5

* output stage
xm5     dp      o1n     vdd     vdd     sg13_lv_pmos w=80u  l=0.5u ng=8
xm6     dn      o1p     vdd     vdd     sg13_lv_pmos w=80u  l=0.5u ng=8
xm7     dp      ib      vss     vss     sg13_lv_nmos w=96u  l=2u   ng=24
xm8     dn      ib      vss     vss     sg13_lv_nmos w=96u  l=2u   ng=24

* Miller compensation
xrzp    o1n     zp      vss     rppd    w=2u    l=6u    b=0
xccp    zp      dp      cap_cmim        w=34.6u l=34.6u
xrzn    o1p     zn      vss     rppd    w=2u    l=6u    b=0
xccn    zn      dn      cap_cmim        w=34.6u l=34.6u

* common-mode sense
xrsp    outp    sense   vss     rppd    w=0.5u  l=196.6u b=0
xrsn    outn    sense   vss     rppd    w=0.5u  l=196.6u b=0
xra     sense   vcm     vss     rppd    w=0.5u  l=12.03u b=0
xcsp    outp    sense   cap_cmim        w=6u    l=6u
xcsn    outn    sense   cap_cmim        w=6u    l=6u

* common-mode amplifier
xm11    cmc     sense   ctail   vss     sg13_lv_nmos w=40u  l=1u   ng=4
xm12    cmr     vcm     ctail   vss     sg13_lv_nmos w=40u  l=1u   ng=4
xm14    cmc     cmc     vdd     vdd     sg13_lv_pmos w=20u  l=2u   ng=2
xm15    cmr     cmr     vdd     vdd     sg13_lv_pmos w=20u  l=2u   ng=2

cw_o1n  o1n     vss     10f
cw_o1p  o1p     vss     10f

.ends ota_miller_open

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* KLU, because with the reset switches of 0.3 um the sparse solver picked an
* ordering at ss_cold that made each factorization 40 times slower.
.options method=gear klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd      = 1.2
.param tclk     = 31.25n
.param vin      = 45m
.param rsource  = 200
.param rgate    = 100
.param rref     = 50

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vss     vss     0       dc 0
vsup    vdd     0       dc {vdd}
vcmx    vcmx    0       dc {vdd/2}
vrefpx  refpx   0       dc {vdd/2+0.24}
vrefnx  refnx   0       dc {vdd/2-0.24}

* The operating point for the AC runs has the input at vcm and the reset
* open. The transient holds a DC input from zero and releases the reset at
* 20 ns.
vinp    inpx    0       dc {vdd/2} ac 0 pwl(0 {vdd/2+vin/2} 1 {vdd/2+vin/2})
vinn    innx    0       dc {vdd/2} pwl(0 {vdd/2-vin/2} 1 {vdd/2-vin/2})
vrstx   rstx    0       dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vrstbx  rstbx   0       dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
rrst    rstx    rst     {rgate}
rrstb   rstbx   rstb    {rgate}

* sampling phases of Cs, ph1 high for the operating point
vph1x   ph1x    0       pulse({vdd} 0 {tclk/2} 0.1n 0.1n {tclk/2-0.2n} {tclk})
vph1bx  ph1bx   0       pulse(0 {vdd} {tclk/2} 0.1n 0.1n {tclk/2-0.2n} {tclk})
vph2x   ph2x    0       pulse(0 {vdd} {tclk/2+1n} 0.1n 0.1n {tclk/2-2.2n} {tclk})
vph2bx  ph2bx   0       pulse({vdd} 0 {tclk/2+1n} 0.1n 0.1n {tclk/2-2.2n} {tclk})
rph1    ph1x    ph1     {rgate}
rph1b   ph1bx   ph1b    {rgate}
rph2    ph2x    ph2     {rgate}
rph2b   ph2bx   ph2b    {rgate}

* mid-scale code
vone    one     0       dc {vdd}
vzero   zero    0       dc 0

* ------------------------------------------------------------------------------
* Device under test: ct_integrator in place
* ------------------------------------------------------------------------------
rcm     vcmx    vcm     {rref}
rrefp   refpx   refp    {rref}
rrefn   refnx   refn    {rref}
rinp    inpx    inp     {rsource}
rinn    innx    inn     {rsource}

xbias   vdd     vss     ibm     ibf     bias
xdfc    ibf     ibf     vss     vss     sg13_lv_nmos w=4u l=2u

xint    inp     inn     v1p     v1n     dacp    dacn    rst     rstb    vcm
+       ibm     vdd     vss     ct_integrator

xdac    one one one one one one one one one one one one one one one one
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+       one one one one one one one one one one one one one one one one
+       dacp    dacn    refp    refn    vdd     vss     rdac

* Cs of the second integrator, on v1 in ph1 and discharged to vcm in ph2
xcsp    csp     vcm     cap_cmim w=15.76u l=15.76u
xcsn    csn     vcm     cap_cmim w=15.76u l=15.76u
xs1pn   v1p     ph1     csp     vss     sg13_lv_nmos w=8u  l=0.13u
xs1pp   v1p     ph1b    csp     vdd     sg13_lv_pmos w=16u l=0.13u
xs1nn   v1n     ph1     csn     vss     sg13_lv_nmos w=8u  l=0.13u
xs1np   v1n     ph1b    csn     vdd     sg13_lv_pmos w=16u l=0.13u
xs2pn   vcm     ph2     csp     vss     sg13_lv_nmos w=8u  l=0.13u
xs2pp   vcm     ph2b    csp     vdd     sg13_lv_pmos w=16u l=0.13u
xs2nn   vcm     ph2     csn     vss     sg13_lv_nmos w=8u  l=0.13u
xs2np   vcm     ph2b    csn     vdd     sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* Device under test: loop copy with Tian probes at the amplifier output
* ------------------------------------------------------------------------------
rcmo    vcmx    vcmo    {rref}
rrefpo  refpx   refpo   {rref}
rrefno  refnx   refno   {rref}
rinpo   inpx    inpo    {rsource}
rinno   innx    inno    {rsource}

xbiaso  vdd     vss     ibmo    ibfo    bias
xdfco   ibfo    ibfo    vss     vss     sg13_lv_nmos w=4u l=2u

* integrator copy
xripo   inpo    dacno   vss     rppd    w=1u l=38.65u b=0
xrino   inno    dacpo   vss     rppd    w=1u l=38.65u b=0
xcipo   dacno   v1no    cap_cmim w=63.72u l=63.72u
xcino   dacpo   v1po    cap_cmim w=63.72u l=63.72u
xsnpo   dacno   rst     v1no    vss     sg13_lv_nmos w=60u l=0.3u  ng=6
xsnno   dacpo   rst     v1po    vss     sg13_lv_nmos w=60u l=0.3u  ng=6
xsnqo   dacno   rst     vcmo    vss     sg13_lv_nmos w=60u l=0.3u  ng=6
xspqo   dacno   rstb    vcmo    vdd     sg13_lv_pmos w=48u l=0.13u
xsnro   dacpo   rst     vcmo    vss     sg13_lv_nmos w=60u l=0.3u  ng=6
xspro   dacpo   rstb    vcmo    vdd     sg13_lv_pmos w=48u l=0.13u
xotao   dacno   dacpo   v1po    v1no    vcmo    ibmo    vdd     vss     dpo     dno
+       ota_miller_open
cwdpo   dacpo   vss     20f
cwdno   dacno   vss     20f
cwv1po  v1po    vss     30f
cwv1no  v1no    vss     30f

xdaco   one one one one one one one one one one one one one one one one
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+       one one one one one one one one one one one one one one one one
+       dacpo   dacno   refpo   refno   vdd     vss     rdac

xcspo   cspo    vcmo    cap_cmim w=15.76u l=15.76u
xcsno   csno    vcmo    cap_cmim w=15.76u l=15.76u
xs1pno  v1po    ph1     cspo    vss     sg13_lv_nmos w=8u  l=0.13u
xs1ppo  v1po    ph1b    cspo    vdd     sg13_lv_pmos w=16u l=0.13u
xs1nno  v1no    ph1     csno    vss     sg13_lv_nmos w=8u  l=0.13u
xs1npo  v1no    ph1b    csno    vdd     sg13_lv_pmos w=16u l=0.13u
xs2pno  vcmo    ph2     cspo    vss     sg13_lv_nmos w=8u  l=0.13u
xs2ppo  vcmo    ph2b    cspo    vdd     sg13_lv_pmos w=16u l=0.13u
xs2nno  vcmo    ph2     csno    vss     sg13_lv_nmos w=8u  l=0.13u
xs2npo  vcmo    ph2b    csno    vdd     sg13_lv_pmos w=16u l=0.13u

* Tian probes, voltage in series from the output stage and current into v1
vtp     xp      dpo     dc 0 ac 0
itp     0       xp      dc 0 ac 0
vbp     v1po    xp      dc 0
vtn     xn      dno     dc 0 ac 0
itn     0       xn      dc 0 ac 0
vbn     v1no    xn      dc 0

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
save v(v1p) v(v1n) v(v1po) v(v1no) v(xp) v(xn) i(vtp) i(vtn)
op
let v1_cm_v = (v(v1p) + v(v1n))/2
echo "v1_cm_v = $&v1_cm_v"

* copy against cell, closed loop from inp
alter vinp acmag=1
ac dec 20 1k 2g
let dm_err = mag((v(v1po) - v(v1no))/(v(v1p) - v(v1n)) - 1)
let cm_err = mag((v(v1po) + v(v1no))/(v(v1p) + v(v1n)) - 1)
let copy_err_pct = 100*max(vecmax(dm_err), vecmax(cm_err))
echo "copy_err_pct = $&copy_err_pct"
alter vinp acmag=0
if copy_err_pct > 1
  echo "Error: the loop copy differs from ct_integrator by $&copy_err_pct %"
end

* Margins are read at the last downward crossing, with the phase brought into
* -180 to 180 degrees first.

* differential loop, voltage then current injection
alter vtp acmag=1
alter vtn acmag=-1
ac dec 40 1k 2g
set dm_v = $curplot
let vv = (v(xp) - v(xn))/2
let iv = (i(vtp) - i(vtn))/2
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=-1
ac dec 40 1k 2g
let vi = (v(xp) - v(xn))/2
let ii = (i(vtp) - i(vtn))/2
alter itp acmag=0
alter itn acmag=0
let loop = 1/(1/(2*({$dm_v}.iv*vi - {$dm_v}.vv*ii) + {$dm_v}.vv + ii) - 1)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf when loop_db=0 fall=last
meas ac phase_dm find loop_deg at=ugf
let pm_deg = phase_dm + 180
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* common-mode loop, voltage then current injection
alter vtp acmag=1
alter vtn acmag=1
ac dec 40 1k 2g
set cm_v = $curplot
let vv = (v(xp) + v(xn))/2
let iv = (i(vtp) + i(vtn))/2
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 40 1k 2g
let vi = (v(xp) + v(xn))/2
let ii = (i(vtp) + i(vtn))/2
alter itp acmag=0
alter itn acmag=0
let loop = 1/(1/(2*({$cm_v}.iv*vi - {$cm_v}.vv*ii) + {$cm_v}.vv + ii) - 1)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac cm_ugf when loop_db=0 fall=last
meas ac phase_cm find loop_deg at=cm_ugf
let cm_pm_deg = phase_cm + 180
let cm_pm_deg = cm_pm_deg - 360*floor((cm_pm_deg + 180)/360)
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

* leak: 22 cycles, v1 read at the end of each ph1
tran 0.1n 690n 0 1n
let v1 = v(v1p) - v(v1n)
let n = 1
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let count = 0
let last = 0
while n < 22
  let tk = n*31.25e-9 + 15.4e-9
  meas tran sample find v1 at=$&tk
  if n > 3
    let dy = sample - last
    let sx = sx + last
    let sy = sy + dy
    let sxx = sxx + last*last
    let sxy = sxy + last*dy
    let count = count + 1
  end
  let last = sample
  let n = n + 1
end
let slope = (count*sxy - sx*sy)/(count*sxx - sx*sx)
let leak_pct = -100*slope
let step_mv = 1e3*sy/count
let v1_end_v = last

echo "step_mv = $&step_mv"
echo "v1_end_v = $&v1_end_v"
echo "leak_pct = $&leak_pct"
.endc

.end
