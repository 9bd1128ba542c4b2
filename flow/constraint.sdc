current_design kulna_seq

set clock_period 20.0
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# START comes from the tester with no timing to CLK; its synchroniser's first stage takes it.
set_false_path -from [get_ports START]
set_input_delay [expr {$clock_period * $io_share}] -clock clk [get_ports RST_N]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [get_ports {MODE1 MODE0 IRST BUSY}]
set_load 0.01 [all_outputs]

# Both corners are judged with a 5 % derate on every delay.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
