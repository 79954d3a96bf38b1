Bootstrapped switch too slow to turn on
=======================================

The first whole-macro settle run at ss_cold with bootstrapped mid taps put the gate of the code-13 switch at 90 % of its final voltage 1.603 ns after the updating edge, against the 1.45 ns clock-to-switch budget, while a plain switch took 1.367 ns. Part of it was the measurement. A bootstrapped gate rides on its tap, and the tap sags while the step draws current through the string, so the gate's voltage reaches 90 % only as the output settles. The other part was real: hll_boot needs about 0.2 ns from en to its full drive at ss_cold, twice its share of the budget.

settle now times the drive above the tap, which the sag of the tap does not move. The 16 select flops are dfrtp_4, which brings each select line into its two drivers about 60 ps sooner at ss_cold, and the drivers of bootstrapped switches have a 12 um delay resistor instead of 32 um, since hll_boot's own turn-on adds to their dead time. The same run then gives 1.226 ns for a plain switch and 1.369 ns for a bootstrapped one at ss_cold, and the bbm bench shows at least 132 ps of dead time in front of a bootstrapped switch (ff_hot).
