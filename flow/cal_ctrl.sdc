# cal_ctrl timing at 1 MHz

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {en cmp aux}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

set_input_delay -max 200 -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# en is asynchronous and only clears the reset synchroniser, so it keeps its
# recovery bound but has no removal (hold) check.
set_false_path -hold -from [get_ports en]
