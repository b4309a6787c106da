* ==============================================================================
* sc_cmfb.sp   Switched-capacitor common-mode feedback
* ==============================================================================

.subckt sc_cmfb outp outn cmfb cmref vcm ph1 ph1b ph2 ph2b vdd vss

* ------------------------------------------------------------------------------
* Sensing capacitors
* ------------------------------------------------------------------------------
xccp      outp      cmfb      cap_cmim w=4.03u l=4.03u
xccn      outn      cmfb      cap_cmim w=4.03u l=4.03u

* ------------------------------------------------------------------------------
* Refresh capacitors
* ------------------------------------------------------------------------------
* Both refresh capacitors share their lower plate, which sees cmref in ph1 and
* cmfb in ph2, so one switch pair serves both sides.
xcsp      refreshp  shared    cap_cmim w=4.03u l=4.03u
xcsn      refreshn  shared    cap_cmim w=4.03u l=4.03u

* ------------------------------------------------------------------------------
* Phase 1: precharge to vcm and cmref
* ------------------------------------------------------------------------------
* cmref is the gate of the amplifier's bias diode. The current sinks are sized
* to its current density, so cmfb settles near cmref.
xvcmnp    refreshp  ph1       vcm       vss  sg13_lv_nmos w=1u    l=0.3u  ng=1
xvcmpp    refreshp  ph1b      vcm       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xvcmnn    refreshn  ph1       vcm       vss  sg13_lv_nmos w=1u    l=0.3u  ng=1
xvcmpn    refreshn  ph1b      vcm       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xref      shared    ph1       cmref     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2: share with the sensing capacitors
* ------------------------------------------------------------------------------
xoutnp    refreshp  ph2       outp      vss  sg13_lv_nmos w=1u    l=0.3u  ng=1
xoutpp    refreshp  ph2b      outp      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xoutnn    refreshn  ph2       outn      vss  sg13_lv_nmos w=1u    l=0.3u  ng=1
xoutpn    refreshn  ph2b      outn      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xcmfb     shared    ph2       cmfb      vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

.ends sc_cmfb
