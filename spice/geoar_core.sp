* ==============================================================================
* geoar_core.sp   GEOAR modulator: analog core and control logic
* ==============================================================================
* The logic runs in d_cosim. The deck that holds this cell defines the model
* geoar_ctrl (d_cosim) and the bridges geoar_in and geoar_out, because their
* library path and supply level belong to the run.

.subckt geoar_core vdd vss inp inn refp refn vcm clk rst_n tm tp tn
+ dout5 dout4 dout3 dout2 dout1 dout0
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------

xbias   vdd vss ib_mil ib_fc bias
xclk    clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db clkc clkl vdd vss clockgen

* ------------------------------------------------------------------------------
* First integrator and resistor DAC
* ------------------------------------------------------------------------------

xint1   inp inn v1p v1n sump sumn rst rstb vcm ib_mil vdd vss ct_integrator
xdac    ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 ya8 ya9 ya10 ya11 ya12 ya13 ya14 ya15
+       ya16 ya17 ya18 ya19 ya20 ya21 ya22 ya23 ya24 ya25 ya26 ya27 ya28 ya29 ya30 ya31
+       yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 yb8 yb9 yb10 yb11 yb12 yb13 yb14 yb15
+       yb16 yb17 yb18 yb19 yb20 yb21 yb22 yb23 yb24 yb25 yb26 yb27 yb28 yb29 yb30 yb31
+       sump sumn refp refn vdd vss rdac

* ------------------------------------------------------------------------------
* Second integrator with the shift array
* ------------------------------------------------------------------------------

xint2   v1p v1n v2p v2n
+       pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 pa15
+       pa16 pa17 pa18 pa19 pa20 pa21 pa22 pa23 pa24 pa25 pa26 pa27 pa28 pa29 pa30 pa31
+       pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+       pb16 pb17 pb18 pb19 pb20 pb21 pb22 pb23 pb24 pb25 pb26 pb27 pb28 pb29 pb30 pb31
+       ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 rst2b refp refn vcm ib_fc vdd vss
+       sc_integrator

* ------------------------------------------------------------------------------
* Test mux and quantizer
* ------------------------------------------------------------------------------

xmux    tm tp tn v2p v2n qp qn vdd vss test_mux
xquant  qp qn clkc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd vss quantizer

* ------------------------------------------------------------------------------
* Overrange reset
* ------------------------------------------------------------------------------
* Far outside the quantizer window the second integrator is reset for the
* rest of phase 1, which bounds its windup.

xover   qp qn clkc en_hi en_lo rstb rst2 rst2b vdd vss overrange

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
* d_cosim takes vectors MSB first, in the port order of geoar_ctrl_cosim.

abin    [clkl rst_n tm th9 th8 th7 th6 th5 th4 th3 th2 th1 th0]
+       [d_clk d_rst_n d_tm d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0]
+       geoar_in

actrl   [d_clk d_rst_n d_tm d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0]
+       [d_ya31 d_ya30 d_ya29 d_ya28 d_ya27 d_ya26 d_ya25 d_ya24 d_ya23 d_ya22 d_ya21
+        d_ya20 d_ya19 d_ya18 d_ya17 d_ya16 d_ya15 d_ya14 d_ya13 d_ya12 d_ya11 d_ya10
+        d_ya9 d_ya8 d_ya7 d_ya6 d_ya5 d_ya4 d_ya3 d_ya2 d_ya1 d_ya0
+        d_yb31 d_yb30 d_yb29 d_yb28 d_yb27 d_yb26 d_yb25 d_yb24 d_yb23 d_yb22 d_yb21
+        d_yb20 d_yb19 d_yb18 d_yb17 d_yb16 d_yb15 d_yb14 d_yb13 d_yb12 d_yb11 d_yb10
+        d_yb9 d_yb8 d_yb7 d_yb6 d_yb5 d_yb4 d_yb3 d_yb2 d_yb1 d_yb0
+        d_pa31 d_pa30 d_pa29 d_pa28 d_pa27 d_pa26 d_pa25 d_pa24 d_pa23 d_pa22 d_pa21
+        d_pa20 d_pa19 d_pa18 d_pa17 d_pa16 d_pa15 d_pa14 d_pa13 d_pa12 d_pa11 d_pa10
+        d_pa9 d_pa8 d_pa7 d_pa6 d_pa5 d_pa4 d_pa3 d_pa2 d_pa1 d_pa0
+        d_pb31 d_pb30 d_pb29 d_pb28 d_pb27 d_pb26 d_pb25 d_pb24 d_pb23 d_pb22 d_pb21
+        d_pb20 d_pb19 d_pb18 d_pb17 d_pb16 d_pb15 d_pb14 d_pb13 d_pb12 d_pb11 d_pb10
+        d_pb9 d_pb8 d_pb7 d_pb6 d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+        d_rst d_rstb d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+        d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+        d_en_hi d_en_lo]
+       geoar_ctrl

