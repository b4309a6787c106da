* ============================================================================
* overrange.sp   Second-integrator reset beyond seven quantizer steps
* ============================================================================

.subckt overrange qp qn clk rst rstb rst2 rst2b refp refn vdd vss

* ----------------------------------------------------------------------------
* Reference taps at vcm +- 0.21 V
* ----------------------------------------------------------------------------
* 1 + 14 + 1 units of 2 kOhm between refp and refn put the taps 7 D apart
* (0.42 V). The threshold only has to sit between the 6 D reached by a
* three-position shift and the 9 D at which the loop can ring, so the
* contact resistance that spoils the 1:14 ratio does not matter.
xrhi    refp    taphi   vss   rppd w=1u l=7.6u   b=0
xrmid   taphi   taplo   vss   rppd w=1u l=107.5u b=0
xrlo    taplo   refn    vss   rppd w=1u l=7.6u   b=0
xchi    taphi   vss     cap_cmim w=8u l=8u
xclo    taplo   vss     cap_cmim w=8u l=8u

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* Clocked with the quantizer. xahi falls when qp - qn > +7 D and xblo when
* qp - qn < -7 D, and both stay high while clk is low, so the reset below
* lasts from the decision to the end of phase 1 and never reaches phase 2.
xcmphi  qp qn taphi taplo clk xahi xbhi vdd vss  comparator_core
xcmplo  qp qn taplo taphi clk xalo xblo vdd vss  comparator_core

* ----------------------------------------------------------------------------
* Reset of the second integrator
* ----------------------------------------------------------------------------
* over = not xahi or not xblo; rst2 = rst or over. The spare gate loads the
* other latch outputs the same, so neither comparator gets an offset.
xovn1   over    xahi    ovs     vss   sg13_lv_nmos w=1u   l=0.13u
xovn2   ovs     xblo    vss     vss   sg13_lv_nmos w=1u   l=0.13u
xovp1   over    xahi    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xovp2   over    xblo    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u

xspn1   spare   xbhi    sps     vss   sg13_lv_nmos w=1u   l=0.13u
xspn2   sps     xalo    vss     vss   sg13_lv_nmos w=1u   l=0.13u
xspp1   spare   xbhi    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xspp2   spare   xalo    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u

xnrp1   nrs     rst     vdd     vdd   sg13_lv_pmos w=2u   l=0.13u
xnrp2   rst2b   over    nrs     vdd   sg13_lv_pmos w=2u   l=0.13u
xnrn1   rst2b   rst     vss     vss   sg13_lv_nmos w=0.5u l=0.13u
xnrn2   rst2b   over    vss     vss   sg13_lv_nmos w=0.5u l=0.13u

xinvp   rst2    rst2b   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u
xinvn   rst2    rst2b   vss     vss   sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
cw_over   over    vss   1f    $ wire estimate
cw_rst2   rst2    vss   8f    $ wire estimate
cw_rst2b  rst2b   vss   8f    $ wire estimate
cw_taphi  taphi   vss   3f    $ wire estimate
cw_taplo  taplo   vss   3f    $ wire estimate

.ends overrange
