current_design strobe_counter
create_clock -name hit -period 10.0000 [get_ports {HIT}]
set_timing_derate -late 1.0500
