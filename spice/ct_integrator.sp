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
xsnp    dacn    rst     v1n     vss     sg13_lv_nmos w=8u  l=0.13u   $ reset tau near 30 ns at ss, -40 C
xspp    dacn    rstb    v1n     vdd     sg13_lv_pmos w=16u l=0.13u
xsnn    dacp    rst     v1p     vss     sg13_lv_nmos w=8u  l=0.13u
xspn    dacp    rstb    v1p     vdd     sg13_lv_pmos w=16u l=0.13u

* In reset the summing nodes are also held at vcm. With the switches across
* C_int alone the amplifier input follows its own output, and a low output
* common mode then starves the input pair for good. These switches are three
* times stronger than the reset so that they win against the output stage.
xsnq    dacn    rst     vcm     vss     sg13_lv_nmos w=24u l=0.13u
xspq    dacn    rstb    vcm     vdd     sg13_lv_pmos w=48u l=0.13u
xsnr    dacp    rst     vcm     vss     sg13_lv_nmos w=24u l=0.13u
xspr    dacp    rstb    vcm     vdd     sg13_lv_pmos w=48u l=0.13u

* amplifier
xota    dacn    dacp    v1p     v1n     vcm     ib      vdd     vss     ota_miller

cw_dacp dacp    vss     20f                                      $ wire estimate
cw_dacn dacn    vss     20f                                      $ wire estimate
cw_v1p  v1p     vss     30f                                      $ wire estimate
cw_v1n  v1n     vss     30f                                      $ wire estimate

.ends ct_integrator
