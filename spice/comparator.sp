* ============================================================================
* comparator.sp   Four-input preamplifier, StrongARM latch and SR latch
* ============================================================================

.subckt comparator inp inn refp refn clk q qb vdd vss

xcore inp   inn   refp  refn  clk   xa    xb    vdd   vss   comparator_core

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

cw_q     q     vss   1f    $ wire estimate
cw_qb    qb    vss   1f    $ wire estimate

.ends comparator
