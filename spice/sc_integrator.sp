* ==============================================================================
* sc_integrator.sp   Second integrator with the shift array
* ==============================================================================

.subckt sc_integrator v1p v1n v2p v2n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb refp refn vcm ib vdd vss

* ------------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ------------------------------------------------------------------------------
* The summing node of v2p drives the inverting input.
xota      sumn      sump      v2p       v2n       cmfb      cmi       ib   vdd  vss  ota_fc
xcmfb     v2p       v2n       cmfb      ib        vcm       ph1 ph1b ph2 ph2b vdd vss sc_cmfb

* ------------------------------------------------------------------------------
* Input sampling
* ------------------------------------------------------------------------------
* Bottom plates follow v1 until ph1d falls, after the top plates have let go.
* Switches that work near vcm use nmos of 0.3 um, whose threshold is lower
* than at minimum length.
xsinpn    sampp     ph1d      v1p       vss  sg13_lv_nmos w=8u    l=0.3u  ng=1
xsinpp    sampp     ph1db     v1p       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xsinnn    sampn     ph1d      v1n       vss  sg13_lv_nmos w=8u    l=0.3u  ng=1
xsinnp    sampn     ph1db     v1n       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1

* In ph2 the two bottom plates are shorted, which moves each to the common
* mode of v1 and so transfers the differential charge only.
xshort    sampp     ph2d      sampn     vss  sg13_lv_nmos w=40u   l=0.3u  ng=4

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* Cs and the shift units of each side share one top plate, held at cmi in ph1
* and switched onto the summing node in ph2. A half-size dummy on the summing
* node takes back the channel charge that the switch leaves there, so the
* input common mode of the amplifier stays put from phase to phase. The
* switches are pmos, because cmi sits too close to vdd for nmos at ss and
* 1.08 V. The switch lets go on ph2b and its dummy takes the charge back on
* ph2, a gate later, so the summing nodes' common mode jumps in between, and
* the amplifier turns the jump into a differential error of v2 that grows
* with v2 and is still there at the comparator instant. At 40 um the jump was
* 43 mV at ss, 1.08 V and -40 C; at 20 um the extracted shift error there
* fell from 2.95% to 1.95%, and the transfer still settles (design note 31).
xtcmp     topp      ph1b      cmi       vdd  sg13_lv_pmos w=12u   l=0.13u ng=2
xtsmp     topp      ph2b      sump      vdd  sg13_lv_pmos w=20u   l=0.13u ng=2
xdump     sump      ph2       sump      vdd  sg13_lv_pmos w=10u   l=0.13u ng=1
xtcmn     topn      ph1b      cmi       vdd  sg13_lv_pmos w=12u   l=0.13u ng=2
xtsmn     topn      ph2b      sumn      vdd  sg13_lv_pmos w=20u   l=0.13u ng=2
xdumn     sumn      ph2       sumn      vdd  sg13_lv_pmos w=10u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Integrating capacitors and reset
* ------------------------------------------------------------------------------
xcfp0     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp1     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp2     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp3     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp4     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp5     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp6     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfp7     sump      v2p       cap_cmim w=2.835u l=2.835u
xcfn0     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn1     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn2     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn3     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn4     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn5     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn6     sumn      v2n       cap_cmim w=2.835u l=2.835u
xcfn7     sumn      v2n       cap_cmim w=2.835u l=2.835u

