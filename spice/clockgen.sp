* ==============================================================================
* clockgen.sp   Two-phase non-overlapping clocks with delayed phases
* ==============================================================================

.subckt clockgen clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clkc clkl vdd vss

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
xinbn     clkb      clk       vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xinbp     clkb      clk       vdd       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xinn      clki      clkb      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xinp      clki      clkb      vdd       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------
* ph1 rises only once ph2d has fallen.
xn1a      gate1     clkb      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xn1b      gate1     ph2d      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xn1c      nor1      clkb      vdd       vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xn1d      gate1     ph2d      nor1      vdd  sg13_lv_pmos w=4u    l=0.13u ng=1

xp1bn     ph1b      gate1     vss       vss  sg13_lv_nmos w=3u    l=0.13u ng=1
xp1bp     ph1b      gate1     vdd       vdd  sg13_lv_pmos w=6u    l=0.13u ng=1
xp1n      ph1       ph1b      vss       vss  sg13_lv_nmos w=3u    l=0.13u ng=1
xp1p      ph1       ph1b      vdd       vdd  sg13_lv_pmos w=6u    l=0.13u ng=1

* delayed phase 1
xd1an     late1     ph1b      vss       vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xd1ap     late1     ph1b      vdd       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xr1       late1     slow1     vss  rppd w=0.5u l=14u b=0
xc1       slow1     vss       cap_cmim w=4u l=4u
xd1bn     ph1db     slow1     vss       vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xd1bp     ph1db     slow1     vdd       vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xd1cn     ph1d      ph1db     vss       vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xd1cp     ph1d      ph1db     vdd       vdd  sg13_lv_pmos w=4u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------
* ph2 rises only once ph1d has fallen.
xn2a      gate2     clki      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xn2b      gate2     ph1d      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xn2c      nor2      clki      vdd       vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
xn2d      gate2     ph1d      nor2      vdd  sg13_lv_pmos w=4u    l=0.13u ng=1

xp2bn     ph2b      gate2     vss       vss  sg13_lv_nmos w=3u    l=0.13u ng=1
xp2bp     ph2b      gate2     vdd       vdd  sg13_lv_pmos w=6u    l=0.13u ng=1
xp2n      ph2       ph2b      vss       vss  sg13_lv_nmos w=4u    l=0.13u ng=1
xp2p      ph2       ph2b      vdd       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1

* delayed phase 2
* The short path lets ph2d fall just after ph2. The long path starts from the
* falling clock edge and holds the rise of ph2d until the shift code from the
* register has settled, 1.8 ns after the edge at ff_cold and 3.3 to 3.5 ns at
* ss. About 2 ns earlier took about 1% off the shift error at ss_hot
* (schematic shift bench).
xd2an     late2     ph2b      vss       vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xd2ap     late2     ph2b      vdd       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xr2       late2     slow2     vss  rppd w=0.5u l=8u b=0
xc2       slow2     vss       cap_cmim w=4u l=4u

xd3an     start3    clki      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xd3ap     start3    clki      vdd       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xr3       start3    slow3     vss  rppd w=0.5u l=80u b=0
xc3       slow3     vss       cap_cmim w=5u l=5u
xd3bn     hold3     slow3     vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xd3bp     hold3     slow3     vdd       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xd3cn     slow4     hold3     vss       vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xd3cp     slow4     hold3     vdd       vdd  sg13_lv_pmos w=4u    l=0.13u ng=1

xnd2a     ph2db     slow2     vdd       vdd  sg13_lv_pmos w=6u    l=0.13u ng=1
xnd2b     ph2db     slow4     vdd       vdd  sg13_lv_pmos w=6u    l=0.13u ng=1
xnd2c     ph2db     slow2     nand2     vss  sg13_lv_nmos w=6u    l=0.13u ng=1
xnd2d     nand2     slow4     vss       vss  sg13_lv_nmos w=6u    l=0.13u ng=1
xd2n      ph2d      ph2db     vss       vss  sg13_lv_nmos w=4u    l=0.13u ng=1
xd2p      ph2d      ph2db     vdd       vdd  sg13_lv_pmos w=8u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Comparator and logic clocks
* ------------------------------------------------------------------------------
xccn      clkc      ph1b      vss       vss  sg13_lv_nmos w=3u    l=0.13u ng=1
xccp      clkc      ph1b      vdd       vdd  sg13_lv_pmos w=6u    l=0.13u ng=1
xcln      clkl      clki      vss       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xclp      clkl      clki      vdd       vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

.ends clockgen
