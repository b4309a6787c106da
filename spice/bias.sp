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

* outputs, 10 uA each
xmp5    ib_mil  pb      vdd     vdd     sg13_lv_pmos w=10u l=2u  ng=1
xmp6    ib_fc   pb      vdd     vdd     sg13_lv_pmos w=10u l=2u  ng=1

* start-up
* With the core off, xms1 pulls st high and xms3 drives current from pb into
* nb. Once nb is up, xms2 sinks far more than xms1 can give and st falls to
* vss, so xms3 is off with a negative gate-source voltage.
xms1    st      vss     vdd     vdd     sg13_lv_pmos w=0.5u l=20u ng=1  $ under 1 uA
xms2    st      nb      vss     vss     sg13_lv_nmos w=4u  l=2u  ng=1   $ 10 uA when running
xms3    pb      st      nb      vss     sg13_lv_nmos w=1u  l=0.5u ng=1

.ends bias
