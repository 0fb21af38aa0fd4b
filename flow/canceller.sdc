current_design canceller

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set quiet_inputs [get_ports {rst_n test_mode scan_en scan_in force_codes}]

# the comparator's SR latch decides within 20 ns of the rising edge and
# holds its decision until the next one
set_input_delay -clock clk -max 20.0 [get_ports decision]
set_input_delay -clock clk -min 0.0 [get_ports decision]

# rst_n and the test pins are quasi-static, set by a tester a fifth of the
# period after the rising edge at the latest
set_input_delay -clock clk -max [expr {$clk_period / 5}] $quiet_inputs
set_input_delay -clock clk -min 0.0 $quiet_inputs

# the codes and int_rst must settle 100 ns before the falling edge, where
# phase 2 starts, and the other outputs are held to the same time
set_output_delay -clock clk -max [expr {$clk_period / 2 + 100.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Removal is not checked, because rst_n is released asynchronously to clk and
# no input delay describes that edge. Recovery keeps the budget above.
set_false_path -hold -from [get_ports rst_n]