* The summing nodes sit at cmi and the outputs at vcm, so reset ties both
* summing nodes to cmi and shorts v2p to v2n. Cf then keeps no differential
* charge.
xrstpn    sump      rst       cmi       vss  sg13_lv_nmos w=2u    l=0.3u  ng=1
xrstpp    sump      rstb      cmi       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xrstnn    sumn      rst       cmi       vss  sg13_lv_nmos w=2u    l=0.3u  ng=1
xrstnp    sumn      rstb      cmi       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* The amplifier sees no differential input in reset, so only the short
* brings v2 to zero. It must do so before the transfer that follows an
* overrange reset, which leaves it about 10 ns.
xrstvn    v2p       rst       v2n       vss  sg13_lv_nmos w=16u   l=0.3u  ng=2
xrstvp    v2p       rstb      v2n       vdd  sg13_lv_pmos w=16u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
xcsp0     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp1     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp2     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp3     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp4     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp5     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp6     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp7     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp8     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp9     topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp10    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp11    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp12    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp13    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp14    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp15    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp16    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp17    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp18    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp19    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp20    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp21    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp22    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp23    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp24    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp25    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp26    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp27    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp28    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsp29    topp      sampp     cap_cmim w=2.835u l=2.835u
xcsn0     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn1     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn2     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn3     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn4     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn5     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn6     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn7     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn8     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn9     topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn10    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn11    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn12    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn13    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn14    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn15    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn16    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn17    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn18    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn19    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn20    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn21    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn22    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn23    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn24    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn25    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn26    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn27    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn28    topn      sampn     cap_cmim w=2.835u l=2.835u
xcsn29    topn      sampn     cap_cmim w=2.835u l=2.835u

* ------------------------------------------------------------------------------
* Shift rails
* ------------------------------------------------------------------------------
* Every unit inverter hangs between two shared rails. The rails sit at vcm
* until ph2d and then take refp and refn, so each bottom plate moves by the
* code of the same cycle with no switch of its own.
xhcmn     rhigh     ph2db     vcm       vss  sg13_lv_nmos w=8u    l=0.3u  ng=1
xhcmp     rhigh     ph2d      vcm       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xhref     rhigh     ph2db     refp      vdd  sg13_lv_pmos w=16u   l=0.13u ng=2
xlcmn     rlow      ph2db     vcm       vss  sg13_lv_nmos w=8u    l=0.3u  ng=1
xlcmp     rlow      ph2d      vcm       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
xlref     rlow      ph2d      refn      vss  sg13_lv_nmos w=8u    l=0.2u  ng=1

