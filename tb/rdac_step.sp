rdac_step   Effective delay of one resistor DAC unit

* ==============================================================================
* rdac_step.sp   Effective delay of one resistor DAC unit
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd      = 1.2
.param rsource  = 200
.param rdrive   = 200
.param rref     = 50
.param tup      = 20n
.param tdown    = 70n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vss     vss     0       dc 0
vsup    vdd     0       dc {vdd}
vcmx    vcmx    0       dc {vdd/2}
vrefpx  refpx   0       dc {vdd/2+0.24}
vrefnx  refnx   0       dc {vdd/2-0.24}
rcm     vcmx    vcm     {rref}
rrefp   refpx   refp    {rref}
rrefn   refnx   refn    {rref}

* input at vcm through the driver impedance
rinp    vcm     inp     {rsource}
rinn    vcm     inn     {rsource}

* reset released, Cs held off v1 as in ph2
vrst    rst     0       dc 0
vrstb   rstb    0       dc {vdd}
vph     ph      0       dc 0
vphb    phb     0       dc {vdd}

* mid-scale code on every unit but 16
vone    one     0       dc {vdd}
vzero   zero    0       dc 0

* unit 16 steps up at tup and back at tdown
vd16    d16x    0       pwl(0 0 {tup} 0 {tup+0.1n} {vdd} {tdown} {vdd} {tdown+0.1n} 0)
vdb16   db16x   0       pwl(0 {vdd} {tup} {vdd} {tup+0.1n} 0 {tdown} 0 {tdown+0.1n} {vdd})
rd16    d16x    d16     {rdrive}
rdb16   db16x   db16    {rdrive}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias   vdd     vss     ibm     ibf     bias
xdfc    ibf     ibf     vss     vss     sg13_lv_nmos w=4u l=2u

xint    inp     inn     v1p     v1n     dacp    dacn    rst     rstb    vcm
+       ibm     vdd     vss     ct_integrator

xdac    one one one one one one one one one one one one one one one one
+       d16 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+       db16 one one one one one one one one one one one one one one one
+       dacp    dacn    refp    refn    vdd     vss     rdac

* Cs of the second integrator behind its open ph1 switch
xcsp    csp     vcm     cap_cmim w=15.76u l=15.76u
xcsn    csn     vcm     cap_cmim w=15.76u l=15.76u
xswpn   v1p     ph      csp     vss     sg13_lv_nmos w=8u  l=0.13u
xswpp   v1p     phb     csp     vdd     sg13_lv_pmos w=16u l=0.13u
xswnn   v1n     ph      csn     vss     sg13_lv_nmos w=8u  l=0.13u
xswnp   v1n     phb     csn     vdd     sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The delay is read from the charge. After a current step at te the output
* ramp, once linear, extrapolates back to te + delay, so the delay is the
* charge deficit against an ideal lumped step divided by the step current.

.control
save v(v1p) v(v1n)
tran 0.02n 110n 0 0.1n
let v1 = v(v1p) - v(v1n)

* Edges are at 20 and 70 ns (tup, tdown), each taken at its midpoint.

* rising edge, ramp fitted 20 to 30 ns after it
meas tran v_up    find v1 at=20n
meas tran v_up_a  find v1 at=40n
meas tran v_up_b  find v1 at=50n
let slope = (v_up_b - v_up_a)/10n
let delay_up = 19.95n - (v_up_a - v_up)/slope

* falling edge, charge still delivered after it over the same slope
meas tran v_down  find v1 at=70.05n
meas tran v_down_b find v1 at=100n
let delay_down = (v_down_b - v_down)/slope

* The unit must lower v1 by about 0.45 mV/ns; anything else means the code
* never reached it, and no delay is printed.
if slope > -0.2e6
  echo "Error: the unit step moved v1 by $&slope V/s, not about -0.45e6 V/s"
end

let dac_delay_up_ns = 1e9*delay_up
let dac_delay_down_ns = 1e9*delay_down
let dac_delay_ns = (dac_delay_up_ns + dac_delay_down_ns)/2
let delay_t = dac_delay_ns/31.25
let ramp_mv_per_ns = -1e-6*slope
echo "ramp_mv_per_ns = $&ramp_mv_per_ns"
echo "dac_delay_up_ns = $&dac_delay_up_ns"
echo "dac_delay_down_ns = $&dac_delay_down_ns"
echo "dac_delay_ns = $&dac_delay_ns"
echo "delay_t = $&delay_t"
.endc

.end
