* ============================================================================
* comparator_core.sp   Four-input preamplifier and StrongARM latch
* ============================================================================
* xa falls in the clock's high phase when inp - inn > refp - refn, xb
* otherwise. Both sit at vdd while clk is low.

.subckt comparator_core inp inn refp refn clk xa xb vdd vss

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

* internal wiring
cw_pa    pa    vss   2f    $ wire estimate
cw_pb    pb    vss   2f    $ wire estimate
cw_src   src   vss   1f    $ wire estimate
cw_tail  tail  vss   1f    $ wire estimate
cw_xa    xa    vss   1.5f  $ wire estimate
cw_xb    xb    vss   1.5f  $ wire estimate

.ends comparator_core
