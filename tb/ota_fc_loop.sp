ota_fc_loop   Loop gain of the second integrator by Tian's method

* ==============================================================================
* ota_fc_loop.sp   Second-integrator loop gain, network rebuilt around ota_fc
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm    = {vdd/2}
.param vref   = 0.24
.param rdc    = 1g
.param rsum   = 10meg
* switch states, transfer phase first
.param p1     = 0
.param p2     = 1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd       vdd       0         {vdd}
vvcm      vcm       0         {vcm}
vrefp     refps     0         {vcm+vref}
vrefn     refns     0         {vcm-vref}
rrefp     refps     refp      50
rrefn     refns     refn      50

* bias cell, its other output loaded by a copy of the first integrator's diode
xbias     vdd       0         ibmil     ib        bias
xmil      ibmil     ibmil     0         0    sg13_lv_nmos w=4u l=2u ng=1

vph1      ph1       0         {p1*vdd}
vph1b     ph1b      0         {(1-p1)*vdd}
vph1d     ph1d      0         {p1*vdd}
vph1db    ph1db     0         {(1-p1)*vdd}
vph2      ph2       0         {p2*vdd}
vph2b     ph2b      0         {(1-p2)*vdd}
vph2d     ph2d      0         {p2*vdd}
vph2db    ph2db     0         {(1-p2)*vdd}
vrst      rst       0         0
vrstb     rstb      0         {vdd}
vv1       v1        0         {vcm}
rv1p      v1        v1p       200
rv1n      v1        v1n       200

* ------------------------------------------------------------------------------
* Loop-break probes
* ------------------------------------------------------------------------------
* The loop is cut at each amplifier output. The n-side sources follow the
* p-side ones with the sign of the mode under test.
vprbp     outp      v2p       dc 0 ac 0
iprbp     0         outp      dc 0 ac 0
vprbn     outn      v2n       dc 0 ac 0
iprbn     0         outn      dc 0 ac 0

* The summing nodes float in either phase, so the operating point is held by
* resistors far too large to touch the loop above a few hundred kHz. They
* return each summing node to cmi plus half the output difference, which
* closes the loop at DC without pulling the input common mode to vcm. Through
* 1 GOhm the gate leakage of the input pair at ff_cold (about 0.5 nA) moved
* the summing nodes 0.2 V below cmi, so these are 10 MOhm.
edcp      dcp       0         value={v(cmi) + 0.5*(v(v2p) - v(v2n))}
edcn      dcn       0         value={v(cmi) - 0.5*(v(v2p) - v(v2n))}
rdcp      dcp       sump      {rsum}
rdcn      dcn       sumn      {rsum}
ecmdc     cmset     0         value={v(ib) + 0.5*(v(v2p)+v(v2n)) - v(vcm)}
rcmdc     cmset     cmfb      {rdc}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xota      sumn      sump      outp      outn      cmfb      cmi       ib   vdd  0  ota_fc
xcmfb     v2p       v2n       cmfb      ib        vcm       ph1 ph1b ph2 ph2b vdd 0 sc_cmfb

* The network of sc_integrator, rebuilt here around the amplifier so that the
* loop can be cut at its output. Switches and capacitors have the sizes of the
* cell; the shift array sits at mid code, 16 units on each rail and side, with
* the unit drivers merged. Keep this in step with spice/sc_integrator.sp.
xsinpn    sampp     ph1d      v1p       0    sg13_lv_nmos w=8u    l=0.3u  ng=1
xsinpp    sampp     ph1db     v1p       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xsinnn    sampn     ph1d      v1n       0    sg13_lv_nmos w=8u    l=0.3u  ng=1
xsinnp    sampn     ph1db     v1n       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xshort    sampp     ph2d      sampn     0    sg13_lv_nmos w=40u   l=0.3u  ng=4
xtcmp     topp      ph1b      cmi       vdd  sg13_lv_pmos w=12u   l=0.13u ng=2
xtsmp     topp      ph2b      sump      vdd  sg13_lv_pmos w=40u   l=0.13u ng=4
xdump     sump      ph2       sump      vdd  sg13_lv_pmos w=20u   l=0.13u ng=2
xtcmn     topn      ph1b      cmi       vdd  sg13_lv_pmos w=12u   l=0.13u ng=2
xtsmn     topn      ph2b      sumn      vdd  sg13_lv_pmos w=40u   l=0.13u ng=4
xdumn     sumn      ph2       sumn      vdd  sg13_lv_pmos w=20u   l=0.13u ng=2
xcfp      sump      v2p       cap_cmim w=8.11u l=8.11u
xcfn      sumn      v2n       cap_cmim w=8.11u l=8.11u
xrstpn    sump      rst       cmi       0    sg13_lv_nmos w=2u    l=0.3u  ng=1
xrstpp    sump      rstb      cmi       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xrstnn    sumn      rst       cmi       0    sg13_lv_nmos w=2u    l=0.3u  ng=1
xrstnp    sumn      rstb      cmi       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xrstvn    v2p       rst       v2n       0    sg13_lv_nmos w=16u   l=0.3u  ng=2
xrstvp    v2p       rstb      v2n       vdd  sg13_lv_pmos w=16u   l=0.13u ng=2
xcsp      topp      sampp     cap_cmim w=15.76u l=15.76u
xcsn      topn      sampn     cap_cmim w=15.76u l=15.76u
xhcmn     rhigh     ph2db     vcm       0    sg13_lv_nmos w=8u    l=0.3u  ng=1
xhcmp     rhigh     ph2d      vcm       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xhref     rhigh     ph2db     refp      vdd  sg13_lv_pmos w=16u   l=0.13u ng=2
xlcmn     rlow      ph2db     vcm       0    sg13_lv_nmos w=8u    l=0.3u  ng=1
xlcmp     rlow      ph2d      vcm       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xlref     rlow      ph2d      refn      0    sg13_lv_nmos w=8u    l=0.2u  ng=1