* Each rail carries 32 units, one at refp and one at refn, whatever the code,
* so shorting the rails at the end of ph2 brings both to vcm by charge sharing
* while the switches have 0.78 V of drive. The vcm switches alone have 0.54 V
* at ss, 1.08 V and -40 C, and left the rails of the drawn cell 6 to 17 mV
* off vcm at the end of ph1, by an amount that followed the last code.
xrsn      rhigh     ph2db     rlow      vss  sg13_lv_nmos w=16u   l=0.3u  ng=2
xrsp      rhigh     ph2d      rlow      vdd  sg13_lv_pmos w=16u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Shift array, outp side
* ------------------------------------------------------------------------------
* Unit k goes to refp when d_k is high.
xdp0      topp      bp0       cap_cmim w=2.835u l=2.835u
xdpp0     bp0       db0       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn0     bp0       db0       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp1      topp      bp1       cap_cmim w=2.835u l=2.835u
xdpp1     bp1       db1       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn1     bp1       db1       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp2      topp      bp2       cap_cmim w=2.835u l=2.835u
xdpp2     bp2       db2       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn2     bp2       db2       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp3      topp      bp3       cap_cmim w=2.835u l=2.835u
xdpp3     bp3       db3       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn3     bp3       db3       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp4      topp      bp4       cap_cmim w=2.835u l=2.835u
xdpp4     bp4       db4       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn4     bp4       db4       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp5      topp      bp5       cap_cmim w=2.835u l=2.835u
xdpp5     bp5       db5       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn5     bp5       db5       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp6      topp      bp6       cap_cmim w=2.835u l=2.835u
xdpp6     bp6       db6       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn6     bp6       db6       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp7      topp      bp7       cap_cmim w=2.835u l=2.835u
xdpp7     bp7       db7       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn7     bp7       db7       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp8      topp      bp8       cap_cmim w=2.835u l=2.835u
xdpp8     bp8       db8       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn8     bp8       db8       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp9      topp      bp9       cap_cmim w=2.835u l=2.835u
xdpp9     bp9       db9       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn9     bp9       db9       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp10     topp      bp10      cap_cmim w=2.835u l=2.835u
xdpp10    bp10      db10      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn10    bp10      db10      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp11     topp      bp11      cap_cmim w=2.835u l=2.835u
xdpp11    bp11      db11      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn11    bp11      db11      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp12     topp      bp12      cap_cmim w=2.835u l=2.835u
xdpp12    bp12      db12      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn12    bp12      db12      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp13     topp      bp13      cap_cmim w=2.835u l=2.835u
xdpp13    bp13      db13      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn13    bp13      db13      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp14     topp      bp14      cap_cmim w=2.835u l=2.835u
xdpp14    bp14      db14      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn14    bp14      db14      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp15     topp      bp15      cap_cmim w=2.835u l=2.835u
xdpp15    bp15      db15      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn15    bp15      db15      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp16     topp      bp16      cap_cmim w=2.835u l=2.835u
xdpp16    bp16      db16      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn16    bp16      db16      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp17     topp      bp17      cap_cmim w=2.835u l=2.835u
xdpp17    bp17      db17      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn17    bp17      db17      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp18     topp      bp18      cap_cmim w=2.835u l=2.835u
xdpp18    bp18      db18      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn18    bp18      db18      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp19     topp      bp19      cap_cmim w=2.835u l=2.835u
xdpp19    bp19      db19      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn19    bp19      db19      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp20     topp      bp20      cap_cmim w=2.835u l=2.835u
xdpp20    bp20      db20      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn20    bp20      db20      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp21     topp      bp21      cap_cmim w=2.835u l=2.835u
xdpp21    bp21      db21      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn21    bp21      db21      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp22     topp      bp22      cap_cmim w=2.835u l=2.835u
xdpp22    bp22      db22      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn22    bp22      db22      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp23     topp      bp23      cap_cmim w=2.835u l=2.835u
xdpp23    bp23      db23      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn23    bp23      db23      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp24     topp      bp24      cap_cmim w=2.835u l=2.835u
xdpp24    bp24      db24      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn24    bp24      db24      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp25     topp      bp25      cap_cmim w=2.835u l=2.835u
xdpp25    bp25      db25      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn25    bp25      db25      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp26     topp      bp26      cap_cmim w=2.835u l=2.835u
xdpp26    bp26      db26      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn26    bp26      db26      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp27     topp      bp27      cap_cmim w=2.835u l=2.835u
xdpp27    bp27      db27      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn27    bp27      db27      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp28     topp      bp28      cap_cmim w=2.835u l=2.835u
xdpp28    bp28      db28      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn28    bp28      db28      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp29     topp      bp29      cap_cmim w=2.835u l=2.835u
xdpp29    bp29      db29      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn29    bp29      db29      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp30     topp      bp30      cap_cmim w=2.835u l=2.835u
xdpp30    bp30      db30      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn30    bp30      db30      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdp31     topp      bp31      cap_cmim w=2.835u l=2.835u
xdpp31    bp31      db31      rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdpn31    bp31      db31      rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1

