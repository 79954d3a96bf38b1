Boost drained by the recharge pfet
==================================

While a bootstrapped switch is on, the recharge pfet of hll_boot has its gate and its drain on the top plate and its source on vdda, so it holds the whole tap voltage across a channel with no gate drive. A plain pfet_01v8 of 4 um leaks 15 nA there at ff_hot, which takes about 70 fC, a quarter of a volt of drive, from the capacitor within one period. In the noise deck's operating point the same leakage held every forced gate at vdda.

The device is now a pfet_01v8_hvt of 5 um, which leaks 7 pA in the same state and still recharges the capacitor inside the refresh window. Note that the kit's pfet_01v8_hvt at l = 0.15 um with w = 6 um in two or three fingers falls in a model bin whose mobility turns negative at 85 C, which stops ngspice at ff_hot. The pass device of hll_boot is an hvt device for the same reason in power-down, where a plain pfet of its width would leak about 240 nA at ff_hot.
