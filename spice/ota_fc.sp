* ==============================================================================
* ota_fc.sp   Gain-boosted folded-cascode OTA of the SC integrator
* ==============================================================================

.subckt ota_fc inp inn outp outn cmfb ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias     ib        ib        vss       vss  sg13_lv_nmos w=6u    l=0.5u ng=1
xbiasn    vbp       ib        vss       vss  sg13_lv_nmos w=6u    l=0.5u ng=1
xbiasp    vbp       vbp       vdd       vdd  sg13_lv_pmos w=6u    l=0.3u ng=1

* The input cascode gate rides on the tail node, so the pair keeps its drain
* voltage over the whole input common-mode range and every corner.
xcascp    vcasc     vbp       vdd       vdd  sg13_lv_pmos w=3u    l=0.3u ng=1
xcascn    vcasc     vcasc     tail      vss  sg13_lv_nmos w=0.4u  l=3u   ng=1

* booster reference. xrefb is half as wide as first drawn, which raises the
* reference and gives the sinks more headroom at ss_hot.
xrefp     vrefg     vbp       vdd       vdd  sg13_lv_pmos w=3u    l=0.3u ng=1
xreft     vrefg     vrefg     vref      vss  sg13_lv_nmos w=20u   l=0.5u ng=2
xrefb     vref      vrefg     vss       vss  sg13_lv_nmos w=1u    l=0.5u ng=1

* ------------------------------------------------------------------------------
* Input pair and fold
* ------------------------------------------------------------------------------
xtail     tail      ib        vss       vss  sg13_lv_nmos w=255u  l=0.5u ng=12
xinp      drainp    inp       tail      vss  sg13_lv_nmos w=135u  l=0.18u ng=16
xinn      drainn    inn       tail      vss  sg13_lv_nmos w=135u  l=0.18u ng=16
xicp      foldp     vcasc     drainp    vss  sg13_lv_nmos w=32u   l=0.13u ng=4
xicn      foldn     vcasc     drainn    vss  sg13_lv_nmos w=32u   l=0.13u ng=4
xsrcp     foldp     vbp       vdd       vdd  sg13_lv_pmos w=220u  l=0.3u ng=16
xsrcn     foldn     vbp       vdd       vdd  sg13_lv_pmos w=220u  l=0.3u ng=16

* ------------------------------------------------------------------------------
* Output branches
* ------------------------------------------------------------------------------
* The pmos cascodes set the output resistance, because the fold sources sit
* at the edge of saturation at ss_hot (0.18 V across them, 0.19 V needed).
* At 0.3 um the gain at ss_hot is 66.6 dB (63.6 dB at 0.15 um). 80u/0.3u gave
* 2 dB more, but then v2 swung to the far side after each overrange reset at
* tt and set off the next one.
xpcp      outn      pgatep    foldp     vdd  sg13_lv_pmos w=40u   l=0.3u  ng=4
xpcn      outp      pgaten    foldn     vdd  sg13_lv_pmos w=40u   l=0.3u  ng=4
xncp      outn      ngatep    sinkp     vss  sg13_lv_nmos w=45u   l=0.5u ng=6
xncn      outp      ngaten    sinkn     vss  sg13_lv_nmos w=45u   l=0.5u ng=6
xsinkp    sinkp     cmfb      vss       vss  sg13_lv_nmos w=48u   l=0.5u ng=8
xsinkn    sinkn     cmfb      vss       vss  sg13_lv_nmos w=48u   l=0.5u ng=8

* ------------------------------------------------------------------------------
* nmos cascode boosters
* ------------------------------------------------------------------------------
* At 3.6 uA a booster drives the large cascode gate to an estimated 20 MHz,
* below the transfer loop, so it runs at four times that current. With the
* raised reference this took the extracted shift error at ss_hot from 3.28%
* to 2.55%.
xnbtp     nbtailp   vbp       vdd       vdd  sg13_lv_pmos w=12u   l=0.3u ng=2
xnbinp    ngatep    sinkp     nbtailp   vdd  sg13_lv_pmos w=12u   l=0.5u ng=2
xnbrefp   nbmirp    vref      nbtailp   vdd  sg13_lv_pmos w=12u   l=0.5u ng=2
xnbldp    ngatep    nbmirp    vss       vss  sg13_lv_nmos w=24u   l=1u   ng=2
xnbdip    nbmirp    nbmirp    vss       vss  sg13_lv_nmos w=24u   l=1u   ng=2

xnbtn     nbtailn   vbp       vdd       vdd  sg13_lv_pmos w=12u   l=0.3u ng=2
xnbinn    ngaten    sinkn     nbtailn   vdd  sg13_lv_pmos w=12u   l=0.5u ng=2
xnbrefn   nbmirn    vref      nbtailn   vdd  sg13_lv_pmos w=12u   l=0.5u ng=2
xnbldn    ngaten    nbmirn    vss       vss  sg13_lv_nmos w=24u   l=1u   ng=2
xnbdin    nbmirn    nbmirn    vss       vss  sg13_lv_nmos w=24u   l=1u   ng=2

* ------------------------------------------------------------------------------
* pmos cascode boosters
* ------------------------------------------------------------------------------
* A source follower and a common-source pmos set the fold node at the
* difference of their gate voltages, about 0.2 V below vdd.
xpbfp     vdd       foldp     levelp    vss  sg13_lv_nmos w=2u    l=0.3u ng=1
xpbfsp    levelp    ib        vss       vss  sg13_lv_nmos w=6u    l=0.5u ng=1
xpbcsp    pgatep    levelp    vdd       vdd  sg13_lv_pmos w=1.6u  l=0.5u ng=1
xpbldp    pgatep    ib        vss       vss  sg13_lv_nmos w=6u    l=1u   ng=1

xpbfn     vdd       foldn     leveln    vss  sg13_lv_nmos w=2u    l=0.3u ng=1
xpbfsn    leveln    ib        vss       vss  sg13_lv_nmos w=6u    l=0.5u ng=1
xpbcsn    pgaten    leveln    vdd       vdd  sg13_lv_pmos w=1.6u  l=0.5u ng=1
xpbldn    pgaten    ib        vss       vss  sg13_lv_nmos w=6u    l=1u   ng=1

.ends ota_fc
