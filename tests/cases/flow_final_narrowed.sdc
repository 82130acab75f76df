current_design strobe_counter
create_clock -name hit -period 10.0000 [get_ports {HIT}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -net_delay -late 1.0000
