current_design strobe_counter
create_clock -name hit -period 10.0000 [get_ports {HIT}]
set_propagated_clock [get_clocks {hit}]
set_input_delay 2.0000 -clock [get_clocks {hit}] -add_delay [get_ports {READY}]
set_output_delay 2.0000 -clock [get_clocks {hit}] -add_delay [get_ports {COUNT[0]}]
set_load -pin_load 0.0200 [get_ports {COUNT[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
