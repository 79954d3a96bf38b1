Refresh pulse too weak under mismatch
=====================================

The refresh pulse keep is made from clk by a clkdlybuf4s25_1, a clkinv_1 and a nand2_4, and drives the inputs of the 22 drivers of bootstrapped switches. At tt it falls only to about 0.36 to 0.47 V and is 235 to 292 ps wide at half swing. Whether that runt passes through an hll_bbm depends on the driver's mismatch. Over the 10 mismatch samples of make mismatch some bootstrapped switches were never reopened and kept their first drive, some were half reopened (enb glitching to 1.1 to 1.4 V), which drew charge off the boost capacitor every period without recharging it, and some reopened for about 200 ps, too short to recharge the capacitor fully. The lowest held drive spread from 0.895 to 1.597 V and the held level drifted by up to 0.052 mV. With keep tied high in copies of samples 3 and 9, both held 1.595 V, so every loss came from the refresh.

The pulse cannot be made longer, because at ss_cold it already ends about 18 ps after a select line rises. A nand2_8 in place of the nand2_4 takes keep down to 0.01 V and makes it about 370 ps wide. In scratch runs every sample then reopened fully: the lowest held drive spread from 1.433 to 1.470 V and the drift stayed below 7.5e-5 mV over 10 samples, settle at ss_cold gave 0.120 mV with t_on_ns of 1.388 ns, and stress at ff_hot and bbm still met their rows. The nominal held drive falls from 1.600 to 1.450 V, because the refresh window is still shorter than a full recharge. The change is not yet in the product, since the other benches and the planted faults have not been run with it.
