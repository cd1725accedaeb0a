# ------------------------------------------------------------------------------------------------
# unawin_digital.sdc           clock, port budgets and derates of the logic
# ------------------------------------------------------------------------------------------------

current_design unawin_digital

set period 10.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
set controls [get_ports {rst_n test start}]
set therm    [get_ports {therm[*]}]
set outputs  [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [all_inputs -no_clocks]
set_load 0.010 $outputs

# thermometer
# The latches decide within 3.5 ns of the rising edge and the falling edge captures, so the delay
# is given against the rising edge, which leaves the half-cycle path 1.5 ns. A -clock_fall delay
# would be launched a whole cycle early. The decision holds until after the next rising edge.
set_input_delay -clock clk -max 3.5 $therm
set_input_delay -clock clk -min 0.4 $therm

# control inputs and outputs
set_input_delay  -clock clk -max [expr {0.3 * $period}] $controls
set_input_delay  -clock clk -min 0.0                    $controls
set_output_delay -clock clk -max [expr {0.3 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
