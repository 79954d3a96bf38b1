Plain switches on taps 3 and 4 too slow once the core was drawn
===============================================================

With the core drawn and extracted, settle met its row at tt, ss_cold and ff_hot (0.178 mV worst, at ss_cold), but the crossing run at ss, 1.62 V, 85 C with the passives high gave 0.301 mV against 0.25 mV (make crossings, settle at ss_hot). The schematic with its estimated wire loads had given 0.127 mV there. The worst steps were not the full-scale ones but those into codes 12, 4, 13 and 3: one output lands on tap 3 or 4 through a plain 12 or 16 um nfet, whose gate drive at 0.59 to 0.65 V and 85 C is weak, while the other lands on a bootstrapped tap, so the string does not cancel the two outputs' charge. The extracted wiring had added about 99 fF to each output, and the output capacitance stood at 216.7 fF against its 220 fF budget, so the plain nfets could not be widened.

The switches on taps t3 and t4 are now bootstrapped in both banks (codes 3 and 4 of the P bank, 12 and 13 of the N bank), 8 um nfets with their own hll_boot and their drivers' 12 um delay resistor, like those on t5 to t13. They measure 103 to 109 ohm at tt and ss_cold (ron bench), and each output loses 12 um of nfet. With the same extracted layout (signoff sim, one bench a corner): settle 0.108 mV at ss, 1.62 V, 85 C and 0.110 mV at ss_cold, output capacitance 208.4 fF at ss_cold, stress at ff_hot unchanged (1.980 V steady, no junction forward-biased), and power-down current at ff_hot 73.3 nA. The clock-to-switch delay at ss_cold rose from 1.379 to 1.415 ns against 1.45 ns, with four more bootstrapped drivers on the keep pulse.
