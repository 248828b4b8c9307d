# the block has no register, so a virtual clock times port to port
create_clock -name vclk -period 20.0

set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]

# every port sees an INV_2, and 0.02 pF is about one INV_2 input
set_driving_cell -lib_cell INV_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
