model_swing   Static swings of both integrators for the model

* ==============================================================================
* model_swing.sp   Integrator swings from operating points
* ==============================================================================
* An integrator has no DC feedback, so a held input beyond full scale drives
* its amplifier to the limit of its output stage at the operating point.
* That is the swing the loop sees once the integrator winds up. v1 is given
* in LSB of the input per cycle, from the integrator's gain at 100 kHz, and
* v2 in quantizer steps from the ladder taps.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* rshunt gives every node 1 pA per volt to ground. Without it the operating
* point at ss, -40 C and bcs passives failed gmin stepping at the resistor
* nodes of the balanced DAC, and with it the swings at the locked corners are
* unchanged.
.options reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm     = {vdd/2}
.param vlarge  = 0.75
.param vdrive  = 0.1
.param tclk    = 31.25n
.param rsource = 200
.param rref    = 50
.param rservo  = 1g
.csparam tclk  = {tclk}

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

vrst      rst       0         0
vrstb     rstb      0         {vdd}
vph1      ph1       0         {vdd}
vph1b     ph1b      0         0
vph2      ph2       0         0
vph2b     ph2b      0         {vdd}
vone      one       0         {vdd}
vzero     zero      0         0

* held overdrive for the limit, and a balanced copy for the gain
vover     over      0         dc {vlarge}
vsmall    small     0         dc 0 ac 1

* ------------------------------------------------------------------------------
* First integrator, overdriven
* ------------------------------------------------------------------------------
einp      inpx      0         value={v(vcmx) + 0.5*v(over)}
einn      innx      0         value={v(vcmx) - 0.5*v(over)}
rinp      inpx      inp       {rsource}
rinn      innx      inn       {rsource}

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
* First integrator, balanced
* ------------------------------------------------------------------------------
xbiasb    vdd       0         ibmb      ibfb      bias
einpb     inpbx     0         value={v(vcmx) + 0.5*v(small)}
einnb     innbx     0         value={v(vcmx) - 0.5*v(small)}
rinpb     inpbx     inpb      {rsource}
rinnb     innbx     innb      {rsource}

xintb     inpb      innb      v1pb      v1nb      dacpb     dacnb     rst       rstb
+         vcm       ibmb      vdd       0         ct_integrator
xdacb     one one one one one one one one one one one one one one one one
+         zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+         zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+         one one one one one one one one one one one one one one one one
+         dacpb     dacnb     refp      refn      vdd       0         rdac

* ------------------------------------------------------------------------------
* ota_fc, overdriven, with Cf and its wiring as load
* ------------------------------------------------------------------------------
einfp     sump      0         value={v(cmi) + 0.5*{vdrive}}
einfn     sumn      0         value={v(cmi) - 0.5*{vdrive}}
ecmset    cmset     0         value={v(ibf) + 0.5*(v(v2p)+v(v2n)) - v(vcm)}
rcmset    cmset     cmfb      {rservo}
xfc       sump      sumn      v2p       v2n       cmfb      cmi       ibf  vdd  0  ota_fc
xcfp      v2p       0         cap_cmim w=7.7u l=7.7u
xcfn      v2n       0         cap_cmim w=7.7u l=7.7u

* ladder for the quantizer step
xlad      refp      refn      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 ladder

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* |H| of an integrator at f is 1/(2 pi f RC), and one LSB of input for one
* cycle moves v1 by 31.25 mV times T/RC.
.control
op
set high = $curplot
let v1_top = v(v1p) - v(v1n)
let v2_top = v(v2p) - v(v2n)
let d = 2*(v(t9) - v(t0))/9
alter vover dc = -0.75
op
set low = $curplot
let v1_bottom = v(v1p) - v(v1n)
ac lin 1 100k 100k
let h = mag(v(v1pb) - v(v1nb))
let lsb_v = 0.03125*2*pi*1e5*$&tclk*h
let top = {$high}.v1_top
let bottom = {$low}.v1_bottom
let v1_clip_lsb = top/lsb_v
if -bottom < top
  let v1_clip_lsb = -bottom/lsb_v
end
let v1_lsb_mv = 1000*lsb_v
let d_mv = 1000*{$high}.d
let v2_clip_d = {$high}.v2_top/{$high}.d
echo "v1_lsb_mv = $&v1_lsb_mv"
echo "d_mv = $&d_mv"
echo "v1_clip_lsb = $&v1_clip_lsb"
echo "v2_clip_d = $&v2_clip_d"
.endc

.end
