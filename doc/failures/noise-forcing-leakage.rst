Forced boosted gates held down by leakage
=========================================

The noise deck sets each bootstrapped gate that is on from a source at its input plus vdd, because a bootstrap capacitor holds no charge at an operating point. Through 1 Tohm the operating point left those gates 0.9 V low at tt and 1.0 to 2.1 V low at ff_hot, since the boosted node leaks picoamperes to nanoamperes into the recharge pfet, the turn-off stack and the junctions, and the check refused the deck.

The forcing resistors are now 100 Mohm, which keeps every forced gate within 9 mV of its source at ff_hot. The corner of 100 Mohm with the gate load lies far below 1 kHz, and the figure moves by less than 1 % when the resistors are made ten times lower and higher (0.1 % at tt and 0.7 % at ff_hot, noise bench).

When the recharge pfet of hll_boot went from 5 to 10 um for the refresh (doc/failures/refresh-pulse-runt.rst), the boosted node leaked about twice as much. At ff, 1.62 V, 85 C (make crossings) the noise deck then refused its own figure, which moved by 1.07 % between 10 Mohm and 1 Gohm. The forcing resistors are now 30 Mohm, checked at 3 and 300 Mohm, and the deck passed its check there (signoff sim, run noise_r30, 148.9 uV).
