* ==============================================================================
* bias.sp   Beta-multiplier bias with start-up
* ==============================================================================

.subckt bias vdd vss ib_mil ib_fc

* beta multiplier
xmn1    nb      nb      vss     vss     sg13_lv_nmos w=4u  l=2u  ng=1   $ copy of the amplifier input diodes
xmn2    pb      nb      ns      vss     sg13_lv_nmos w=16u l=2u  ng=4   $ K = 4
xr      ns      vss     vss     rppd    w=1u l=37.6u b=0               $ 9.7 kOhm, sets 10 uA
xmp3    pb      pb      vdd     vdd     sg13_lv_pmos w=10u l=2u  ng=1
xmp4    nb      pb      vdd     vdd     sg13_lv_pmos w=10u l=2u  ng=1

* outputs. ota_fc takes 13 uA: at 10 uA the transfer of the second
* integrator had not settled when ph2 ends at ss, 1.08 V and -40 C, and the
* next transfer completed it, so a one-position step after a three-position
* one came out 2.3% short (extracted). At 16 uA the step to 6 D lost 2.2% at
* ss and 105 C, where the fold sources have the least headroom (design note
* 31).
xmp5    ib_mil  pb      vdd     vdd     sg13_lv_pmos w=10u l=2u  ng=1   $ 10 uA
xmp6    ib_fc   pb      vdd     vdd     sg13_lv_pmos w=13u l=2u  ng=1   $ 13 uA

* start-up
* With the core off, xms1 pulls st high and xms3 drives current from pb into
* nb. Once nb is up, xms2 sinks far more than xms1 can give and st falls to
* vss, so xms3 is off with a negative gate-source voltage.
xms1    st      vss     vdd     vdd     sg13_lv_pmos w=0.5u l=20u ng=1  $ under 1 uA
xms2    st      nb      vss     vss     sg13_lv_nmos w=4u  l=2u  ng=1   $ 10 uA when running
xms3    pb      st      nb      vss     sg13_lv_nmos w=1u  l=0.5u ng=1

.ends bias
