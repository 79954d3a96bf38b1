Short power-down pulse at the slow cold corner
==============================================

A 0.40 ns pulse on pd, shorter than the 0.416 ns minimum reset pulse of the kit's dfrtp_1 at the slow cold corner, was applied at ss_cold with code 15 selected and ready high (review run runt). Some flops reset and others did not. ready stayed high, and the differential output moved by 18.4 mV within the next 20 ns. No current flowed into vmid, so the clamp interlock (clamp only while no select line is high) did its job.

The datasheet requires pd to be at least one clock period wide, so the pulse is outside the specification, but the macro should still end in a state that ready describes. The fix is not made yet: a pd pulse stretcher ahead of the reset tree, so that any pulse resets every flop or none, needs its own review. The case is listed in signoff/pending.
