# CLK buffer open to global connection
unset_dont_touch [get_cells clk_buffer]
