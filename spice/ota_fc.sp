* ==============================================================================
* ota_fc.sp   Gain-boosted folded-cascode OTA of the SC integrator
* ==============================================================================

.subckt ota_fc inp inn outp outn cmfb cmi ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias     ib        ib        vss       vss  sg13_lv_nmos w=6u    l=0.5u ng=1
* The pmos bias comes from four tail fingers whose drain a copy of one input
* finger holds at the tail voltage, so the fold sources track the pair's
* current at every corner. A plain mirror with its drain at vbp gave 1.34 ib
* at tt and 1.18 ib at ss_cold, which left the output branches 99 and 28 uA.
xbiasn    nbias     ib        vss       vss  sg13_lv_nmos w=24u   l=0.5u ng=4
xbiascas  vbp       cmi       nbias     vss  sg13_lv_nmos w=8.4u  l=0.18u ng=1
xbiasp    vbp       vbp       vdd       vdd  sg13_lv_pmos w=18u   l=0.3u ng=3

* booster reference. xrefb is half as wide as first drawn, which raises the
* reference and gives the sinks more headroom at ss_hot.
xrefp     vrefg     vbp       vdd       vdd  sg13_lv_pmos w=3u    l=0.3u ng=1
xreft     vrefg     vrefg     vref      vss  sg13_lv_nmos w=20u   l=0.5u ng=2
xrefb     vref      vrefg     vss       vss  sg13_lv_nmos w=1u    l=0.5u ng=1

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------
* A replica of one input device stacked on a copy of the bias diode sets cmi
* at the tail gate voltage plus the input gate-source voltage. The tail then
* sits at its own gate voltage and stays saturated at every corner, and cmi
* rises with the thresholds at ss and -40 C, where the pmos top-plate switches
* need it most.
xcmsrc    cmi       vbp       vdd       vdd  sg13_lv_pmos w=24u   l=0.3u ng=4   $ four fingers of xbiasp
xcmin     cmi       cmi       cmtail    vss  sg13_lv_nmos w=8.4u  l=0.18u ng=1  $ one finger of xinp
xcmtail   cmtail    cmtail    vss       vss  sg13_lv_nmos w=24u   l=0.5u ng=4   $ four times xbias
xcmdec    cmi       vss       cap_cmim w=18.3u l=18.3u                          $ 0.5 pF

* Start-up. cmi and vbp hold each other up through xbiascas, so the state
* with both off is stable too. While cmi is low, xstart pulls vbp down and
* the pmos mirrors lift cmi within a few ns. A leak of 1 uA into cmi took
* about 0.5 us through its decoupling, which left the output common mode
* settling into cycle 11 at ss_cold.
xstinvp   stn       cmi       vdd       vdd  sg13_lv_pmos w=0.3u  l=2u   ng=1
xstinvn   stn       cmi       vss       vss  sg13_lv_nmos w=1u    l=0.5u ng=1
xstart    vbp       stn       vss       vss  sg13_lv_nmos w=1u    l=1u   ng=1

* ------------------------------------------------------------------------------
* Input pair and fold
* ------------------------------------------------------------------------------
* The tail has the 6 um fingers of xbias, because wider fingers have a lower
* threshold and at 21 um the tail took 87 times ib at ss_cold against 66 at tt.
xtail     tail      ib        vss       vss  sg13_lv_nmos w=360u  l=0.5u ng=60
xinp      foldp     inp       tail      vss  sg13_lv_nmos w=67.5u l=0.18u ng=8   $ half the drain load on the fold node
xinn      foldn     inn       tail      vss  sg13_lv_nmos w=67.5u l=0.18u ng=8
* A 6 um finger carries four thirds of a tail finger's current when
* saturated and somewhat less at the edge of saturation, where the booster
* holds it. 32 fingers then give the pair's 30 tail fingers and about 8 more
* for the output branch, the current of the sinks at cmfb = ib, which keeps
* the output common mode within 8 mV of vcm at the four corners.
xsrcp     foldp     vbp       vdd       vdd  sg13_lv_pmos w=192u  l=0.3u ng=32
xsrcn     foldn     vbp       vdd       vdd  sg13_lv_pmos w=192u  l=0.3u ng=32

* ------------------------------------------------------------------------------
* Output branches
* ------------------------------------------------------------------------------
* The pmos cascodes set the output resistance, because the fold sources sit
* at the edge of saturation at ss_hot (0.18 V across them, 0.19 V needed).
* At 0.3 um they gave 3 dB more than at 0.15 um with the earlier input
* stage, and 80u/0.3u 2 dB more again, but then v2 swung to the far side
* after each overrange reset at tt and set off the next one. The gain at
* ss_hot is now 64.9 dB.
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
