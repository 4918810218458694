# Hawtrak trim register constraints

current_design hawtrak_trim

set clock_period 100.0
set input_max 60.0
set output_max 20.0

create_clock -name sclk -period $clock_period [get_ports SCLK]
set_clock_uncertainty -setup 0.25 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# Port delays
# SDATA, LOAD and RST_N are driven at the falling SCLK edge, so they may change up to 60 ns after the rising edge.
set_input_delay -max $input_max -clock sclk $inputs
set_input_delay -min 0.0 -clock sclk $inputs
set_output_delay -max $output_max -clock sclk $outputs
set_output_delay -min 0.0 -clock sclk $outputs

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs
