* ============================================================================
* overrange.sp   Second-integrator reset beyond eight quantizer steps
* ============================================================================

.subckt overrange qp qn clk en_hi en_lo rstb rst2 rst2b refp refn vdd vss

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* The threshold is refp - refn, 8 D, so the references need no taps of their
* own. Clocked with the quantizer: xahi falls when qp - qn > +8 D and xblo
* when qp - qn < -8 D, and both stay high while clk is low, so the reset
* below lasts from the decision to the end of phase 1 and never reaches
* phase 2.
xcmphi  qp qn refp refn clk xahi xbhi vdd vss  comparator_core
xcmplo  qp qn refn refp clk xalo xblo vdd vss  comparator_core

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

.ends overrange
