# Controller timing

current_design calibration_logic

# 50 MHz bench clock
set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]

# Inputs and outputs
# comp comes from the level shifter well inside the cycle after strobe, and
# rst_n is asserted asynchronously and released through the synchroniser.
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {comp rst_n}]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
