* ==============================================================================
* ct_integrator.sp   Active-RC first integrator
* ==============================================================================

.subckt ct_integrator inp inn v1p v1n dacp dacn rst rstb vcm ib vdd vss

* The DAC lands on the summing node opposite to the input of the same sign,
* so dacp is the summing node of inn and dacn that of inp.

* input resistors
xrip    inp     dacn    vss     rppd    w=1u l=38.65u b=0        $ 10 kOhm
xrin    inn     dacp    vss     rppd    w=1u l=38.65u b=0

* integrating capacitors
xcip    dacn    v1n     cap_cmim        w=63.72u l=63.72u        $ 6.1 pF, RC = 1.95 T
xcin    dacp    v1p     cap_cmim        w=63.72u l=63.72u

* reset across C_int
* The amplifier holds the two summing nodes together, so the whole input
* current (25 uA a side at full scale) flows through these switches into its
* outputs, and their resistance sets v1 in reset. Near vcm an nmos of minimum
* length has little overdrive at ss and -40 C and a pmos hardly conducts, so
* each switch is one nmos of 0.3 um, whose threshold is lower.
xsnp    dacn    rst     v1n     vss     sg13_lv_nmos w=60u l=0.3u  ng=6   $ v1 under 6 mV in reset at ss, -40 C
xsnn    dacp    rst     v1p     vss     sg13_lv_nmos w=60u l=0.3u  ng=6

* In reset the summing nodes are also held at vcm. With the switches across
* C_int alone the amplifier input follows its own output, and a low output
* common mode then starves the input pair for good. The nmos here match the
* reset switches, so that the summing nodes stay at least as near vcm as the
* outputs.
xsnq    dacn    rst     vcm     vss     sg13_lv_nmos w=60u l=0.3u  ng=6
xspq    dacn    rstb    vcm     vdd     sg13_lv_pmos w=48u l=0.13u
xsnr    dacp    rst     vcm     vss     sg13_lv_nmos w=60u l=0.3u  ng=6
xspr    dacp    rstb    vcm     vdd     sg13_lv_pmos w=48u l=0.13u

* amplifier
xota    dacn    dacp    v1p     v1n     vcm     ib      vdd     vss     ota_miller

cw_dacp dacp    vss     20f                                      $ wire estimate
cw_dacn dacn    vss     20f                                      $ wire estimate
cw_v1p  v1p     vss     30f                                      $ wire estimate
cw_v1n  v1n     vss     30f                                      $ wire estimate

.ends ct_integrator
