# CLOCK
# 15 MS/s binds. The flow script also times the routed block at 20 MS/s through DCLK_PERIOD_NS.
if {[info exists ::env(DCLK_PERIOD_NS)]} {
    set period $::env(DCLK_PERIOD_NS)
} else {
    set period 66.667
}
create_clock -name dclk -period $period [get_ports dclk]
set_clock_uncertainty 0.2 [get_clocks dclk]
set_clock_transition 0.3 [get_clocks dclk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# STAGE DECISIONS
# Odd stages and the flash decide after p1e falls, near dclk's falling edge, and hold their bits for a whole
# period. Even stages decide half a period later. A decision is taken as settled 5 ns after the dclk edge
# opposite to its capture edge, which covers the phase generator's delay from clk, the comparator and its
# output latch. It may start to change 2 ns ahead of that edge, to allow for skew between the phases and dclk.
set odd_inputs [get_ports {raw[14] raw[13] raw[10] raw[9] raw[6] raw[5] raw[2] raw[1] raw[0]}]
set even_inputs [get_ports {raw[12] raw[11] raw[8] raw[7] raw[4] raw[3]}]
set_input_delay -clock dclk -clock_fall -max 5.0 $odd_inputs
set_input_delay -clock dclk -clock_fall -min -2.0 $odd_inputs
set_input_delay -clock dclk -max 5.0 $even_inputs
set_input_delay -clock dclk -min -2.0 $even_inputs

# RESET
# rst_n must be released from logic clocked on dclk's rising edge, so it is timed like a data input.
set_input_delay -clock dclk -max 5.0 [get_ports rst_n]
set_input_delay -clock dclk -min 0.0 [get_ports rst_n]

# OUTPUTS
# The receiving logic takes dout and valid on the next rising edge, with 5 ns for its wiring and setup.
set_output_delay -clock dclk -max 5.0 [all_outputs]
set_output_delay -clock dclk -min 0.0 [all_outputs]
