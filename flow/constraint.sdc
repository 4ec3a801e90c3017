current_design cowbiq_seq

set clk_period 50
set io_delay 10

create_clock -name clk -period $clk_period [get_ports CLK]

# TEST, CMPHI and CMPLO are asynchronous and only reach synchroniser first stages.
set_input_delay $io_delay -clock clk [get_ports {RSTN TEST CMPHI CMPLO}]
set_output_delay $io_delay -clock clk [all_outputs]

# OpenSTA takes one of -early and -late at a time.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
