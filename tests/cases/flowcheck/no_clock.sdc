###############################################################################
# Created by write_sdc
###############################################################################
current_design icdr_adder
set_input_delay 0.0000 -clock [get_clocks {virtual_clock}] -add_delay [get_ports {A[0]}]
set_output_delay 0.0000 -clock [get_clocks {virtual_clock}] -add_delay [get_ports {CO}]
