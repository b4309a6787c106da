bias_startup   Bias start-up on slow and fast supply ramps

* ==============================================================================
* bias_startup.sp   Bias start-up on slow and fast supply ramps
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd      = 1.2
.param rsupply  = 10
.param tslow    = 10u
.param tfast    = 10n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vss     vss     0       dc 0
vslow   sslow   0       pwl(0 0 {tslow} {vdd})
vfast   sfast   0       pwl(0 0 {tfast} {vdd})
rslow   sslow   vslow   {rsupply}
rfast   sfast   vfast   {rsupply}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Each output feeds a copy of the nmos input diode of its amplifier, through an
* ammeter.

xslow   vslow   vss     mils    fcs     bias
vmils   mils    mild    dc 0
vfcs    fcs     fcd     dc 0
xdms    mild    mild    vss     vss     sg13_lv_nmos w=4u l=2u
xdfs    fcd     fcd     vss     vss     sg13_lv_nmos w=4u l=2u
cdec_s  vslow   vss     1p

xfast   vfast   vss     milf    fcf     bias
vmilf   milf    milfd   dc 0
vfcf    fcf     fcfd    dc 0
xdmf    milfd   milfd   vss     vss     sg13_lv_nmos w=4u l=2u
xdff    fcfd    fcfd    vss     vss     sg13_lv_nmos w=4u l=2u
cdec_f  vfast   vss     1p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
save i(vmils) i(vmilf) i(vfcs) i(vfcf)
tran 1n 25u 0 20n

* final current, mean of the last microsecond
meas tran final_slow avg i(vmils) from=24u to=25u
meas tran final_fast avg i(vmilf) from=24u to=25u

* last time outside 1% of final
let err_slow = abs(i(vmils)/final_slow - 1)
let err_fast = abs(i(vmilf)/final_fast - 1)
meas tran last_slow when err_slow=0.01 cross=last
meas tran last_fast when err_fast=0.01 cross=last

let start_slow_us = max(1e6*(last_slow - 10e-6), 0)
let start_fast_us = max(1e6*(last_fast - 10e-9), 0)
let start_us = max(start_slow_us, start_fast_us)
let ib_mil_ua = 1e6*final_slow

* A bias that never starts carries only leakage, against which any settling
* time is meaningless, so the run is failed and no figure is printed.
if final_slow < 1u
  echo "Error: the bias on the slow ramp did not start (ib_mil = $&final_slow A)"
else
  if final_fast < 1u
    echo "Error: the bias on the fast ramp did not start (ib_mil = $&final_fast A)"
  else
    echo "ib_mil_ua = $&ib_mil_ua"
    echo "start_slow_us = $&start_slow_us"
    echo "start_fast_us = $&start_fast_us"
    echo "start_us = $&start_us"
  end
end
.endc

.end
