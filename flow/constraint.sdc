# Sequencer on the 400 kHz VCO clock
current_design seq_top

set period 2500
set io_delay [expr {0.2 * $period}]

create_clock -name clk_vco -period $period [get_ports clk_vco]

set_input_delay $io_delay -clock clk_vco [get_ports rst_n]
set_output_delay $io_delay -clock clk_vco [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
