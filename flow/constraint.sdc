current_design cowbiq_seq

set clk_period 50
set io_delay 10

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_output_delay $io_delay -clock clk [all_outputs]

# PIN ENVIRONMENT
# Inputs from the chip's logic and the macro's comparators, outputs into the macro's
# control inverters and the chip's test logic.
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
set max_fanout 8
set_max_fanout $max_fanout [current_design]

# ASYNCHRONOUS INPUTS
# RSTN reaches only the reset synchroniser's clear pins, and TEST, CMPHI and CMPLO only the
# first stage of their synchronisers. They carry no clock-relative delay, and a short
# maximum delay keeps each one's route to its flop short instead.
set_input_delay 0 -clock clk [get_ports {RSTN TEST CMPHI CMPLO}]
set_max_delay 2 -from [get_ports {RSTN TEST CMPHI CMPLO}]
set_false_path -hold -from [get_ports {RSTN TEST CMPHI CMPLO}]

# OpenSTA takes one of -early and -late at a time.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
