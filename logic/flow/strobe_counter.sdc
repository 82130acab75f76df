# =============================================================================
# strobe_counter.sdc    HIT clock, select inputs and derate
# =============================================================================

current_design strobe_counter

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set period 10.0
create_clock -name hit -period $period [get_ports HIT]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Inputs and outputs
# -----------------------------------------------------------------------------
# TEST and READY have no timing relation to HIT. They are timed as inputs that
# settle 2 ns after a HIT edge, which keeps their paths short, and the Gray
# count leaves a HIT edge that meets one of their edges one bit to decide.
set_input_delay  [expr {0.2 * $period}] -clock hit [get_ports {TEST READY}]
set_output_delay [expr {0.2 * $period}] -clock hit [get_ports {COUNT[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
