Code setup window at the slow corner
====================================

code must settle 1.0 ns before the updating edge. Yosys mapped the decode of each select flop as one nor4 or or3b gate fed by every code pin and by the internal reset, so each code pin drove up to 16 gate inputs from the bench's buf_2. With the one-buffer clock root, the timing script of the flow gave -0.38 ns of setup slack at the slow corner, from code1 through an or3b_4 of 1.16 ns to a select flop. Upsizing the decode gates made it worse, since the code pins then carried more load.

The decode is now written in two halves, a one-hot word for code[1:0] and one for code[3:2], kept apart in synthesis and ANDed before the flops, so each code pin drives a few gates only. The internal reset no longer gates the select flops' input, since it already resets them through their reset pins. The worst setup slack is then +0.06 ns, on a select line, and the code path has +0.19 ns.
