# Trim register constraints

current_design lpf_trim_reg

# Clock of the control interface
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The controller that writes the code runs on the same clock outside the IP, so each side gets a fifth
# of the period. The minimum delays give no credit for the controller's own clock-to-output.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate cells and nets 5% early and late, so the flow repairs against the figures' derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
