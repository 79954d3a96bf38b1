Break-before-make driver too slow when cold
===========================================

The first hll_bbm was a NAND of the input and a delay chain, whose falling RC node was sensed by a pfet_01v8_hvt. At ss_cold its turn-on took 0.92 ns and the dead time spread by 3.3 times across the corners, because the hvt pfet threshold of about 0.9 V leaves it weak at 1.62 V and -40 C, and the slow ramp made that worse.

The delay node now rises through a poly resistor and is sensed by nfets. Turn-on is 0.43 ns at ss_cold and the dead time is 114 to 154 ps across the three corners.
