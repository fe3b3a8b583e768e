create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_driving_cell -lib_cell ebd_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max 0 -clock vclk [all_outputs]
# y needs 1.5 ns of data path, z 0.8 ns
set_output_delay -min -1.5 -clock vclk [get_ports y]
set_output_delay -min -0.8 -clock vclk [get_ports z]
