Clamp too slow to reach vmid
============================

With 2 um clamp switches the outputs took more than 400 ns to come within 1 mV of vmid at ss_cold after power-down. The discharge current would then still flow when the power-down current is averaged, and be counted as leakage.

The clamp nfet is now 12 um and its pfet 4 um for each output, which brings the outputs to within 1 mV of vmid in 76 ns at ss_cold in a core-only run.
