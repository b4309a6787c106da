# ==============================================================================
# constraint.sdc   Timing constraints of geoar_ctrl at 32 MHz
# ==============================================================================
# The logic clock clk rises at the end of ph1 and falls at the end of ph2.
# The comparators decide on that falling edge and their outputs th settle
# within 4 ns of it, which leaves the logic T/2 less 4 ns up to its register.
# Both DAC codes must be valid 1.5 ns after the rising edge, ahead of ph2d.

current_design geoar_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# rst_n and tm come from the tester in step with the modulator clock and are
# given the budget of th.

set comparator_ns 4.0
set inputs        [get_ports {th[*] rst_n tm}]

set_input_delay -clock clk -clock_fall -max $comparator_ns $inputs
set_input_delay -clock clk -clock_fall -min 0.0            $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# An output delay of T less 1.5 ns holds every output to that 1.5 ns. The
# 10 fF load stands for the DAC and switch drivers.

set code_valid_ns 1.5
set outputs       [all_outputs]

set_output_delay -clock clk -max [expr {$clk_period - $code_valid_ns}] $outputs
set_output_delay -clock clk -min 0.0                                  $outputs
set_load 0.01 $outputs

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
