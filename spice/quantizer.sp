* ============================================================================
* quantizer.sp   Ten comparators on the reference ladder
* ============================================================================

.subckt quantizer inp inn clk th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 refp refn vdd vss

* ladder
xladder  refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vss  ladder

* comparators
* Comparator k compares inp - inn with t(k) - t(9-k).
xcomp0   inp inn t0 t9 clk th0 thb0 vdd vss  comparator
xcomp1   inp inn t1 t8 clk th1 thb1 vdd vss  comparator
xcomp2   inp inn t2 t7 clk th2 thb2 vdd vss  comparator
xcomp3   inp inn t3 t6 clk th3 thb3 vdd vss  comparator
xcomp4   inp inn t4 t5 clk th4 thb4 vdd vss  comparator
xcomp5   inp inn t5 t4 clk th5 thb5 vdd vss  comparator
xcomp6   inp inn t6 t3 clk th6 thb6 vdd vss  comparator
xcomp7   inp inn t7 t2 clk th7 thb7 vdd vss  comparator
xcomp8   inp inn t8 t1 clk th8 thb8 vdd vss  comparator
xcomp9   inp inn t9 t0 clk th9 thb9 vdd vss  comparator

* shared nets along the comparator row
cw_inp   inp   vss   15f   $ wire estimate
cw_inn   inn   vss   15f   $ wire estimate
cw_clk   clk   vss   20f   $ wire estimate
cw_t0    t0    vss   4f    $ wire estimate
cw_t1    t1    vss   4f    $ wire estimate
cw_t2    t2    vss   4f    $ wire estimate
cw_t3    t3    vss   4f    $ wire estimate
cw_t4    t4    vss   4f    $ wire estimate
cw_t5    t5    vss   4f    $ wire estimate
cw_t6    t6    vss   4f    $ wire estimate
cw_t7    t7    vss   4f    $ wire estimate
cw_t8    t8    vss   4f    $ wire estimate
cw_t9    t9    vss   4f    $ wire estimate

.ends quantizer
