* ==============================================================================
* rdac.sp   Resistor feedback DAC, 32 units per side
* ==============================================================================

.subckt rdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 db0 db1 db2 db3 db4 db5
+ db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21
+ db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 outp outn refp refn vdd
+ vss

* Each unit is 307.2 kOhm of rppd in eight segments, so that its distributed
* RC delay shows in the loop timing. Its far end is driven by an inverter
* between refp and refn.

* outp units, at refp when d is high

xmpp0     p0_0    db0     refp    vdd     sg13_lv_pmos w=4u l=0.13u  $ 1 kOhm on, 0.3% of a unit
xmnp0     p0_0    db0     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp0_0    p0_0    p0_1    vss     rppd    w=0.5u l=75.34u b=0  $ 38.4 kOhm
xrp0_1    p0_1    p0_2    vss     rppd    w=0.5u l=75.34u b=0
xrp0_2    p0_2    p0_3    vss     rppd    w=0.5u l=75.34u b=0
xrp0_3    p0_3    p0_4    vss     rppd    w=0.5u l=75.34u b=0
xrp0_4    p0_4    p0_5    vss     rppd    w=0.5u l=75.34u b=0
xrp0_5    p0_5    p0_6    vss     rppd    w=0.5u l=75.34u b=0
xrp0_6    p0_6    p0_7    vss     rppd    w=0.5u l=75.34u b=0
xrp0_7    p0_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp1     p1_0    db1     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp1     p1_0    db1     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp1_0    p1_0    p1_1    vss     rppd    w=0.5u l=75.34u b=0
xrp1_1    p1_1    p1_2    vss     rppd    w=0.5u l=75.34u b=0
xrp1_2    p1_2    p1_3    vss     rppd    w=0.5u l=75.34u b=0
xrp1_3    p1_3    p1_4    vss     rppd    w=0.5u l=75.34u b=0
xrp1_4    p1_4    p1_5    vss     rppd    w=0.5u l=75.34u b=0
xrp1_5    p1_5    p1_6    vss     rppd    w=0.5u l=75.34u b=0
xrp1_6    p1_6    p1_7    vss     rppd    w=0.5u l=75.34u b=0
xrp1_7    p1_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp2     p2_0    db2     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp2     p2_0    db2     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp2_0    p2_0    p2_1    vss     rppd    w=0.5u l=75.34u b=0
xrp2_1    p2_1    p2_2    vss     rppd    w=0.5u l=75.34u b=0
xrp2_2    p2_2    p2_3    vss     rppd    w=0.5u l=75.34u b=0
xrp2_3    p2_3    p2_4    vss     rppd    w=0.5u l=75.34u b=0
xrp2_4    p2_4    p2_5    vss     rppd    w=0.5u l=75.34u b=0
xrp2_5    p2_5    p2_6    vss     rppd    w=0.5u l=75.34u b=0
xrp2_6    p2_6    p2_7    vss     rppd    w=0.5u l=75.34u b=0
xrp2_7    p2_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp3     p3_0    db3     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp3     p3_0    db3     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp3_0    p3_0    p3_1    vss     rppd    w=0.5u l=75.34u b=0
xrp3_1    p3_1    p3_2    vss     rppd    w=0.5u l=75.34u b=0
xrp3_2    p3_2    p3_3    vss     rppd    w=0.5u l=75.34u b=0
xrp3_3    p3_3    p3_4    vss     rppd    w=0.5u l=75.34u b=0
xrp3_4    p3_4    p3_5    vss     rppd    w=0.5u l=75.34u b=0
xrp3_5    p3_5    p3_6    vss     rppd    w=0.5u l=75.34u b=0
xrp3_6    p3_6    p3_7    vss     rppd    w=0.5u l=75.34u b=0
xrp3_7    p3_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp4     p4_0    db4     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp4     p4_0    db4     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp4_0    p4_0    p4_1    vss     rppd    w=0.5u l=75.34u b=0
xrp4_1    p4_1    p4_2    vss     rppd    w=0.5u l=75.34u b=0
xrp4_2    p4_2    p4_3    vss     rppd    w=0.5u l=75.34u b=0
xrp4_3    p4_3    p4_4    vss     rppd    w=0.5u l=75.34u b=0
xrp4_4    p4_4    p4_5    vss     rppd    w=0.5u l=75.34u b=0
xrp4_5    p4_5    p4_6    vss     rppd    w=0.5u l=75.34u b=0
xrp4_6    p4_6    p4_7    vss     rppd    w=0.5u l=75.34u b=0
xrp4_7    p4_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp5     p5_0    db5     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp5     p5_0    db5     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp5_0    p5_0    p5_1    vss     rppd    w=0.5u l=75.34u b=0
xrp5_1    p5_1    p5_2    vss     rppd    w=0.5u l=75.34u b=0
xrp5_2    p5_2    p5_3    vss     rppd    w=0.5u l=75.34u b=0
xrp5_3    p5_3    p5_4    vss     rppd    w=0.5u l=75.34u b=0
xrp5_4    p5_4    p5_5    vss     rppd    w=0.5u l=75.34u b=0
xrp5_5    p5_5    p5_6    vss     rppd    w=0.5u l=75.34u b=0
xrp5_6    p5_6    p5_7    vss     rppd    w=0.5u l=75.34u b=0
xrp5_7    p5_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp6     p6_0    db6     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp6     p6_0    db6     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp6_0    p6_0    p6_1    vss     rppd    w=0.5u l=75.34u b=0
xrp6_1    p6_1    p6_2    vss     rppd    w=0.5u l=75.34u b=0
xrp6_2    p6_2    p6_3    vss     rppd    w=0.5u l=75.34u b=0
xrp6_3    p6_3    p6_4    vss     rppd    w=0.5u l=75.34u b=0
xrp6_4    p6_4    p6_5    vss     rppd    w=0.5u l=75.34u b=0
xrp6_5    p6_5    p6_6    vss     rppd    w=0.5u l=75.34u b=0
xrp6_6    p6_6    p6_7    vss     rppd    w=0.5u l=75.34u b=0
xrp6_7    p6_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp7     p7_0    db7     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp7     p7_0    db7     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp7_0    p7_0    p7_1    vss     rppd    w=0.5u l=75.34u b=0
xrp7_1    p7_1    p7_2    vss     rppd    w=0.5u l=75.34u b=0
xrp7_2    p7_2    p7_3    vss     rppd    w=0.5u l=75.34u b=0
xrp7_3    p7_3    p7_4    vss     rppd    w=0.5u l=75.34u b=0
xrp7_4    p7_4    p7_5    vss     rppd    w=0.5u l=75.34u b=0
xrp7_5    p7_5    p7_6    vss     rppd    w=0.5u l=75.34u b=0
xrp7_6    p7_6    p7_7    vss     rppd    w=0.5u l=75.34u b=0
xrp7_7    p7_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp8     p8_0    db8     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp8     p8_0    db8     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp8_0    p8_0    p8_1    vss     rppd    w=0.5u l=75.34u b=0
xrp8_1    p8_1    p8_2    vss     rppd    w=0.5u l=75.34u b=0
xrp8_2    p8_2    p8_3    vss     rppd    w=0.5u l=75.34u b=0
xrp8_3    p8_3    p8_4    vss     rppd    w=0.5u l=75.34u b=0
xrp8_4    p8_4    p8_5    vss     rppd    w=0.5u l=75.34u b=0
xrp8_5    p8_5    p8_6    vss     rppd    w=0.5u l=75.34u b=0
xrp8_6    p8_6    p8_7    vss     rppd    w=0.5u l=75.34u b=0
xrp8_7    p8_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp9     p9_0    db9     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp9     p9_0    db9     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp9_0    p9_0    p9_1    vss     rppd    w=0.5u l=75.34u b=0
xrp9_1    p9_1    p9_2    vss     rppd    w=0.5u l=75.34u b=0
xrp9_2    p9_2    p9_3    vss     rppd    w=0.5u l=75.34u b=0
xrp9_3    p9_3    p9_4    vss     rppd    w=0.5u l=75.34u b=0
xrp9_4    p9_4    p9_5    vss     rppd    w=0.5u l=75.34u b=0
xrp9_5    p9_5    p9_6    vss     rppd    w=0.5u l=75.34u b=0
xrp9_6    p9_6    p9_7    vss     rppd    w=0.5u l=75.34u b=0
xrp9_7    p9_7    outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp10    p10_0   db10    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp10    p10_0   db10    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp10_0   p10_0   p10_1   vss     rppd    w=0.5u l=75.34u b=0
xrp10_1   p10_1   p10_2   vss     rppd    w=0.5u l=75.34u b=0
xrp10_2   p10_2   p10_3   vss     rppd    w=0.5u l=75.34u b=0
xrp10_3   p10_3   p10_4   vss     rppd    w=0.5u l=75.34u b=0
xrp10_4   p10_4   p10_5   vss     rppd    w=0.5u l=75.34u b=0
xrp10_5   p10_5   p10_6   vss     rppd    w=0.5u l=75.34u b=0
xrp10_6   p10_6   p10_7   vss     rppd    w=0.5u l=75.34u b=0
xrp10_7   p10_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp11    p11_0   db11    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp11    p11_0   db11    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp11_0   p11_0   p11_1   vss     rppd    w=0.5u l=75.34u b=0
xrp11_1   p11_1   p11_2   vss     rppd    w=0.5u l=75.34u b=0
xrp11_2   p11_2   p11_3   vss     rppd    w=0.5u l=75.34u b=0
xrp11_3   p11_3   p11_4   vss     rppd    w=0.5u l=75.34u b=0
xrp11_4   p11_4   p11_5   vss     rppd    w=0.5u l=75.34u b=0
xrp11_5   p11_5   p11_6   vss     rppd    w=0.5u l=75.34u b=0
xrp11_6   p11_6   p11_7   vss     rppd    w=0.5u l=75.34u b=0
xrp11_7   p11_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp12    p12_0   db12    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp12    p12_0   db12    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp12_0   p12_0   p12_1   vss     rppd    w=0.5u l=75.34u b=0
xrp12_1   p12_1   p12_2   vss     rppd    w=0.5u l=75.34u b=0
xrp12_2   p12_2   p12_3   vss     rppd    w=0.5u l=75.34u b=0
xrp12_3   p12_3   p12_4   vss     rppd    w=0.5u l=75.34u b=0
xrp12_4   p12_4   p12_5   vss     rppd    w=0.5u l=75.34u b=0
xrp12_5   p12_5   p12_6   vss     rppd    w=0.5u l=75.34u b=0
xrp12_6   p12_6   p12_7   vss     rppd    w=0.5u l=75.34u b=0
xrp12_7   p12_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp13    p13_0   db13    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp13    p13_0   db13    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp13_0   p13_0   p13_1   vss     rppd    w=0.5u l=75.34u b=0
xrp13_1   p13_1   p13_2   vss     rppd    w=0.5u l=75.34u b=0
xrp13_2   p13_2   p13_3   vss     rppd    w=0.5u l=75.34u b=0
xrp13_3   p13_3   p13_4   vss     rppd    w=0.5u l=75.34u b=0
xrp13_4   p13_4   p13_5   vss     rppd    w=0.5u l=75.34u b=0
xrp13_5   p13_5   p13_6   vss     rppd    w=0.5u l=75.34u b=0
xrp13_6   p13_6   p13_7   vss     rppd    w=0.5u l=75.34u b=0
xrp13_7   p13_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp14    p14_0   db14    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp14    p14_0   db14    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp14_0   p14_0   p14_1   vss     rppd    w=0.5u l=75.34u b=0
xrp14_1   p14_1   p14_2   vss     rppd    w=0.5u l=75.34u b=0
xrp14_2   p14_2   p14_3   vss     rppd    w=0.5u l=75.34u b=0
xrp14_3   p14_3   p14_4   vss     rppd    w=0.5u l=75.34u b=0
xrp14_4   p14_4   p14_5   vss     rppd    w=0.5u l=75.34u b=0
xrp14_5   p14_5   p14_6   vss     rppd    w=0.5u l=75.34u b=0
xrp14_6   p14_6   p14_7   vss     rppd    w=0.5u l=75.34u b=0
xrp14_7   p14_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp15    p15_0   db15    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp15    p15_0   db15    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp15_0   p15_0   p15_1   vss     rppd    w=0.5u l=75.34u b=0
xrp15_1   p15_1   p15_2   vss     rppd    w=0.5u l=75.34u b=0
xrp15_2   p15_2   p15_3   vss     rppd    w=0.5u l=75.34u b=0
xrp15_3   p15_3   p15_4   vss     rppd    w=0.5u l=75.34u b=0
xrp15_4   p15_4   p15_5   vss     rppd    w=0.5u l=75.34u b=0
xrp15_5   p15_5   p15_6   vss     rppd    w=0.5u l=75.34u b=0
xrp15_6   p15_6   p15_7   vss     rppd    w=0.5u l=75.34u b=0
xrp15_7   p15_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp16    p16_0   db16    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp16    p16_0   db16    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp16_0   p16_0   p16_1   vss     rppd    w=0.5u l=75.34u b=0
xrp16_1   p16_1   p16_2   vss     rppd    w=0.5u l=75.34u b=0
xrp16_2   p16_2   p16_3   vss     rppd    w=0.5u l=75.34u b=0
xrp16_3   p16_3   p16_4   vss     rppd    w=0.5u l=75.34u b=0
xrp16_4   p16_4   p16_5   vss     rppd    w=0.5u l=75.34u b=0
xrp16_5   p16_5   p16_6   vss     rppd    w=0.5u l=75.34u b=0
xrp16_6   p16_6   p16_7   vss     rppd    w=0.5u l=75.34u b=0
xrp16_7   p16_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp17    p17_0   db17    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp17    p17_0   db17    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp17_0   p17_0   p17_1   vss     rppd    w=0.5u l=75.34u b=0
xrp17_1   p17_1   p17_2   vss     rppd    w=0.5u l=75.34u b=0
xrp17_2   p17_2   p17_3   vss     rppd    w=0.5u l=75.34u b=0
xrp17_3   p17_3   p17_4   vss     rppd    w=0.5u l=75.34u b=0
xrp17_4   p17_4   p17_5   vss     rppd    w=0.5u l=75.34u b=0
xrp17_5   p17_5   p17_6   vss     rppd    w=0.5u l=75.34u b=0
xrp17_6   p17_6   p17_7   vss     rppd    w=0.5u l=75.34u b=0
xrp17_7   p17_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp18    p18_0   db18    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp18    p18_0   db18    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp18_0   p18_0   p18_1   vss     rppd    w=0.5u l=75.34u b=0
xrp18_1   p18_1   p18_2   vss     rppd    w=0.5u l=75.34u b=0
xrp18_2   p18_2   p18_3   vss     rppd    w=0.5u l=75.34u b=0
xrp18_3   p18_3   p18_4   vss     rppd    w=0.5u l=75.34u b=0
xrp18_4   p18_4   p18_5   vss     rppd    w=0.5u l=75.34u b=0
xrp18_5   p18_5   p18_6   vss     rppd    w=0.5u l=75.34u b=0
xrp18_6   p18_6   p18_7   vss     rppd    w=0.5u l=75.34u b=0
xrp18_7   p18_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp19    p19_0   db19    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp19    p19_0   db19    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp19_0   p19_0   p19_1   vss     rppd    w=0.5u l=75.34u b=0
xrp19_1   p19_1   p19_2   vss     rppd    w=0.5u l=75.34u b=0
xrp19_2   p19_2   p19_3   vss     rppd    w=0.5u l=75.34u b=0
xrp19_3   p19_3   p19_4   vss     rppd    w=0.5u l=75.34u b=0
xrp19_4   p19_4   p19_5   vss     rppd    w=0.5u l=75.34u b=0
xrp19_5   p19_5   p19_6   vss     rppd    w=0.5u l=75.34u b=0
xrp19_6   p19_6   p19_7   vss     rppd    w=0.5u l=75.34u b=0
xrp19_7   p19_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp20    p20_0   db20    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp20    p20_0   db20    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp20_0   p20_0   p20_1   vss     rppd    w=0.5u l=75.34u b=0
xrp20_1   p20_1   p20_2   vss     rppd    w=0.5u l=75.34u b=0
xrp20_2   p20_2   p20_3   vss     rppd    w=0.5u l=75.34u b=0
xrp20_3   p20_3   p20_4   vss     rppd    w=0.5u l=75.34u b=0
xrp20_4   p20_4   p20_5   vss     rppd    w=0.5u l=75.34u b=0
xrp20_5   p20_5   p20_6   vss     rppd    w=0.5u l=75.34u b=0
xrp20_6   p20_6   p20_7   vss     rppd    w=0.5u l=75.34u b=0
xrp20_7   p20_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp21    p21_0   db21    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp21    p21_0   db21    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp21_0   p21_0   p21_1   vss     rppd    w=0.5u l=75.34u b=0
xrp21_1   p21_1   p21_2   vss     rppd    w=0.5u l=75.34u b=0
xrp21_2   p21_2   p21_3   vss     rppd    w=0.5u l=75.34u b=0
xrp21_3   p21_3   p21_4   vss     rppd    w=0.5u l=75.34u b=0
xrp21_4   p21_4   p21_5   vss     rppd    w=0.5u l=75.34u b=0
xrp21_5   p21_5   p21_6   vss     rppd    w=0.5u l=75.34u b=0
xrp21_6   p21_6   p21_7   vss     rppd    w=0.5u l=75.34u b=0
xrp21_7   p21_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp22    p22_0   db22    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp22    p22_0   db22    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp22_0   p22_0   p22_1   vss     rppd    w=0.5u l=75.34u b=0
xrp22_1   p22_1   p22_2   vss     rppd    w=0.5u l=75.34u b=0
xrp22_2   p22_2   p22_3   vss     rppd    w=0.5u l=75.34u b=0
xrp22_3   p22_3   p22_4   vss     rppd    w=0.5u l=75.34u b=0
xrp22_4   p22_4   p22_5   vss     rppd    w=0.5u l=75.34u b=0
xrp22_5   p22_5   p22_6   vss     rppd    w=0.5u l=75.34u b=0
xrp22_6   p22_6   p22_7   vss     rppd    w=0.5u l=75.34u b=0
xrp22_7   p22_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp23    p23_0   db23    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp23    p23_0   db23    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp23_0   p23_0   p23_1   vss     rppd    w=0.5u l=75.34u b=0
xrp23_1   p23_1   p23_2   vss     rppd    w=0.5u l=75.34u b=0
xrp23_2   p23_2   p23_3   vss     rppd    w=0.5u l=75.34u b=0
xrp23_3   p23_3   p23_4   vss     rppd    w=0.5u l=75.34u b=0
xrp23_4   p23_4   p23_5   vss     rppd    w=0.5u l=75.34u b=0
xrp23_5   p23_5   p23_6   vss     rppd    w=0.5u l=75.34u b=0
xrp23_6   p23_6   p23_7   vss     rppd    w=0.5u l=75.34u b=0
xrp23_7   p23_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp24    p24_0   db24    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp24    p24_0   db24    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp24_0   p24_0   p24_1   vss     rppd    w=0.5u l=75.34u b=0
xrp24_1   p24_1   p24_2   vss     rppd    w=0.5u l=75.34u b=0
xrp24_2   p24_2   p24_3   vss     rppd    w=0.5u l=75.34u b=0
xrp24_3   p24_3   p24_4   vss     rppd    w=0.5u l=75.34u b=0
xrp24_4   p24_4   p24_5   vss     rppd    w=0.5u l=75.34u b=0
xrp24_5   p24_5   p24_6   vss     rppd    w=0.5u l=75.34u b=0
xrp24_6   p24_6   p24_7   vss     rppd    w=0.5u l=75.34u b=0
xrp24_7   p24_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp25    p25_0   db25    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp25    p25_0   db25    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp25_0   p25_0   p25_1   vss     rppd    w=0.5u l=75.34u b=0
xrp25_1   p25_1   p25_2   vss     rppd    w=0.5u l=75.34u b=0
xrp25_2   p25_2   p25_3   vss     rppd    w=0.5u l=75.34u b=0
xrp25_3   p25_3   p25_4   vss     rppd    w=0.5u l=75.34u b=0
xrp25_4   p25_4   p25_5   vss     rppd    w=0.5u l=75.34u b=0
xrp25_5   p25_5   p25_6   vss     rppd    w=0.5u l=75.34u b=0
xrp25_6   p25_6   p25_7   vss     rppd    w=0.5u l=75.34u b=0
xrp25_7   p25_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp26    p26_0   db26    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp26    p26_0   db26    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp26_0   p26_0   p26_1   vss     rppd    w=0.5u l=75.34u b=0
xrp26_1   p26_1   p26_2   vss     rppd    w=0.5u l=75.34u b=0
xrp26_2   p26_2   p26_3   vss     rppd    w=0.5u l=75.34u b=0
xrp26_3   p26_3   p26_4   vss     rppd    w=0.5u l=75.34u b=0
xrp26_4   p26_4   p26_5   vss     rppd    w=0.5u l=75.34u b=0
xrp26_5   p26_5   p26_6   vss     rppd    w=0.5u l=75.34u b=0
xrp26_6   p26_6   p26_7   vss     rppd    w=0.5u l=75.34u b=0
xrp26_7   p26_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp27    p27_0   db27    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp27    p27_0   db27    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp27_0   p27_0   p27_1   vss     rppd    w=0.5u l=75.34u b=0
xrp27_1   p27_1   p27_2   vss     rppd    w=0.5u l=75.34u b=0
xrp27_2   p27_2   p27_3   vss     rppd    w=0.5u l=75.34u b=0
xrp27_3   p27_3   p27_4   vss     rppd    w=0.5u l=75.34u b=0
xrp27_4   p27_4   p27_5   vss     rppd    w=0.5u l=75.34u b=0
xrp27_5   p27_5   p27_6   vss     rppd    w=0.5u l=75.34u b=0
xrp27_6   p27_6   p27_7   vss     rppd    w=0.5u l=75.34u b=0
xrp27_7   p27_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp28    p28_0   db28    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp28    p28_0   db28    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp28_0   p28_0   p28_1   vss     rppd    w=0.5u l=75.34u b=0
xrp28_1   p28_1   p28_2   vss     rppd    w=0.5u l=75.34u b=0
xrp28_2   p28_2   p28_3   vss     rppd    w=0.5u l=75.34u b=0
xrp28_3   p28_3   p28_4   vss     rppd    w=0.5u l=75.34u b=0
xrp28_4   p28_4   p28_5   vss     rppd    w=0.5u l=75.34u b=0
xrp28_5   p28_5   p28_6   vss     rppd    w=0.5u l=75.34u b=0
xrp28_6   p28_6   p28_7   vss     rppd    w=0.5u l=75.34u b=0
xrp28_7   p28_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp29    p29_0   db29    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp29    p29_0   db29    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp29_0   p29_0   p29_1   vss     rppd    w=0.5u l=75.34u b=0
xrp29_1   p29_1   p29_2   vss     rppd    w=0.5u l=75.34u b=0
xrp29_2   p29_2   p29_3   vss     rppd    w=0.5u l=75.34u b=0
xrp29_3   p29_3   p29_4   vss     rppd    w=0.5u l=75.34u b=0
xrp29_4   p29_4   p29_5   vss     rppd    w=0.5u l=75.34u b=0
xrp29_5   p29_5   p29_6   vss     rppd    w=0.5u l=75.34u b=0
xrp29_6   p29_6   p29_7   vss     rppd    w=0.5u l=75.34u b=0
xrp29_7   p29_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp30    p30_0   db30    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp30    p30_0   db30    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp30_0   p30_0   p30_1   vss     rppd    w=0.5u l=75.34u b=0
xrp30_1   p30_1   p30_2   vss     rppd    w=0.5u l=75.34u b=0
xrp30_2   p30_2   p30_3   vss     rppd    w=0.5u l=75.34u b=0
xrp30_3   p30_3   p30_4   vss     rppd    w=0.5u l=75.34u b=0
xrp30_4   p30_4   p30_5   vss     rppd    w=0.5u l=75.34u b=0
xrp30_5   p30_5   p30_6   vss     rppd    w=0.5u l=75.34u b=0
xrp30_6   p30_6   p30_7   vss     rppd    w=0.5u l=75.34u b=0
xrp30_7   p30_7   outp    vss     rppd    w=0.5u l=75.34u b=0

