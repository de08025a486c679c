current_design jr_ctrl

# 10 MHz tester clock
create_clock -name tclk -period 100.0 [get_ports TCLK]
set_clock_uncertainty 0.5 [get_clocks tclk]

# the tester moves its drive edges 20 to 30 ns after TCLK rises
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports TCLK] $inputs]
set_input_delay -clock tclk -max 30.0 $inputs
set_input_delay -clock tclk -min 20.0 $inputs

# outputs drive the trim decoder and the mux level shifters
set_load 0.02 [all_outputs]
set_output_delay -clock tclk -max 20.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
