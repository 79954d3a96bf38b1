Short power-down pulse at the slow cold corner
==============================================

A 0.40 ns pulse on pd, shorter than the 0.416 ns minimum reset pulse of the kit's dfrtp_1 at the slow cold corner, was applied at ss_cold with code 15 selected and ready high (review run runt). Some flops reset and others did not. ready stayed high, and the differential output moved by 18.4 mV within the next 20 ns. No current flowed into vmid, so the clamp interlock (clamp only while no select line is high) did its job.

The datasheet requires pd to be at least one clock period wide, so the pulse is outside the specification, but the macro should still end in a state that ready describes.

The fix is a reset bridge in hll_ctrl. pd reaches the reset pin of one flop only, the first of the two that synchronise its release. That flop's output resets the second, and the second's output is the one internal reset of every other flop (select register, clamp flop, wake-up chain). A pulse that flips the first flop holds the internal reset low until the 2nd rising edge after it. The Icarus runt testbench puts pulses of 0.1 to 1.0 ns on pd, in 0.1 ns steps, 2.0 ns after a rising edge, on the RTL and on the netlist, and fails on any state between all reset and none.

In the review run runt on the whole macro at ss_cold, a 0.1 ns pulse reset no flop and every pulse of 0.2 to 1.0 ns reset every flop, so no pulse left a mixed state. The 0.2 ns pulse pulled the first flop's output low without flipping it. The second flop flipped, every other flop was reset with it, and the wake-up then counted from the 1st edge instead of the 2nd, so ready rose at the 7th edge after the pulse. That follows from a two-flop synchroniser released at the 2nd edge, and it is listed in signoff/pending.
