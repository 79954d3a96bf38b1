Boost lost at every turn-off
============================

The first hll_boot held its pass pfet's gate on the bottom plate through a small nfet controlled by the boosted gate, and released it only once that gate had fallen. At turn-off the pull-down stack then fought the capacitor through the still conducting pass device, and the recharge pfet, whose gate is the boosted node, opened while the top plate was still at the tap plus the boost and let that charge run back into vdda. In a scratch run of one switch on tap t13 with the switch reopened for 0.5 ns every period, as the refresh does, the drive settled at 1.20 V at ss, 1.62 V, 85 C against 1.51 V on the first turn-on, and the gate turned on 0.5 ns late because the same small nfet then fought the turn-on.

A pfet from vdda, gated by en, now pulls the pass device's gate to vdda as soon as en falls, and the fighting nfet is gone. The same scratch run holds 1.38 V of drive at ss, 1.62 V, 85 C and 1.69 V at ff_hot after twelve refreshes.
