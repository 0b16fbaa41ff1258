source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk -period 1000 [get_ports clk]

# The ring runs near 2 MHz at its calibrated code, near 5 MHz at code 63 at
# the fast corner and low supply, and three times that while three edges travel
# before the preset clears them. 50 MHz covers all of these with margin.
create_clock -name ring_clk -period 20 [get_ports ring_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The window gate reaches the ring_clk domain through a two-stage synchroniser,
# and the count is read two clk cycles after the gate closes, so no path
# between the two clocks is timed.
set_clock_groups -name ring_async -asynchronous -group {clk} -group {ring_clk}

# derate of the sign-off corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets against the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# rst_n and en reach only the asynchronous resets of the two reset
# synchronisers. They are timed against clk like any input, which checks
# recovery and removal at both stages. A release that misses the window is
# still safe, because the second stage holds its reset for one more cycle.
set inputs [get_ports {rst_n en}]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs

# track, load and code_in go straight to clk flops and are timed as the
# resets are. load and code_in count only on the first edge after the release
# of rst_n, and track only on the first edge after the release of en.
set inputs [get_ports {track load code_in[*]}]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs

set outputs [all_outputs]
set_output_delay {*}$outside -max 200 $outputs
set_output_delay {*}$outside -min 0 $outputs