about   [d_ya31 d_ya30 d_ya29 d_ya28 d_ya27 d_ya26 d_ya25 d_ya24 d_ya23 d_ya22 d_ya21
+        d_ya20 d_ya19 d_ya18 d_ya17 d_ya16 d_ya15 d_ya14 d_ya13 d_ya12 d_ya11 d_ya10
+        d_ya9 d_ya8 d_ya7 d_ya6 d_ya5 d_ya4 d_ya3 d_ya2 d_ya1 d_ya0
+        d_yb31 d_yb30 d_yb29 d_yb28 d_yb27 d_yb26 d_yb25 d_yb24 d_yb23 d_yb22 d_yb21
+        d_yb20 d_yb19 d_yb18 d_yb17 d_yb16 d_yb15 d_yb14 d_yb13 d_yb12 d_yb11 d_yb10
+        d_yb9 d_yb8 d_yb7 d_yb6 d_yb5 d_yb4 d_yb3 d_yb2 d_yb1 d_yb0
+        d_pa31 d_pa30 d_pa29 d_pa28 d_pa27 d_pa26 d_pa25 d_pa24 d_pa23 d_pa22 d_pa21
+        d_pa20 d_pa19 d_pa18 d_pa17 d_pa16 d_pa15 d_pa14 d_pa13 d_pa12 d_pa11 d_pa10
+        d_pa9 d_pa8 d_pa7 d_pa6 d_pa5 d_pa4 d_pa3 d_pa2 d_pa1 d_pa0
+        d_pb31 d_pb30 d_pb29 d_pb28 d_pb27 d_pb26 d_pb25 d_pb24 d_pb23 d_pb22 d_pb21
+        d_pb20 d_pb19 d_pb18 d_pb17 d_pb16 d_pb15 d_pb14 d_pb13 d_pb12 d_pb11 d_pb10
+        d_pb9 d_pb8 d_pb7 d_pb6 d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+        d_rst d_rstb d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+        d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+        d_en_hi d_en_lo]
+       [ya31 ya30 ya29 ya28 ya27 ya26 ya25 ya24 ya23 ya22 ya21
+        ya20 ya19 ya18 ya17 ya16 ya15 ya14 ya13 ya12 ya11 ya10
+        ya9 ya8 ya7 ya6 ya5 ya4 ya3 ya2 ya1 ya0
+        yb31 yb30 yb29 yb28 yb27 yb26 yb25 yb24 yb23 yb22 yb21
+        yb20 yb19 yb18 yb17 yb16 yb15 yb14 yb13 yb12 yb11 yb10
+        yb9 yb8 yb7 yb6 yb5 yb4 yb3 yb2 yb1 yb0
+        pa31 pa30 pa29 pa28 pa27 pa26 pa25 pa24 pa23 pa22 pa21
+        pa20 pa19 pa18 pa17 pa16 pa15 pa14 pa13 pa12 pa11 pa10
+        pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0
+        pb31 pb30 pb29 pb28 pb27 pb26 pb25 pb24 pb23 pb22 pb21
+        pb20 pb19 pb18 pb17 pb16 pb15 pb14 pb13 pb12 pb11 pb10
+        pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0
+        rst rstb dout5 dout4 dout3 dout2 dout1 dout0
+        therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+        en_hi en_lo]
+       geoar_out

.ends geoar_core
