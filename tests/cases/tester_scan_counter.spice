* Two kit cells of a counter netlist, for the cell list check
.subckt strobe_counter HIT TEST READY COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDDD VSS
X1 HIT n1 TEST VSS VSS VDDD VDDD state0 sky130_fd_sc_hd__dfrtp_1
X2 state0 n2 VSS VSS VDDD VDDD COUNT0 sky130_fd_sc_hd__xnor2_1
.ends strobe_counter
