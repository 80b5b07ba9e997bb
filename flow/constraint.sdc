# glenlo_sar at 200 MHz
current_design glenlo_sar

create_clock -name clk -period 5.0 [get_ports clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator changes cmp after the falling edge of clk. We budget the drawn
# comparator's worst decision time at 1 mV of overdrive, 2.116 ns (extracted,
# ss_cold, 0.43 V common mode), rounded up.
set_input_delay -clock clk -clock_fall -max 2.12 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports cmp]

set_input_delay -clock clk -max 1.0 [get_ports {rst_n sel cal}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n sel cal}]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
