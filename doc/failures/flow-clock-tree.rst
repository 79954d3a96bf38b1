Clock tree of the routed logic too slow for the select lines
============================================================

The stock flow's clock tree synthesis builds an H-tree with at most 15 flops on a leaf, so the 25 flops of hll_ctrl got a root clkbuf_16 and two leaf clkbuf_16, two buffers between the clk pin and every flop. With the timing script of the flow at the slow corner (sky130_fd_sc_hd ss_n40C_1v60 Liberty, 5 % derate, extracted wiring), the clock reached the flops 0.66 ns after the clk pin and the latest rising select line 1.62 ns after it, against the 1.46 ns that leaves 8.9 time constants of 0.24 ns for the output to settle by the 4.0 ns read instant. The setup slack was -0.16 ns. The first run also had buffers that repair_timing put on the select lines while it tried to close a constraint the tree made impossible. In a settle run at ss_cold on that routed netlist the clock-to-switch delay rose from 1.415 to 1.443 ns, 7 ps inside the 1.45 ns budget.

The flow now places one clkbuf_16 on clk before clock tree synthesis (flow/clock_root.tcl), and the tree builder leaves a net that already has a clock buffer. The clock reaches the flops about 0.3 ns after the clk pin at the slow corner.