xdhp      topp      bhp       cap_cmim w=11.49u l=11.49u
xdlp      topp      blp       cap_cmim w=11.49u l=11.49u
xdhn      topn      bhn       cap_cmim w=11.49u l=11.49u
xdln      topn      bln       cap_cmim w=11.49u l=11.49u
xuhp      bhp       0         rhigh     vdd  sg13_lv_pmos w=64u   l=0.13u ng=16
xulp      blp       vdd       rlow      0    sg13_lv_nmos w=8u    l=0.3u  ng=16
xuhn      bhn       0         rhigh     vdd  sg13_lv_pmos w=64u   l=0.13u ng=16
xuln      bln       vdd       rlow      0    sg13_lv_nmos w=8u    l=0.3u  ng=16

* Wiring of the drawn cell, the total capacitance of each net in its
* extracted netlist lumped to ground, inside the amplifier too
cw_topp   topp      0         62f
cw_topn   topn      0         62f
cw_sump   sump      0         40f
cw_sumn   sumn      0         45f
cw_rhigh  rhigh     0         163f
cw_rlow   rlow      0         104f
cw_v2p    v2p       0         60f
cw_v2n    v2n       0         60f
cw_cmfb   cmfb      0         33f
cw_foldp  xota.foldp  0       94f
cw_foldn  xota.foldn  0       96f
cw_tail   xota.tail   0       93f
cw_cmi    cmi         0       60f
cw_vbp    xota.vbp    0       78f
cw_sinkp  xota.sinkp  0       24f
cw_sinkn  xota.sinkn  0       24f
cw_ngp    xota.ngatep 0       16f
cw_ngn    xota.ngaten 0       15f
cw_pgp    xota.pgatep 0       10f
cw_pgn    xota.pgaten 0       10f

* next stage: test mux in loop mode and the quantizer, whose comparators are
* in reset during ph2 and deciding during ph1
vtm       tm        0         0
vtp       tp        0         {vcm}
vtn       tn        0         {vcm}
vclkc     clkc      0         {p1*vdd}
xmux      tm tp tn v2p v2n qp qn vdd 0 test_mux
xquant    qp qn clkc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd 0 quantizer

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set units = degree

* Tian's two runs: voltage injection, then current injection. With b and d
* from the first and a and c from the second, T is positive at DC.

* transfer phase, differential
alter vprbp acmag=1
alter vprbn acmag=1
alter @vprbn[acphase]=180
ac dec 40 1k 10g
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter @iprbn[acphase]=180
ac dec 40 1k 10g
let b = -ac1.i(vprbp)
let d = ac1.v(outp)
let a = -i(vprbp)
let c = v(outp)
let loop = (2*(a*d - b*c) - a + d)/(2*(b*c - a*d) + a - d + 1)
let mag = db(loop)
let phase = cph(loop)
meas ac ugf_hz when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* transfer phase, common mode
alter iprbp acmag=0
alter iprbn acmag=0
alter vprbp acmag=1
alter vprbn acmag=1
alter @vprbn[acphase]=0
ac dec 40 1k 10g
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter @iprbn[acphase]=0
ac dec 40 1k 10g
let b = -ac3.i(vprbp)
let d = ac3.v(outp)
let a = -i(vprbp)
let c = v(outp)
let loop = (2*(a*d - b*c) - a + d)/(2*(b*c - a*d) + a - d + 1)
let mag = db(loop)
let phase = cph(loop)
meas ac cm_ugf_hz when mag=0 fall=1
meas ac cm_phase_ugf find phase when mag=0 fall=1
let cm_pm_deg = 180 + cm_phase_ugf
echo "cm_pm_deg = $&cm_pm_deg"

* hold phase, differential
alterparam p1 = 1
alterparam p2 = 0
reset
alter vprbp acmag=1
alter vprbn acmag=1
alter @vprbn[acphase]=180
ac dec 40 1k 10g
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
alter @iprbn[acphase]=180
ac dec 40 1k 10g
let b = -ac5.i(vprbp)
let d = ac5.v(outp)
let a = -i(vprbp)
let c = v(outp)
let loop = (2*(a*d - b*c) - a + d)/(2*(b*c - a*d) + a - d + 1)
let mag = db(loop)
let phase = cph(loop)
meas ac hold_ugf_hz when mag=0 fall=1
meas ac hold_phase_ugf find phase when mag=0 fall=1
let hold_pm_deg = 180 + hold_phase_ugf
echo "hold_pm_deg = $&hold_pm_deg"
.endc

.end
