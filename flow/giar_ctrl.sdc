current_design giar_ctrl

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set half_period [expr {$clk_period / 2}]
set outside [expr {0.2 * $clk_period}]

# derate of 5% on cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# BIT and THERM from the macro
# Both change just after a CLK fall and are sampled at the next rise. The macro's benches hold them
# stable at least 20 ns either side of that rise (rows bit_window, bit_hold, therm_window and
# therm_hold), so the delays take that window rather than the measured 249 and 241 ns.
set window 20
set macro_inputs [get_ports {bit_in therm[*]}]
set_input_delay -clock clk -clock_fall -max [expr {$half_period - $window}] $macro_inputs
set_input_delay -clock clk -clock_fall -min [expr {$window - $half_period}] $macro_inputs

# C0 to the macro
# launched on the CLK fall and taken by the macro's flop at the rise, within the same window
set_output_delay -clock clk -max $window [get_ports c0]
set_output_delay -clock clk -min [expr {-$window}] [get_ports c0]

# microcontroller side, clocked on the CLK rise
set system_inputs [get_ports {rst_n en}]
set_input_delay -clock clk -max $outside $system_inputs
set_input_delay -clock clk -min 0 $system_inputs

# Taps and levels are register pins, loaded once after the fit and then held, so no CLK edge sees
# them move. They keep the setup bound of the other inputs and have no hold check.
set register_pins [get_ports {taps[*] levels[*]}]
set_input_delay -clock clk -max $outside $register_pins
set_input_delay -clock clk -min 0 $register_pins
set_false_path -hold -from $register_pins

set system_outputs [get_ports {cycle[*] chan bit_q therm_q[*] raw[*] code[*] valid result[*] result_valid}]
set_output_delay -clock clk -max $outside $system_outputs
set_output_delay -clock clk -min 0 $system_outputs
