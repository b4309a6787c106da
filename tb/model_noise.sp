model_noise   Input-referred noise of both integrators for the model

* ==============================================================================
* model_noise.sp   In-band noise of the integrators from .noise
* ==============================================================================
* The devices are silent in a transient, so the model takes its noise from
* these small-signal runs. The first integrator is held in ph1 with the input
* at vcm and both DACs at mid code, which by symmetry is its operating point
* in the loop. Its output noise is referred to the differential input and
* integrated over the band. ota_fc is taken open loop under a slow servo, and
* its input-referred noise is integrated up to 1 GHz, above the closed-loop
* bandwidth of the integrator in ph2, then divided by its feedback factor of
* 0.1, which bounds its noise on v2 at the comparator instant from above.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* No KLU here, because it breaks .noise.
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm     = {vdd/2}
.param rsource = 200
.param rref    = 50
.param rservo  = 1g
.param cservo  = 1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup      vdd       0         {vdd}
vvcm      vcmx      0         {vcm}
vrefp     refpx     0         {vcm+0.24}
vrefn     refnx     0         {vcm-0.24}
rcm       vcmx      vcm       {rref}
rrefp     refpx     refp      {rref}
rrefn     refnx     refn      {rref}

xbias     vdd       0         ibm       ibf       bias
xdfc      ibf       ibf       0         0    sg13_lv_nmos w=4u l=2u ng=1

* The differential input is one source, so that .noise can refer to it.
vin       diff      0         dc 0 ac 1
einp      inpx      0         value={v(vcmx) + 0.5*v(diff)}
einn      innx      0         value={v(vcmx) - 0.5*v(diff)}
rinp      inpx      inp       {rsource}
rinn      innx      inn       {rsource}

* held phases and mid-scale code
vrst      rst       0         0
vrstb     rstb      0         {vdd}
vph1      ph1       0         {vdd}
vph1b     ph1b      0         0
vph2      ph2       0         0
vph2b     ph2b      0         {vdd}
vone      one       0         {vdd}
vzero     zero      0         0

* ------------------------------------------------------------------------------
* First integrator with its DAC and the Cs it drives in ph1
* ------------------------------------------------------------------------------
xint      inp       inn       v1p       v1n       dacp      dacn      rst       rstb
+         vcm       ibm       vdd       0         ct_integrator

xdac      one one one one one one one one one one one one one one one one
+         zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+         zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+         one one one one one one one one one one one one one one one one
+         dacp      dacn      refp      refn      vdd       0         rdac

xcsp      csp       vcm       cap_cmim w=15.76u l=15.76u
xcsn      csn       vcm       cap_cmim w=15.76u l=15.76u
xs1pn     v1p       ph1       csp       0         sg13_lv_nmos w=8u  l=0.13u
xs1pp     v1p       ph1b      csp       vdd       sg13_lv_pmos w=16u l=0.13u
xs1nn     v1n       ph1       csn       0         sg13_lv_nmos w=8u  l=0.13u
xs1np     v1n       ph1b      csn       vdd       sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* ota_fc open loop
* ------------------------------------------------------------------------------
vtest     test      0         dc 0 ac 1
eservo    error     0         v2p       v2n       1
rservo    error     slow      {rservo}
cservo    slow      0         {cservo}
einfp     drivep    0         value={v(cmi) + 0.5*v(test) - 0.5*v(slow)}
einfn     driven    0         value={v(cmi) - 0.5*v(test) + 0.5*v(slow)}
rinfp     drivep    sump      {rsource}
rinfn     driven    sumn      {rsource}
ecmset    cmset     0         value={v(ibf) + 0.5*(v(v2p)+v(v2n)) - v(vcm)}
rcmset    cmset     cmfb      {rservo}

xfc       sump      sumn      v2p       v2n       cmfb      cmi       ibf  vdd  0  ota_fc
xcfp      v2p       0         cap_cmim w=7.7u l=7.7u
xcfn      v2n       0         cap_cmim w=7.7u l=7.7u
cw_v2p    v2p       0         60f
cw_v2n    v2n       0         60f

* ------------------------------------------------------------------------------
* Noise check of one input resistor
* ------------------------------------------------------------------------------
* 4kTR of 10 kOhm is 12.9 nV/rtHz at 27 C; a silent model would give zero.
vchk      chk       0         dc 0 ac 1
xrchk     chk       rout      0         rppd w=1u l=38.65u b=0
rchk      rout      0         1e12

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
op
noise v(v1p,v1n) vin dec 20 1.5k 500k
setplot noise2
let input_uv = 1e6*inoise_total
echo "input_uv = $&input_uv"

noise v(v2p,v2n) vtest dec 10 1k 150meg
setplot noise4
let fc_uv = 1e6*inoise_total
echo "fc_uv = $&fc_uv"
let v2_uv = 10*fc_uv
echo "v2_uv = $&v2_uv"

noise v(rout) vchk lin 2 100k 101k
setplot noise5
let resistor_nv = 1e9*onoise_spectrum[0]
echo "resistor_nv = $&resistor_nv"
.endc

.end
