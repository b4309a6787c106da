* ============================================================================
* test_mux.sp   Quantizer input select, loop or test pins
* ============================================================================

.subckt test_mux tm tp tn v2p v2n qp qn vdd vss

* tm inverter
xminvp tmb   tm    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xminvn tmb   tm    vss   vss   sg13_lv_nmos w=0.5u l=0.13u

* loop path, on while tm is low
* Both gates sit near vcm, where the overdrive at ss and 1.08 V is small, so
* the devices are wide: about 0.24 kOhm at tt and 1.3 kOhm at ss_cold, in
* front of about 0.5 pF of comparator inputs.
xmlpn  v2p   tmb   qp    vss   sg13_lv_nmos w=20u  l=0.13u
xmlpp  v2p   tm    qp    vdd   sg13_lv_pmos w=40u  l=0.13u
xmlnn  v2n   tmb   qn    vss   sg13_lv_nmos w=20u  l=0.13u
xmlnp  v2n   tm    qn    vdd   sg13_lv_pmos w=40u  l=0.13u

* test path, on while tm is high
xmtpn  tp    tm    qp    vss   sg13_lv_nmos w=10u  l=0.13u
xmtpp  tp    tmb   qp    vdd   sg13_lv_pmos w=20u  l=0.13u
xmtnn  tn    tm    qn    vss   sg13_lv_nmos w=10u  l=0.13u
xmtnp  tn    tmb   qn    vdd   sg13_lv_pmos w=20u  l=0.13u

* wiring
cw_tmb   tmb   vss   3f    $ wire estimate
cw_qp    qp    vss   5f    $ wire estimate
cw_qn    qn    vss   5f    $ wire estimate

.ends test_mux