* ------------------------------------------------------------------------------
* Shift array, outn side
* ------------------------------------------------------------------------------
* Unit k goes to refn when d_k is high.
xdn0      topn      bn0       cap_cmim w=2.835u l=2.835u
xdnp0     bn0       d0        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn0     bn0       d0        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn1      topn      bn1       cap_cmim w=2.835u l=2.835u
xdnp1     bn1       d1        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn1     bn1       d1        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn2      topn      bn2       cap_cmim w=2.835u l=2.835u
xdnp2     bn2       d2        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn2     bn2       d2        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn3      topn      bn3       cap_cmim w=2.835u l=2.835u
xdnp3     bn3       d3        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn3     bn3       d3        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn4      topn      bn4       cap_cmim w=2.835u l=2.835u
xdnp4     bn4       d4        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn4     bn4       d4        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn5      topn      bn5       cap_cmim w=2.835u l=2.835u
xdnp5     bn5       d5        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn5     bn5       d5        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn6      topn      bn6       cap_cmim w=2.835u l=2.835u
xdnp6     bn6       d6        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn6     bn6       d6        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn7      topn      bn7       cap_cmim w=2.835u l=2.835u
xdnp7     bn7       d7        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn7     bn7       d7        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn8      topn      bn8       cap_cmim w=2.835u l=2.835u
xdnp8     bn8       d8        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn8     bn8       d8        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn9      topn      bn9       cap_cmim w=2.835u l=2.835u
xdnp9     bn9       d9        rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn9     bn9       d9        rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn10     topn      bn10      cap_cmim w=2.835u l=2.835u
xdnp10    bn10      d10       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn10    bn10      d10       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn11     topn      bn11      cap_cmim w=2.835u l=2.835u
xdnp11    bn11      d11       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn11    bn11      d11       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn12     topn      bn12      cap_cmim w=2.835u l=2.835u
xdnp12    bn12      d12       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn12    bn12      d12       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn13     topn      bn13      cap_cmim w=2.835u l=2.835u
xdnp13    bn13      d13       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn13    bn13      d13       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn14     topn      bn14      cap_cmim w=2.835u l=2.835u
xdnp14    bn14      d14       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn14    bn14      d14       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn15     topn      bn15      cap_cmim w=2.835u l=2.835u
xdnp15    bn15      d15       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn15    bn15      d15       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn16     topn      bn16      cap_cmim w=2.835u l=2.835u
xdnp16    bn16      d16       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn16    bn16      d16       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn17     topn      bn17      cap_cmim w=2.835u l=2.835u
xdnp17    bn17      d17       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn17    bn17      d17       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn18     topn      bn18      cap_cmim w=2.835u l=2.835u
xdnp18    bn18      d18       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn18    bn18      d18       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn19     topn      bn19      cap_cmim w=2.835u l=2.835u
xdnp19    bn19      d19       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn19    bn19      d19       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn20     topn      bn20      cap_cmim w=2.835u l=2.835u
xdnp20    bn20      d20       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn20    bn20      d20       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn21     topn      bn21      cap_cmim w=2.835u l=2.835u
xdnp21    bn21      d21       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn21    bn21      d21       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn22     topn      bn22      cap_cmim w=2.835u l=2.835u
xdnp22    bn22      d22       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn22    bn22      d22       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn23     topn      bn23      cap_cmim w=2.835u l=2.835u
xdnp23    bn23      d23       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn23    bn23      d23       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn24     topn      bn24      cap_cmim w=2.835u l=2.835u
xdnp24    bn24      d24       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn24    bn24      d24       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn25     topn      bn25      cap_cmim w=2.835u l=2.835u
xdnp25    bn25      d25       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn25    bn25      d25       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn26     topn      bn26      cap_cmim w=2.835u l=2.835u
xdnp26    bn26      d26       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn26    bn26      d26       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn27     topn      bn27      cap_cmim w=2.835u l=2.835u
xdnp27    bn27      d27       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn27    bn27      d27       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn28     topn      bn28      cap_cmim w=2.835u l=2.835u
xdnp28    bn28      d28       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn28    bn28      d28       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn29     topn      bn29      cap_cmim w=2.835u l=2.835u
xdnp29    bn29      d29       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn29    bn29      d29       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn30     topn      bn30      cap_cmim w=2.835u l=2.835u
xdnp30    bn30      d30       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn30    bn30      d30       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1
xdn31     topn      bn31      cap_cmim w=2.835u l=2.835u
xdnp31    bn31      d31       rhigh     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xdnn31    bn31      d31       rlow      vss  sg13_lv_nmos w=0.5u  l=0.3u  ng=1

.ends sc_integrator
