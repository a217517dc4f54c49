# Wake-up sequencer: seqclk, 40 MHz, with a 5% derate on every delay.
current_design wake_seq

create_clock -name seqclk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks seqclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks seqclk]
}

# pd and ready are asynchronous: they set the reset at once and their release
# passes the two-flop synchroniser; every other register holds its reset value
# until the synchroniser's second stage rises, so recovery and removal need no timing.
set_false_path -from [get_ports {pd ready}]

# int_rst and valid go to the integrators' switches and the macro's pin
set_load 0.01 [all_outputs]
set_output_delay 5.0 -clock seqclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
