* ============================================================================
* overrange.sp   Second-integrator reset far outside the quantizer window
* ============================================================================

.subckt overrange qp qn clk en_hi en_lo rstb rst2 rst2b vdd vss

* ----------------------------------------------------------------------------
* Threshold taps
* ----------------------------------------------------------------------------
* 9 + 22 + 9 units of 5 kOhm from vdd put the taps 0.55 vdd apart: 11 D at
* 1.2 V, 9.9 D at 1.08 V and 12.1 D at 1.32 V. The reset only has to act
* between the 8 D below which it can trap the loop and the 16 D beyond
* which it comes too late, and the four-input comparators move their trip by
* twice the common-mode error of v2 (up to 40 mV at the corners), so a
* supply ratio serves better than refp - refn at 8 D.
xrhi    vdd     taphi   vss   rppd w=0.5u l=86.5u b=0
xrmid   taphi   taplo   vss   rppd w=0.5u l=211.4u b=0
xrlo    taplo   vss     vss   rppd w=0.5u l=86.5u b=0
xchi    taphi   vss     cap_cmim w=8u l=8u
xclo    taplo   vss     cap_cmim w=8u l=8u

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* Clocked with the quantizer: xahi falls when qp - qn > taphi - taplo and
* xblo when qp - qn < taplo - taphi, and both stay high while clk is low, so
* the reset below lasts from the decision to the end of phase 1 and never
* reaches phase 2.
xcmphi  qp qn taphi taplo clk xahi xbhi vdd vss  comparator_core
xcmplo  qp qn taplo taphi clk xalo xblo vdd vss  comparator_core

* ----------------------------------------------------------------------------
* Latch outputs
* ----------------------------------------------------------------------------
* The spare inverters load the other latch outputs the same, so neither
* comparator gets an offset.
xihip   uphi    xahi    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xihin   uphi    xahi    vss     vss   sg13_lv_nmos w=0.5u l=0.13u
xilop   uplo    xblo    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xilon   uplo    xblo    vss     vss   sg13_lv_nmos w=0.5u l=0.13u
xishp   sparehi xbhi    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xishn   sparehi xbhi    vss     vss   sg13_lv_nmos w=0.5u l=0.13u
xislp   sparelo xalo    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xisln   sparelo xalo    vss     vss   sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Reset of the second integrator
* ----------------------------------------------------------------------------
* overb = not (uphi and en_hi or uplo and en_lo); rst2 = not (overb and rstb).
* The logic clears en_hi while the register sits at +11 and en_lo at -11.
xaon1   overb   uphi    aos1    vss   sg13_lv_nmos w=1u   l=0.13u
xaon2   aos1    en_hi   vss     vss   sg13_lv_nmos w=1u   l=0.13u
xaon3   overb   uplo    aos2    vss   sg13_lv_nmos w=1u   l=0.13u
xaon4   aos2    en_lo   vss     vss   sg13_lv_nmos w=1u   l=0.13u
xaop1   aop     uphi    vdd     vdd   sg13_lv_pmos w=2u   l=0.13u
xaop2   aop     en_hi   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u
xaop3   overb   uplo    aop     vdd   sg13_lv_pmos w=2u   l=0.13u
xaop4   overb   en_lo   aop     vdd   sg13_lv_pmos w=2u   l=0.13u

xndn1   rst2    overb   nds     vss   sg13_lv_nmos w=1u   l=0.13u
xndn2   nds     rstb    vss     vss   sg13_lv_nmos w=1u   l=0.13u
xndp1   rst2    overb   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u
xndp2   rst2    rstb    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u

xinvp   rst2b   rst2    vdd     vdd   sg13_lv_pmos w=2u   l=0.13u
xinvn   rst2b   rst2    vss     vss   sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
cw_overb  overb   vss   1f    $ wire estimate
cw_rst2   rst2    vss   8f    $ wire estimate
cw_rst2b  rst2b   vss   8f    $ wire estimate
cw_taphi  taphi   vss   3f    $ wire estimate
cw_taplo  taplo   vss   3f    $ wire estimate

.ends overrange
