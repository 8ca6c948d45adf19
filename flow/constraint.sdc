# hs_decim timing

set clk_period 1000.0
set input_delay_max 200.0
set output_delay_max 200.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports like the macro's own logic
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs and outputs against the rising edge
set data_inputs [get_ports {conv range bs}]
set_input_delay -clock clk -max $input_delay_max $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_input_delay -clock clk -max $input_delay_max [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max $output_delay_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
