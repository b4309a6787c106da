* ============================================================================
* ladder.sp   Reference ladder for the ten comparators
* ============================================================================

.subckt ladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vss

* 32 units of 15 mV, edge segments of 7
* 1 kOhm units keep the ladder at 15 uA and the mid taps near 8 kOhm
xr1   refp  n1    vss   rppd w=1u l=3.6u b=0
xr2   n1    n2    vss   rppd w=1u l=3.6u b=0
xr3   n2    n3    vss   rppd w=1u l=3.6u b=0
xr4   n3    n4    vss   rppd w=1u l=3.6u b=0
xr5   n4    n5    vss   rppd w=1u l=3.6u b=0
xr6   n5    n6    vss   rppd w=1u l=3.6u b=0
xr7   n6    t9    vss   rppd w=1u l=3.6u b=0

xr8   t9    n8    vss   rppd w=1u l=3.6u b=0
xr9   n8    t8    vss   rppd w=1u l=3.6u b=0
xr10  t8    n10   vss   rppd w=1u l=3.6u b=0
xr11  n10   t7    vss   rppd w=1u l=3.6u b=0
xr12  t7    n12   vss   rppd w=1u l=3.6u b=0
xr13  n12   t6    vss   rppd w=1u l=3.6u b=0
xr14  t6    n14   vss   rppd w=1u l=3.6u b=0
xr15  n14   t5    vss   rppd w=1u l=3.6u b=0
xr16  t5    n16   vss   rppd w=1u l=3.6u b=0
xr17  n16   t4    vss   rppd w=1u l=3.6u b=0
xr18  t4    n18   vss   rppd w=1u l=3.6u b=0
xr19  n18   t3    vss   rppd w=1u l=3.6u b=0
xr20  t3    n20   vss   rppd w=1u l=3.6u b=0
xr21  n20   t2    vss   rppd w=1u l=3.6u b=0
xr22  t2    n22   vss   rppd w=1u l=3.6u b=0
xr23  n22   t1    vss   rppd w=1u l=3.6u b=0
xr24  t1    n24   vss   rppd w=1u l=3.6u b=0
xr25  n24   t0    vss   rppd w=1u l=3.6u b=0

xr26  t0    n26   vss   rppd w=1u l=3.6u b=0
xr27  n26   n27   vss   rppd w=1u l=3.6u b=0
xr28  n27   n28   vss   rppd w=1u l=3.6u b=0
xr29  n28   n29   vss   rppd w=1u l=3.6u b=0
xr30  n29   n30   vss   rppd w=1u l=3.6u b=0
xr31  n30   n31   vss   rppd w=1u l=3.6u b=0
xr32  n31   refn  vss   rppd w=1u l=3.6u b=0

* tap decoupling
xc0   t0    vss   cap_cmim w=8u l=8u
xc1   t1    vss   cap_cmim w=8u l=8u
xc2   t2    vss   cap_cmim w=8u l=8u
xc3   t3    vss   cap_cmim w=8u l=8u
xc4   t4    vss   cap_cmim w=8u l=8u
xc5   t5    vss   cap_cmim w=8u l=8u
xc6   t6    vss   cap_cmim w=8u l=8u
xc7   t7    vss   cap_cmim w=8u l=8u
xc8   t8    vss   cap_cmim w=8u l=8u
xc9   t9    vss   cap_cmim w=8u l=8u

.ends ladder