xmpp31    p31_0   db31    refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnp31    p31_0   db31    refn    vss     sg13_lv_nmos w=2u l=0.13u
xrp31_0   p31_0   p31_1   vss     rppd    w=0.5u l=75.34u b=0
xrp31_1   p31_1   p31_2   vss     rppd    w=0.5u l=75.34u b=0
xrp31_2   p31_2   p31_3   vss     rppd    w=0.5u l=75.34u b=0
xrp31_3   p31_3   p31_4   vss     rppd    w=0.5u l=75.34u b=0
xrp31_4   p31_4   p31_5   vss     rppd    w=0.5u l=75.34u b=0
xrp31_5   p31_5   p31_6   vss     rppd    w=0.5u l=75.34u b=0
xrp31_6   p31_6   p31_7   vss     rppd    w=0.5u l=75.34u b=0
xrp31_7   p31_7   outp    vss     rppd    w=0.5u l=75.34u b=0

* outn units, at refn when d is high

xmpn0     n0_0    d0      refp    vdd     sg13_lv_pmos w=4u l=0.13u  $ 1 kOhm on, 0.3% of a unit
xmnn0     n0_0    d0      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn0_0    n0_0    n0_1    vss     rppd    w=0.5u l=75.34u b=0  $ 38.4 kOhm
xrn0_1    n0_1    n0_2    vss     rppd    w=0.5u l=75.34u b=0
xrn0_2    n0_2    n0_3    vss     rppd    w=0.5u l=75.34u b=0
xrn0_3    n0_3    n0_4    vss     rppd    w=0.5u l=75.34u b=0
xrn0_4    n0_4    n0_5    vss     rppd    w=0.5u l=75.34u b=0
xrn0_5    n0_5    n0_6    vss     rppd    w=0.5u l=75.34u b=0
xrn0_6    n0_6    n0_7    vss     rppd    w=0.5u l=75.34u b=0
xrn0_7    n0_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn1     n1_0    d1      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn1     n1_0    d1      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn1_0    n1_0    n1_1    vss     rppd    w=0.5u l=75.34u b=0
xrn1_1    n1_1    n1_2    vss     rppd    w=0.5u l=75.34u b=0
xrn1_2    n1_2    n1_3    vss     rppd    w=0.5u l=75.34u b=0
xrn1_3    n1_3    n1_4    vss     rppd    w=0.5u l=75.34u b=0
xrn1_4    n1_4    n1_5    vss     rppd    w=0.5u l=75.34u b=0
xrn1_5    n1_5    n1_6    vss     rppd    w=0.5u l=75.34u b=0
xrn1_6    n1_6    n1_7    vss     rppd    w=0.5u l=75.34u b=0
xrn1_7    n1_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn2     n2_0    d2      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn2     n2_0    d2      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn2_0    n2_0    n2_1    vss     rppd    w=0.5u l=75.34u b=0
xrn2_1    n2_1    n2_2    vss     rppd    w=0.5u l=75.34u b=0
xrn2_2    n2_2    n2_3    vss     rppd    w=0.5u l=75.34u b=0
xrn2_3    n2_3    n2_4    vss     rppd    w=0.5u l=75.34u b=0
xrn2_4    n2_4    n2_5    vss     rppd    w=0.5u l=75.34u b=0
xrn2_5    n2_5    n2_6    vss     rppd    w=0.5u l=75.34u b=0
xrn2_6    n2_6    n2_7    vss     rppd    w=0.5u l=75.34u b=0
xrn2_7    n2_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn3     n3_0    d3      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn3     n3_0    d3      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn3_0    n3_0    n3_1    vss     rppd    w=0.5u l=75.34u b=0
xrn3_1    n3_1    n3_2    vss     rppd    w=0.5u l=75.34u b=0
xrn3_2    n3_2    n3_3    vss     rppd    w=0.5u l=75.34u b=0
xrn3_3    n3_3    n3_4    vss     rppd    w=0.5u l=75.34u b=0
xrn3_4    n3_4    n3_5    vss     rppd    w=0.5u l=75.34u b=0
xrn3_5    n3_5    n3_6    vss     rppd    w=0.5u l=75.34u b=0
xrn3_6    n3_6    n3_7    vss     rppd    w=0.5u l=75.34u b=0
xrn3_7    n3_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn4     n4_0    d4      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn4     n4_0    d4      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn4_0    n4_0    n4_1    vss     rppd    w=0.5u l=75.34u b=0
xrn4_1    n4_1    n4_2    vss     rppd    w=0.5u l=75.34u b=0
xrn4_2    n4_2    n4_3    vss     rppd    w=0.5u l=75.34u b=0
xrn4_3    n4_3    n4_4    vss     rppd    w=0.5u l=75.34u b=0
xrn4_4    n4_4    n4_5    vss     rppd    w=0.5u l=75.34u b=0
xrn4_5    n4_5    n4_6    vss     rppd    w=0.5u l=75.34u b=0
xrn4_6    n4_6    n4_7    vss     rppd    w=0.5u l=75.34u b=0
xrn4_7    n4_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn5     n5_0    d5      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn5     n5_0    d5      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn5_0    n5_0    n5_1    vss     rppd    w=0.5u l=75.34u b=0
xrn5_1    n5_1    n5_2    vss     rppd    w=0.5u l=75.34u b=0
xrn5_2    n5_2    n5_3    vss     rppd    w=0.5u l=75.34u b=0
xrn5_3    n5_3    n5_4    vss     rppd    w=0.5u l=75.34u b=0
xrn5_4    n5_4    n5_5    vss     rppd    w=0.5u l=75.34u b=0
xrn5_5    n5_5    n5_6    vss     rppd    w=0.5u l=75.34u b=0
xrn5_6    n5_6    n5_7    vss     rppd    w=0.5u l=75.34u b=0
xrn5_7    n5_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn6     n6_0    d6      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn6     n6_0    d6      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn6_0    n6_0    n6_1    vss     rppd    w=0.5u l=75.34u b=0
xrn6_1    n6_1    n6_2    vss     rppd    w=0.5u l=75.34u b=0
xrn6_2    n6_2    n6_3    vss     rppd    w=0.5u l=75.34u b=0
xrn6_3    n6_3    n6_4    vss     rppd    w=0.5u l=75.34u b=0
xrn6_4    n6_4    n6_5    vss     rppd    w=0.5u l=75.34u b=0
xrn6_5    n6_5    n6_6    vss     rppd    w=0.5u l=75.34u b=0
xrn6_6    n6_6    n6_7    vss     rppd    w=0.5u l=75.34u b=0
xrn6_7    n6_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn7     n7_0    d7      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn7     n7_0    d7      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn7_0    n7_0    n7_1    vss     rppd    w=0.5u l=75.34u b=0
xrn7_1    n7_1    n7_2    vss     rppd    w=0.5u l=75.34u b=0
xrn7_2    n7_2    n7_3    vss     rppd    w=0.5u l=75.34u b=0
xrn7_3    n7_3    n7_4    vss     rppd    w=0.5u l=75.34u b=0
xrn7_4    n7_4    n7_5    vss     rppd    w=0.5u l=75.34u b=0
xrn7_5    n7_5    n7_6    vss     rppd    w=0.5u l=75.34u b=0
xrn7_6    n7_6    n7_7    vss     rppd    w=0.5u l=75.34u b=0
xrn7_7    n7_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn8     n8_0    d8      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn8     n8_0    d8      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn8_0    n8_0    n8_1    vss     rppd    w=0.5u l=75.34u b=0
xrn8_1    n8_1    n8_2    vss     rppd    w=0.5u l=75.34u b=0
xrn8_2    n8_2    n8_3    vss     rppd    w=0.5u l=75.34u b=0
xrn8_3    n8_3    n8_4    vss     rppd    w=0.5u l=75.34u b=0
xrn8_4    n8_4    n8_5    vss     rppd    w=0.5u l=75.34u b=0
xrn8_5    n8_5    n8_6    vss     rppd    w=0.5u l=75.34u b=0
xrn8_6    n8_6    n8_7    vss     rppd    w=0.5u l=75.34u b=0
xrn8_7    n8_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn9     n9_0    d9      refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn9     n9_0    d9      refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn9_0    n9_0    n9_1    vss     rppd    w=0.5u l=75.34u b=0
xrn9_1    n9_1    n9_2    vss     rppd    w=0.5u l=75.34u b=0
xrn9_2    n9_2    n9_3    vss     rppd    w=0.5u l=75.34u b=0
xrn9_3    n9_3    n9_4    vss     rppd    w=0.5u l=75.34u b=0
xrn9_4    n9_4    n9_5    vss     rppd    w=0.5u l=75.34u b=0
xrn9_5    n9_5    n9_6    vss     rppd    w=0.5u l=75.34u b=0
xrn9_6    n9_6    n9_7    vss     rppd    w=0.5u l=75.34u b=0
xrn9_7    n9_7    outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn10    n10_0   d10     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn10    n10_0   d10     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn10_0   n10_0   n10_1   vss     rppd    w=0.5u l=75.34u b=0
xrn10_1   n10_1   n10_2   vss     rppd    w=0.5u l=75.34u b=0
xrn10_2   n10_2   n10_3   vss     rppd    w=0.5u l=75.34u b=0
xrn10_3   n10_3   n10_4   vss     rppd    w=0.5u l=75.34u b=0
xrn10_4   n10_4   n10_5   vss     rppd    w=0.5u l=75.34u b=0
xrn10_5   n10_5   n10_6   vss     rppd    w=0.5u l=75.34u b=0
xrn10_6   n10_6   n10_7   vss     rppd    w=0.5u l=75.34u b=0
xrn10_7   n10_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn11    n11_0   d11     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn11    n11_0   d11     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn11_0   n11_0   n11_1   vss     rppd    w=0.5u l=75.34u b=0
xrn11_1   n11_1   n11_2   vss     rppd    w=0.5u l=75.34u b=0
xrn11_2   n11_2   n11_3   vss     rppd    w=0.5u l=75.34u b=0
xrn11_3   n11_3   n11_4   vss     rppd    w=0.5u l=75.34u b=0
xrn11_4   n11_4   n11_5   vss     rppd    w=0.5u l=75.34u b=0
xrn11_5   n11_5   n11_6   vss     rppd    w=0.5u l=75.34u b=0
xrn11_6   n11_6   n11_7   vss     rppd    w=0.5u l=75.34u b=0
xrn11_7   n11_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn12    n12_0   d12     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn12    n12_0   d12     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn12_0   n12_0   n12_1   vss     rppd    w=0.5u l=75.34u b=0
xrn12_1   n12_1   n12_2   vss     rppd    w=0.5u l=75.34u b=0
xrn12_2   n12_2   n12_3   vss     rppd    w=0.5u l=75.34u b=0
xrn12_3   n12_3   n12_4   vss     rppd    w=0.5u l=75.34u b=0
xrn12_4   n12_4   n12_5   vss     rppd    w=0.5u l=75.34u b=0
xrn12_5   n12_5   n12_6   vss     rppd    w=0.5u l=75.34u b=0
xrn12_6   n12_6   n12_7   vss     rppd    w=0.5u l=75.34u b=0
xrn12_7   n12_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn13    n13_0   d13     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn13    n13_0   d13     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn13_0   n13_0   n13_1   vss     rppd    w=0.5u l=75.34u b=0
xrn13_1   n13_1   n13_2   vss     rppd    w=0.5u l=75.34u b=0
xrn13_2   n13_2   n13_3   vss     rppd    w=0.5u l=75.34u b=0
xrn13_3   n13_3   n13_4   vss     rppd    w=0.5u l=75.34u b=0
xrn13_4   n13_4   n13_5   vss     rppd    w=0.5u l=75.34u b=0
xrn13_5   n13_5   n13_6   vss     rppd    w=0.5u l=75.34u b=0
xrn13_6   n13_6   n13_7   vss     rppd    w=0.5u l=75.34u b=0
xrn13_7   n13_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn14    n14_0   d14     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn14    n14_0   d14     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn14_0   n14_0   n14_1   vss     rppd    w=0.5u l=75.34u b=0
xrn14_1   n14_1   n14_2   vss     rppd    w=0.5u l=75.34u b=0
xrn14_2   n14_2   n14_3   vss     rppd    w=0.5u l=75.34u b=0
xrn14_3   n14_3   n14_4   vss     rppd    w=0.5u l=75.34u b=0
xrn14_4   n14_4   n14_5   vss     rppd    w=0.5u l=75.34u b=0
xrn14_5   n14_5   n14_6   vss     rppd    w=0.5u l=75.34u b=0
xrn14_6   n14_6   n14_7   vss     rppd    w=0.5u l=75.34u b=0
xrn14_7   n14_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn15    n15_0   d15     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn15    n15_0   d15     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn15_0   n15_0   n15_1   vss     rppd    w=0.5u l=75.34u b=0
xrn15_1   n15_1   n15_2   vss     rppd    w=0.5u l=75.34u b=0
xrn15_2   n15_2   n15_3   vss     rppd    w=0.5u l=75.34u b=0
xrn15_3   n15_3   n15_4   vss     rppd    w=0.5u l=75.34u b=0
xrn15_4   n15_4   n15_5   vss     rppd    w=0.5u l=75.34u b=0
xrn15_5   n15_5   n15_6   vss     rppd    w=0.5u l=75.34u b=0
xrn15_6   n15_6   n15_7   vss     rppd    w=0.5u l=75.34u b=0
xrn15_7   n15_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn16    n16_0   d16     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn16    n16_0   d16     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn16_0   n16_0   n16_1   vss     rppd    w=0.5u l=75.34u b=0
xrn16_1   n16_1   n16_2   vss     rppd    w=0.5u l=75.34u b=0
xrn16_2   n16_2   n16_3   vss     rppd    w=0.5u l=75.34u b=0
xrn16_3   n16_3   n16_4   vss     rppd    w=0.5u l=75.34u b=0
xrn16_4   n16_4   n16_5   vss     rppd    w=0.5u l=75.34u b=0
xrn16_5   n16_5   n16_6   vss     rppd    w=0.5u l=75.34u b=0
xrn16_6   n16_6   n16_7   vss     rppd    w=0.5u l=75.34u b=0
xrn16_7   n16_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn17    n17_0   d17     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn17    n17_0   d17     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn17_0   n17_0   n17_1   vss     rppd    w=0.5u l=75.34u b=0
xrn17_1   n17_1   n17_2   vss     rppd    w=0.5u l=75.34u b=0
xrn17_2   n17_2   n17_3   vss     rppd    w=0.5u l=75.34u b=0
xrn17_3   n17_3   n17_4   vss     rppd    w=0.5u l=75.34u b=0
xrn17_4   n17_4   n17_5   vss     rppd    w=0.5u l=75.34u b=0
xrn17_5   n17_5   n17_6   vss     rppd    w=0.5u l=75.34u b=0
xrn17_6   n17_6   n17_7   vss     rppd    w=0.5u l=75.34u b=0
xrn17_7   n17_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn18    n18_0   d18     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn18    n18_0   d18     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn18_0   n18_0   n18_1   vss     rppd    w=0.5u l=75.34u b=0
xrn18_1   n18_1   n18_2   vss     rppd    w=0.5u l=75.34u b=0
xrn18_2   n18_2   n18_3   vss     rppd    w=0.5u l=75.34u b=0
xrn18_3   n18_3   n18_4   vss     rppd    w=0.5u l=75.34u b=0
xrn18_4   n18_4   n18_5   vss     rppd    w=0.5u l=75.34u b=0
xrn18_5   n18_5   n18_6   vss     rppd    w=0.5u l=75.34u b=0
xrn18_6   n18_6   n18_7   vss     rppd    w=0.5u l=75.34u b=0
xrn18_7   n18_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn19    n19_0   d19     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn19    n19_0   d19     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn19_0   n19_0   n19_1   vss     rppd    w=0.5u l=75.34u b=0
xrn19_1   n19_1   n19_2   vss     rppd    w=0.5u l=75.34u b=0
xrn19_2   n19_2   n19_3   vss     rppd    w=0.5u l=75.34u b=0
xrn19_3   n19_3   n19_4   vss     rppd    w=0.5u l=75.34u b=0
xrn19_4   n19_4   n19_5   vss     rppd    w=0.5u l=75.34u b=0
xrn19_5   n19_5   n19_6   vss     rppd    w=0.5u l=75.34u b=0
xrn19_6   n19_6   n19_7   vss     rppd    w=0.5u l=75.34u b=0
xrn19_7   n19_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn20    n20_0   d20     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn20    n20_0   d20     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn20_0   n20_0   n20_1   vss     rppd    w=0.5u l=75.34u b=0
xrn20_1   n20_1   n20_2   vss     rppd    w=0.5u l=75.34u b=0
xrn20_2   n20_2   n20_3   vss     rppd    w=0.5u l=75.34u b=0
xrn20_3   n20_3   n20_4   vss     rppd    w=0.5u l=75.34u b=0
xrn20_4   n20_4   n20_5   vss     rppd    w=0.5u l=75.34u b=0
xrn20_5   n20_5   n20_6   vss     rppd    w=0.5u l=75.34u b=0
xrn20_6   n20_6   n20_7   vss     rppd    w=0.5u l=75.34u b=0
xrn20_7   n20_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn21    n21_0   d21     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn21    n21_0   d21     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn21_0   n21_0   n21_1   vss     rppd    w=0.5u l=75.34u b=0
xrn21_1   n21_1   n21_2   vss     rppd    w=0.5u l=75.34u b=0
xrn21_2   n21_2   n21_3   vss     rppd    w=0.5u l=75.34u b=0
xrn21_3   n21_3   n21_4   vss     rppd    w=0.5u l=75.34u b=0
xrn21_4   n21_4   n21_5   vss     rppd    w=0.5u l=75.34u b=0
xrn21_5   n21_5   n21_6   vss     rppd    w=0.5u l=75.34u b=0
xrn21_6   n21_6   n21_7   vss     rppd    w=0.5u l=75.34u b=0
xrn21_7   n21_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn22    n22_0   d22     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn22    n22_0   d22     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn22_0   n22_0   n22_1   vss     rppd    w=0.5u l=75.34u b=0
xrn22_1   n22_1   n22_2   vss     rppd    w=0.5u l=75.34u b=0
xrn22_2   n22_2   n22_3   vss     rppd    w=0.5u l=75.34u b=0
xrn22_3   n22_3   n22_4   vss     rppd    w=0.5u l=75.34u b=0
xrn22_4   n22_4   n22_5   vss     rppd    w=0.5u l=75.34u b=0
xrn22_5   n22_5   n22_6   vss     rppd    w=0.5u l=75.34u b=0
xrn22_6   n22_6   n22_7   vss     rppd    w=0.5u l=75.34u b=0
xrn22_7   n22_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn23    n23_0   d23     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn23    n23_0   d23     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn23_0   n23_0   n23_1   vss     rppd    w=0.5u l=75.34u b=0
xrn23_1   n23_1   n23_2   vss     rppd    w=0.5u l=75.34u b=0
xrn23_2   n23_2   n23_3   vss     rppd    w=0.5u l=75.34u b=0
xrn23_3   n23_3   n23_4   vss     rppd    w=0.5u l=75.34u b=0
xrn23_4   n23_4   n23_5   vss     rppd    w=0.5u l=75.34u b=0
xrn23_5   n23_5   n23_6   vss     rppd    w=0.5u l=75.34u b=0
xrn23_6   n23_6   n23_7   vss     rppd    w=0.5u l=75.34u b=0
xrn23_7   n23_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn24    n24_0   d24     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn24    n24_0   d24     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn24_0   n24_0   n24_1   vss     rppd    w=0.5u l=75.34u b=0
xrn24_1   n24_1   n24_2   vss     rppd    w=0.5u l=75.34u b=0
xrn24_2   n24_2   n24_3   vss     rppd    w=0.5u l=75.34u b=0
xrn24_3   n24_3   n24_4   vss     rppd    w=0.5u l=75.34u b=0
xrn24_4   n24_4   n24_5   vss     rppd    w=0.5u l=75.34u b=0
xrn24_5   n24_5   n24_6   vss     rppd    w=0.5u l=75.34u b=0
xrn24_6   n24_6   n24_7   vss     rppd    w=0.5u l=75.34u b=0
xrn24_7   n24_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn25    n25_0   d25     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn25    n25_0   d25     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn25_0   n25_0   n25_1   vss     rppd    w=0.5u l=75.34u b=0
xrn25_1   n25_1   n25_2   vss     rppd    w=0.5u l=75.34u b=0
xrn25_2   n25_2   n25_3   vss     rppd    w=0.5u l=75.34u b=0
xrn25_3   n25_3   n25_4   vss     rppd    w=0.5u l=75.34u b=0
xrn25_4   n25_4   n25_5   vss     rppd    w=0.5u l=75.34u b=0
xrn25_5   n25_5   n25_6   vss     rppd    w=0.5u l=75.34u b=0
xrn25_6   n25_6   n25_7   vss     rppd    w=0.5u l=75.34u b=0
xrn25_7   n25_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn26    n26_0   d26     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn26    n26_0   d26     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn26_0   n26_0   n26_1   vss     rppd    w=0.5u l=75.34u b=0
xrn26_1   n26_1   n26_2   vss     rppd    w=0.5u l=75.34u b=0
xrn26_2   n26_2   n26_3   vss     rppd    w=0.5u l=75.34u b=0
xrn26_3   n26_3   n26_4   vss     rppd    w=0.5u l=75.34u b=0
xrn26_4   n26_4   n26_5   vss     rppd    w=0.5u l=75.34u b=0
xrn26_5   n26_5   n26_6   vss     rppd    w=0.5u l=75.34u b=0
xrn26_6   n26_6   n26_7   vss     rppd    w=0.5u l=75.34u b=0
xrn26_7   n26_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn27    n27_0   d27     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn27    n27_0   d27     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn27_0   n27_0   n27_1   vss     rppd    w=0.5u l=75.34u b=0
xrn27_1   n27_1   n27_2   vss     rppd    w=0.5u l=75.34u b=0
xrn27_2   n27_2   n27_3   vss     rppd    w=0.5u l=75.34u b=0
xrn27_3   n27_3   n27_4   vss     rppd    w=0.5u l=75.34u b=0
xrn27_4   n27_4   n27_5   vss     rppd    w=0.5u l=75.34u b=0
xrn27_5   n27_5   n27_6   vss     rppd    w=0.5u l=75.34u b=0
xrn27_6   n27_6   n27_7   vss     rppd    w=0.5u l=75.34u b=0
xrn27_7   n27_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn28    n28_0   d28     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn28    n28_0   d28     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn28_0   n28_0   n28_1   vss     rppd    w=0.5u l=75.34u b=0
xrn28_1   n28_1   n28_2   vss     rppd    w=0.5u l=75.34u b=0
xrn28_2   n28_2   n28_3   vss     rppd    w=0.5u l=75.34u b=0
xrn28_3   n28_3   n28_4   vss     rppd    w=0.5u l=75.34u b=0
xrn28_4   n28_4   n28_5   vss     rppd    w=0.5u l=75.34u b=0
xrn28_5   n28_5   n28_6   vss     rppd    w=0.5u l=75.34u b=0
xrn28_6   n28_6   n28_7   vss     rppd    w=0.5u l=75.34u b=0
xrn28_7   n28_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn29    n29_0   d29     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn29    n29_0   d29     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn29_0   n29_0   n29_1   vss     rppd    w=0.5u l=75.34u b=0
xrn29_1   n29_1   n29_2   vss     rppd    w=0.5u l=75.34u b=0
xrn29_2   n29_2   n29_3   vss     rppd    w=0.5u l=75.34u b=0
xrn29_3   n29_3   n29_4   vss     rppd    w=0.5u l=75.34u b=0
xrn29_4   n29_4   n29_5   vss     rppd    w=0.5u l=75.34u b=0
xrn29_5   n29_5   n29_6   vss     rppd    w=0.5u l=75.34u b=0
xrn29_6   n29_6   n29_7   vss     rppd    w=0.5u l=75.34u b=0
xrn29_7   n29_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn30    n30_0   d30     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn30    n30_0   d30     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn30_0   n30_0   n30_1   vss     rppd    w=0.5u l=75.34u b=0
xrn30_1   n30_1   n30_2   vss     rppd    w=0.5u l=75.34u b=0
xrn30_2   n30_2   n30_3   vss     rppd    w=0.5u l=75.34u b=0
xrn30_3   n30_3   n30_4   vss     rppd    w=0.5u l=75.34u b=0
xrn30_4   n30_4   n30_5   vss     rppd    w=0.5u l=75.34u b=0
xrn30_5   n30_5   n30_6   vss     rppd    w=0.5u l=75.34u b=0
xrn30_6   n30_6   n30_7   vss     rppd    w=0.5u l=75.34u b=0
xrn30_7   n30_7   outn    vss     rppd    w=0.5u l=75.34u b=0

xmpn31    n31_0   d31     refp    vdd     sg13_lv_pmos w=4u l=0.13u
xmnn31    n31_0   d31     refn    vss     sg13_lv_nmos w=2u l=0.13u
xrn31_0   n31_0   n31_1   vss     rppd    w=0.5u l=75.34u b=0
xrn31_1   n31_1   n31_2   vss     rppd    w=0.5u l=75.34u b=0
xrn31_2   n31_2   n31_3   vss     rppd    w=0.5u l=75.34u b=0
xrn31_3   n31_3   n31_4   vss     rppd    w=0.5u l=75.34u b=0
xrn31_4   n31_4   n31_5   vss     rppd    w=0.5u l=75.34u b=0
xrn31_5   n31_5   n31_6   vss     rppd    w=0.5u l=75.34u b=0
xrn31_6   n31_6   n31_7   vss     rppd    w=0.5u l=75.34u b=0
xrn31_7   n31_7   outn    vss     rppd    w=0.5u l=75.34u b=0

cw_outp   outp    vss     30f  $ wire estimate
cw_outn   outn    vss     30f  $ wire estimate

.ends rdac
