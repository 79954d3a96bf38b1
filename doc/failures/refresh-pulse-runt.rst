Refresh pulse too weak under mismatch
=====================================

The refresh pulse keep is made from clk by a clkdlybuf4s25_1, a clkinv_1 and a nand2_4, and drives the inputs of the 22 drivers of bootstrapped switches. At tt it falls only to about 0.36 to 0.47 V and is 235 to 292 ps wide at half swing. Whether that runt passes through an hll_bbm depends on the driver's mismatch. Over the 10 mismatch samples of make mismatch some bootstrapped switches were never reopened and kept their first drive, some were half reopened (enb glitching to 1.1 to 1.4 V), which drew charge off the boost capacitor every period without recharging it, and some reopened for about 200 ps, too short to recharge the capacitor fully. The lowest held drive spread from 0.895 to 1.597 V and the held level drifted by up to 0.052 mV. With keep tied high in copies of samples 3 and 9, both held 1.595 V, so every loss came from the refresh.

The pulse cannot be made longer, because at ss_cold it already ends about 18 ps after a select line rises. A nand2_8 in place of the nand2_4 takes keep down to 0.01 V and makes it about 370 ps wide. In scratch runs every sample then reopened fully: the lowest held drive spread from 1.433 to 1.470 V and the drift stayed below 7.5e-5 mV over 10 samples, settle at ss_cold gave 0.120 mV with t_on_ns of 1.388 ns, and stress at ff_hot and bbm still met their rows. The nominal held drive falls from 1.600 to 1.450 V, because the refresh window is still shorter than a full recharge. The change is not yet in the product, since the other benches and the planted faults have not been run with it.

The same pulse was worse at the fast corner. With code 9 held at ff_hot, keep bottomed at 0.627 V, en of both selected drivers never fell below 1.970 V and no switch was reopened at any held edge, so the boost decayed by leakage alone. At ff, 1.62 V, 85 C keep bottomed at 0.459 V with the same result. The hold bench then read only the level drift and the lowest drive, which a dead refresh does not move. hold now also counts the held edges at which a selected switch is not reopened or its capacitor is not recharged (refresh_missed), and the built pulse gave 20 of 20 at ff_hot (run hold_ff_hot_built, core extracted).

Three changes were tried before the fix, each in hold at ff_hot and ss_cold:

- One nand2_4 per bank, each into 11 inputs, after the same clkdlybuf4s25_1 and a clkinv_2 (runs hold_ff_hot_a, hold_ss_cold_a). keep fell to 0.11 V at ff_hot, but the top plate was only 0.930 vdda when the switch started to reclose, so 19 of 20 edges were missed. At ss_cold keep ended 0.74 ns after the clk pin, after the select lines.
- The same with the recharge pfet of hll_boot at 10 um and its bottom-plate nfet at 8 um (runs hold_ff_hot_b, hold_ss_cold_b). ff_hot passed, but at ss_cold the load's own hll_boot, clocked straight from a buf_2, then reached only 0.55 V of drive, which the load-gate check refuses. With the recharge pfet widened alone the load was unchanged, so the bottom-plate nfet stays at 4 um.
- The recharge pfet at 10 um alone, with a clkdlybuf4s18_1 to end the pulse earlier (runs hold_ff_hot_d, hold_ss_cold_d). The nand2_4 no longer reached its low inside the shorter pulse, 0.21 V (10.6 % of vdda) at ff_hot.

The fix is a clkdlybuf4s15_1, a clkinv_2 and one nand2_8 per bank, with the recharge pfet of hll_boot at 10 um (runs hold_tt_f, hold_ss_cold_f, hold_ff_hot_f, settle_ss_cold_f). keep falls to 0.04 V or below at every corner, no held edge is missed at tt, ss_cold, ff_hot or ff, 1.62 V, 85 C, and the top plate is back to at least 0.959 vdda before the switch recloses. At ss_cold the pulse ends 0.69 ns after the clk pin and the select lines rise at 0.78 ns. The clock-to-switch delay at ss_cold is 1.402 ns and the settling error 0.104 mV. The held drive settles at 1.473 V at tt and 1.580 V at ff_hot, below the drive of a first turn-on, because every refresh shares the capacitor's charge with the gate node again.
