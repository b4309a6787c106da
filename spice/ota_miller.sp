* ==============================================================================
* ota_miller.sp   Two-stage Miller OTA for the first integrator
* ==============================================================================

.subckt ota_miller inp inn outp outn vcm ib vdd vss

* bias mirror, 4u/2u fingers throughout
xmb     ib      ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1    $ 10 uA in
xm0     tail    ib      vss     vss     sg13_lv_nmos w=60u  l=2u   ng=15   $ 150 uA
xm13    ctail   ib      vss     vss     sg13_lv_nmos w=24u  l=2u   ng=6    $ 60 uA

* input stage
xm1     o1n     inp     tail    vss     sg13_lv_nmos w=100u l=2u   ng=10   $ 200 um2 for flicker
xm2     o1p     inn     tail    vss     sg13_lv_nmos w=100u l=2u   ng=10
xm3     o1n     cmc     vdd     vdd     sg13_lv_pmos w=50u  l=2u   ng=5    $ 100 um2, 2.5x xm14
xm4     o1p     cmc     vdd     vdd     sg13_lv_pmos w=50u  l=2u   ng=5

* output stage
xm5     outp    o1n     vdd     vdd     sg13_lv_pmos w=80u  l=0.5u ng=8    $ vsg near xm3, keeps xm1 saturated
xm6     outn    o1p     vdd     vdd     sg13_lv_pmos w=80u  l=0.5u ng=8
xm7     outp    ib      vss     vss     sg13_lv_nmos w=96u  l=2u   ng=24   $ 240 uA for the Cs kick
xm8     outn    ib      vss     vss     sg13_lv_nmos w=96u  l=2u   ng=24

* Miller compensation
xrzp    o1n     zp      vss     rppd    w=2u    l=6u    b=0             $ 0.8 kOhm, zero into the LHP
xccp    zp      outp    cap_cmim        w=34.6u l=34.6u                 $ 1.8 pF
xrzn    o1p     zn      vss     rppd    w=2u    l=6u    b=0
xccn    zn      outn    cap_cmim        w=34.6u l=34.6u

* common-mode sense
* The sense node is pulled towards vcm by xra, which divides the sensed error
* by nine. That puts the common-mode crossover near 5 MHz, below the pole of
* the large load gates on cmc.
xrsp    outp    sense   vss     rppd    w=0.5u  l=196.6u b=0            $ 100 kOhm
xrsn    outn    sense   vss     rppd    w=0.5u  l=196.6u b=0
xra     sense   vcm     vss     rppd    w=0.5u  l=12.03u b=0            $ 6.25 kOhm
xcsp    outp    sense   cap_cmim        w=6u    l=6u                    $ 55 fF, cancels the sense pole
xcsn    outn    sense   cap_cmim        w=6u    l=6u

* common-mode amplifier
xm11    cmc     sense   ctail   vss     sg13_lv_nmos w=40u  l=1u   ng=4    $ density of xm1, so ctail tracks tail
xm12    cmr     vcm     ctail   vss     sg13_lv_nmos w=40u  l=1u   ng=4
xm14    cmc     cmc     vdd     vdd     sg13_lv_pmos w=20u  l=2u   ng=2
xm15    cmr     cmr     vdd     vdd     sg13_lv_pmos w=20u  l=2u   ng=2

cw_o1n  o1n     vss     10f                                             $ wire estimate
cw_o1p  o1p     vss     10f                                             $ wire estimate

.ends ota_miller
