ct_reset   First integrator held in reset at full-scale input

* ==============================================================================
* ct_reset.sp   v1 of the first integrator held in reset
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4 abstol=1e-11 vntol=10u klu rshunt=1e10

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd      = 1.2
.param dc_input = -0.7
.param fs_peak  = 0.5
.param vin      = {dc_input * fs_peak}
.param tramp    = 50n
.param tsettle  = 600n
.param tstop    = 1u
.param rsrc     = 50
.param rlogic   = 200
.csparam tsettle = {tsettle}
.csparam tstop  = {tstop}

* ------------------------------------------------------------------------------
* Supply, references and input
* ------------------------------------------------------------------------------
* Everything rises from zero with rst asserted, as in the whole-modulator
* benches, so the bias starts into the held reset.
vsup      vdds      0         pwl(0 0 {tramp} {vdd})
rsup      vdds      vdd       0.5
vvcm      vcms      0         pwl(0 0 {tramp} {vdd/2})
vrefp     refps     0         pwl(0 0 {tramp} {vdd/2+0.24})
vrefn     refns     0         pwl(0 0 {tramp} {vdd/2-0.24})
rvcm      vcms      vcm       5
rrefp     refps     refp      5
rrefn     refns     refn      5

vinp      inps      0         pwl(0 0 {tramp} {vdd/2+vin/2})
vinn      inns      0         pwl(0 0 {tramp} {vdd/2-vin/2})
rinp      inps      inp       {rsrc}
rinn      inns      inn       {rsrc}

* rst high for the whole run, both DACs at mid code as the logic holds them
rrst      vdd       rst       {rlogic}
rrstb     0         rstb      {rlogic}
rhi       vdd       hi        {rlogic}
rlo       0         lo        {rlogic}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* v1 drives only the sampling switches of the second integrator, which draw
* no DC current, so it is left unloaded here.
xbias     vdd 0 ib_mil ib_fc bias
xdfc      ib_fc ib_fc 0 0 sg13_lv_nmos w=4u l=2u

xint1     inp inn v1p v1n sump sumn rst rstb vcm ib_mil vdd 0 ct_integrator
xdac      hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+         sump sumn refp refn vdd 0 rdac

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
save v(v1p) v(v1n) v(sump) v(sumn)

foreach input -0.7 0.8 1
  alterparam dc_input = $input
  reset
  tran 1n $&tstop
  let v1_abs = abs(v(v1p) - v(v1n))
  meas tran v1_worst max v1_abs from=$&tsettle to=$&tstop
  let reset_v1_mv = 1e3 * v1_worst
  echo "input $input of full scale"
  echo "reset_v1_mv = $&reset_v1_mv"
  destroy all
end
.endc

.end
