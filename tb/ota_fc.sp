ota_fc   Open-loop DC gain of the switched-capacitor integrator OTA

* ==============================================================================
* ota_fc.sp   DC gain of ota_fc at the integrator's output common mode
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

* bias cell, its other output loaded by a copy of the first integrator's diode
xbias     vdd       0         ibmil     ib        bias
xmil      ibmil     ibmil     0         0    sg13_lv_nmos w=4u l=2u ng=1

* transfer phase, as the integrator holds its switches while it settles
vph1      ph1       0         0
vph1b     ph1b      0         {vdd}
vph2      ph2       0         {vdd}
vph2b     ph2b      0         0

* Differential test signal around cmi, the amplifier's own input common mode.
* A servo far below 1 Hz holds the output difference at zero, so the open
* loop keeps its operating point.
vtest     test      0         dc 0 ac 1
eservo    error     0         outp      outn      1
rservo    error     slow      {rservo}
cservo    slow      0         {cservo}
einp      drivep    0         value={v(cmi) + 0.5*v(test) - 0.5*v(slow)}
einn      driven    0         value={v(cmi) - 0.5*v(test) + 0.5*v(slow)}
rinp      drivep    inp       {rsrc}
rinn      driven    inn       {rsrc}

* The switched-capacitor loop has no DC path in a held phase. At DC it sets
* cmfb at ib plus the output common-mode error, which this servo copies.
ecmset    cmset     0         value={v(ib) + 0.5*(v(outp)+v(outn)) - v(vcm)}
rcmset    cmset     cmfb      {rservo}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xota      inp       inn       outp      outn      cmfb      cmi       ib   vdd  0  ota_fc
xcmfb     outp      outn      cmfb      ib        vcm       ph1 ph1b ph2 ph2b vdd 0 sc_cmfb

* Cf in series with the summing-node capacitance, about 90 fF in ph2
xcfp      outp      0         cap_cmim w=7.7u l=7.7u
xcfn      outn      0         cap_cmim w=7.7u l=7.7u

* Wiring of the drawn cell at the outputs and fold nodes, the total
* capacitance of each net in its extracted netlist lumped to ground
cw_outp   outp      0         60f
cw_outn   outn      0         60f
cw_foldp  xota.foldp  0       55f
cw_foldn  xota.foldn  0       57f

* next stage: test mux in loop mode and the quantizer in reset
vrefp     refp      0         {vcm+0.24}
vrefn     refn      0         {vcm-0.24}
vtm       tm        0         0
vtp       tp        0         {vcm}
vtn       tn        0         {vcm}
vclkc     clkc      0         0
xmux      tm tp tn outp outn qp qn vdd 0 test_mux
xquant    qp qn clkc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd 0 quantizer

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
op
let ocm = 0.5*(v(outp) + v(outn)) - v(vcm)
let ocm_mv = 1000*ocm
echo "output common-mode error in mV: $&ocm_mv"
let cmi_v = v(cmi)
echo "input common mode cmi in V: $&cmi_v"

* input stage headroom
let xtail_vds   = abs(@n.xota.xtail.nsg13_lv_nmos[vds])
let xtail_vdsat = abs(@n.xota.xtail.nsg13_lv_nmos[vdss])
let xtail_room  = xtail_vds - xtail_vdsat
echo "xtail vds $&xtail_vds vdsat $&xtail_vdsat headroom $&xtail_room"
let xinp_vds   = abs(@n.xota.xinp.nsg13_lv_nmos[vds])
let xinp_vdsat = abs(@n.xota.xinp.nsg13_lv_nmos[vdss])
let xinp_room  = xinp_vds - xinp_vdsat
echo "xinp vds $&xinp_vds vdsat $&xinp_vdsat headroom $&xinp_room"
let xinn_vds   = abs(@n.xota.xinn.nsg13_lv_nmos[vds])
let xinn_vdsat = abs(@n.xota.xinn.nsg13_lv_nmos[vdss])
let xinn_room  = xinn_vds - xinn_vdsat
echo "xinn vds $&xinn_vds vdsat $&xinn_vdsat headroom $&xinn_room"
let xsrcp_vds   = abs(@n.xota.xsrcp.nsg13_lv_pmos[vds])
let xsrcp_vdsat = abs(@n.xota.xsrcp.nsg13_lv_pmos[vdss])
let xsrcp_room  = xsrcp_vds - xsrcp_vdsat
echo "xsrcp vds $&xsrcp_vds vdsat $&xsrcp_vdsat headroom $&xsrcp_room"
let xsrcn_vds   = abs(@n.xota.xsrcn.nsg13_lv_pmos[vds])
let xsrcn_vdsat = abs(@n.xota.xsrcn.nsg13_lv_pmos[vdss])
let xsrcn_room  = xsrcn_vds - xsrcn_vdsat
echo "xsrcn vds $&xsrcn_vds vdsat $&xsrcn_vdsat headroom $&xsrcn_room"
let xpcp_vds   = abs(@n.xota.xpcp.nsg13_lv_pmos[vds])
let xpcp_vdsat = abs(@n.xota.xpcp.nsg13_lv_pmos[vdss])
let xpcp_room  = xpcp_vds - xpcp_vdsat
echo "xpcp vds $&xpcp_vds vdsat $&xpcp_vdsat headroom $&xpcp_room"
let xpcn_vds   = abs(@n.xota.xpcn.nsg13_lv_pmos[vds])
let xpcn_vdsat = abs(@n.xota.xpcn.nsg13_lv_pmos[vdss])
let xpcn_room  = xpcn_vds - xpcn_vdsat
echo "xpcn vds $&xpcn_vds vdsat $&xpcn_vdsat headroom $&xpcn_room"

ac dec 10 10 1k
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=100
echo "gain_db = $&gain_db"
.endc

.end
