# Calibration sequencer at its fastest clock, 20 MHz, with a 5 % derate

current_design vga_cal_seq

set period 50.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The outputs drive analog switches and the inputs come from pins, so a fifth of the period each way is ample.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {cal range}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cal range rst_n enable}]

# The pins cal, rst_n and enable are asynchronous. cal enters through two flops and rst_n and
# enable through the reset synchroniser. enable also gates the clock in a latch that is open only
# while clk is low. An enable edge close to a rising clk edge can only shorten the first or last
# gated pulse, while the reset that enable asserts or releases with it keeps every flop in reset
# or behind the two-flop release, so no gating check is kept.
set_false_path -from [get_ports {cal rst_n enable}]
