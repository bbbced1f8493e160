# Constraints of cml_block
current_design cml_block

# a virtual clock times the paths from the input pins to the output pins
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [get_ports {A_P A_N C D}]
set_output_delay 0 -clock vclk [get_ports {YA_P YA_N YB_P YB_N Z}]

# input edges at the middle of the Liberty's slew index, and about two CML_BUF_X1 inputs on each output
set_input_transition 0.1 [get_ports {A_P A_N C D}]
set_load 0.005 [get_ports {YA_P YA_N YB_P YB_N Z}]
