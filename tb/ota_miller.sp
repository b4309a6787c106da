ota_miller   Open-loop DC gain of the first-integrator OTA

* ==============================================================================
* ota_miller.sp   DC gain of ota_miller for the model
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm    = {vdd/2}
.param rsrc   = 1k
.param rservo = 1g
.param cservo = 1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd       vdd       0         {vdd}
vvcm      vcm       0         {vcm}

* bias cell, its other output loaded by a copy of the second integrator's diode
xbias     vdd       0         ib        ibfc      bias
xmfc      ibfc      ibfc      0         0    sg13_lv_nmos w=4u l=2u ng=1

* Differential test signal around vcm. A servo far below 1 Hz holds the
* output difference at zero, so the open loop keeps its operating point.
vtest     test      0         dc 0 ac 1
eservo    error     0         outp      outn      1
rservo    error     slow      {rservo}
cservo    slow      0         {cservo}
einp      drivep    0         value={v(vcm) + 0.5*v(test) - 0.5*v(slow)}
einn      driven    0         value={v(vcm) - 0.5*v(test) + 0.5*v(slow)}
rinp      drivep    inp       {rsrc}
rinn      driven    inn       {rsrc}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xota      inp       inn       outp      outn      vcm       ib        vdd  0  ota_miller

* output wiring and Cs of the second integrator in ph1
cw_outp   outp      0         30f
cw_outn   outn      0         30f
xcsp      outp      0         cap_cmim w=15.76u l=15.76u
xcsn      outn      0         cap_cmim w=15.76u l=15.76u

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
op
ac dec 10 10 1k
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=100
echo "gain_db = $&gain_db"
.endc

.end
