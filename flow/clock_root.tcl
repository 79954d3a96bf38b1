# clock root
# one buffer drives all 25 flops, and clock tree synthesis leaves a net that already has one. Its H-tree
# of two levels put 0.27 ns more between the clk pin and the select lines at the slow corner
insert_buffer -net clk -buffer_cell sky130_fd_sc_hd__clkbuf_16 -buffer_name clk_buffer -net_name clk_root
