# Hand-placed CLK buffer
set_dont_touch [get_cells clk_buffer]
