* ============================================================================
* comparator.sp   Four-input preamplifier, StrongARM latch and SR latch
* ============================================================================

.subckt comparator inp inn refp refn clk q qb vdd vss

* four-input preamplifier
* Side a (inp, refn) pulls pa down when inp - inn > refp - refn. The stage is
* static because a 5 um2 quad on the latch's own tail kicks its gates by 20 to
* 80 mV, unequally for the ladder taps and the second integrator, which moved
* the outer thresholds by over 50 mV. Each input device is 5 um2 for 1.7 mV of
* threshold sigma, 3.5 mV for the quad. Gain is about 3.8 at 21 uA.
xm1   pa    inp   src   vss   sg13_lv_nmos w=10u  l=0.5u
xm2   pa    refn  src   vss   sg13_lv_nmos w=10u  l=0.5u
xm3   pb    inn   src   vss   sg13_lv_nmos w=10u  l=0.5u
xm4   pb    refp  src   vss   sg13_lv_nmos w=10u  l=0.5u
xrla   vdd   pa    vss   rppd w=0.5u l=90u b=0
xrlb   vdd   pb    vss   rppd w=0.5u l=90u b=0
xrtail src   vss   vss   rppd w=0.5u l=30u b=0

* latch input pair and tail switch
xm5   tail  clk   vss   vss   sg13_lv_nmos w=2u   l=0.13u
xm6   da    pb    tail  vss   sg13_lv_nmos w=2u   l=0.5u
xm7   db    pa    tail  vss   sg13_lv_nmos w=2u   l=0.5u

* regenerative latch
xm8   xa    xb    da    vss   sg13_lv_nmos w=1u   l=0.25u
xm9   xb    xa    db    vss   sg13_lv_nmos w=1u   l=0.25u
xm10  xa    xb    vdd   vdd   sg13_lv_pmos w=1u   l=0.25u
xm11  xb    xa    vdd   vdd   sg13_lv_pmos w=1u   l=0.25u

* reset
xm12  xa    clk   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xm13  xb    clk   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u

* output SR latch
* xa and xb drive the bottom nmos of each stack, whose source and drain both
* sit at vss during reset. On the upper device their load would depend on the
* stored state and give the comparator hysteresis.
xm14  q     xa    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xm15  q     qb    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xm16  q     qb    sq    vss   sg13_lv_nmos w=0.5u l=0.13u
xm17  sq    xa    vss   vss   sg13_lv_nmos w=0.5u l=0.13u
xm18  qb    xb    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xm19  qb    q     vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xm20  qb    q     sqb   vss   sg13_lv_nmos w=0.5u l=0.13u
xm21  sqb   xb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u

* internal wiring
cw_pa    pa    vss   2f    $ wire estimate
cw_pb    pb    vss   2f    $ wire estimate
cw_src   src   vss   1f    $ wire estimate
cw_tail  tail  vss   1f    $ wire estimate
cw_xa    xa    vss   1.5f  $ wire estimate
cw_xb    xb    vss   1.5f  $ wire estimate
cw_q     q     vss   1f    $ wire estimate
cw_qb    qb    vss   1f    $ wire estimate

.ends comparator
