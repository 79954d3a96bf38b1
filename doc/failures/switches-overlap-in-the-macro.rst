New switch closed before the old one opened
===========================================

Each hll_bbm turns its switch off at once and on only after its delay resistor, and the bbm bench, one driver from an ideal edge, showed at least 100 ps between the two. In the whole macro, with the kit cells as drawn, the new switch closed first at every code change. The settle bench now times every change of switch in each bank from the gates (switches.dat, row break_before_make), and before any change it read -391 ps at ss_cold, -231 ps at tt and -180 ps at ff_hot (signoff sim of settle, runs ap_ss_cold, ap_tt and ap_ff_hot, with the tap-14 changes of doc/failures/steps-into-tap-14-with-drawn-cells.rst). Three causes stood behind it:

* The select flops were dfrtp_4, whose output falls 0.22 ns later than it rises at ss_cold: sel0 fell at 1.39 ns after the clk pin where sel15 rose at 1.17 ns. The falling edge leaves that cell through a 0.42 um hvt pfet inside it, into its output stage.
* The clamps opened at the 3rd edge, in the same period as the first code, and the clamp's driver input fell only behind that code's select line, so the clamps still conducted when the first switch closed (-391 ps, the worst case).
* The driver's turn-off took about as long as its turn-on: four stages from the select line to en and three to enb, and the wide plain pfets (code 15 of the P bank, codes 0 and 1 of the N bank) take their enb through a 6 um hvt pfet.

Attempts, each a signoff sim at ss_cold unless named otherwise:

1. dfrtp_1 select flops and the clamps opened with the string at the 2nd edge, the driver unchanged. The select lines rise and fall within about 50 ps of each other, and the clamps no longer overlap, but the banks still overlapped by 79 ps (run c_ss_cold). The slower edge of dfrtp_1 also put every switch on about 40 ps later, and settle_3ns rose from 5.94 to 6.93 mV, more than a tenth over the figure before the change, so this was not taken alone.
2. dfrtp_2 select flops (a scratch run of the whole macro before the tap-14 changes): the select lines rose 25 ps sooner than with dfrtp_4 but fell 0.11 to 0.13 ns after they rose, and the banks overlapped by up to 190 ps.
3. Longer delay resistors in the drivers of bootstrapped switches (18 and 22 um for 12 um), with dfrtp_1: the overlap fell from 81 to 63 and 54 ps on a shorter bench of the same steps (about 2 minutes a run), since the resistor moves the turn-on by only about 3 ps per um.
4. A 12 um enb pull-up in every driver: 35 ps of overlap left, and the plain switches closed about 50 ps later, since that pull-up loads the slow node.
5. A pull-up on enb gated by the select line itself, 3 or 5 um, added to a driver with a fast en pull-down: 99 and 160 ps of dead time, but every switch closed 60 to 185 ps later than without it, since it loads each select line with two more gates.
6. A sizing sweep of the nand and the slow node alone gained about 30 ps of turn-off in the bbm bench.

The circuit taken keeps the dfrtp_1 select flops and the clamps opening with the string, and gives hll_bbm two fast turn-off paths straight from its nand: an nfet that pulls en down and an nfet that lifts enb to a threshold below vdda, which already turns off a pfet on the taps near vrefh. The slow node's pull-down is 5 um and the sb pull-up 3 um, so that node falls sooner. Each kind of driver has its own delay resistor, 22 um for bootstrapped switches, 38 um for the plain nfets and 26 um for the wide pfets, whose enb pull-up is 10 um (with 30 um for the plain nfets the dead time at ss, 1.62 V, -40 C with the passives low was 0.6 ps, run grid). The pfet of code 1 in the N bank is 60 um like that of code 15 in the P bank on the same tap, because with 40 um the step from 15 to 1 was the slowest at 3.0 ns and the longer turn-on would have pushed settle_3ns past a tenth over its figure. With all of it, break_before_make read 42, 49 and 80 ps at ss_cold, tt and ff_hot, 77 ps at ss, 1.62 V, 85 C with the passives high and 19 ps at ss, 1.62 V, -40 C with the passives low, settle_3ns 4.70 mV at ss_cold, and settle 0.037 mV at ss_cold and 0.185 mV at ss, 1.62 V, 85 C (runs f_ss_cold, f_tt, f_ff_hot and f_x). stress_peak read 2.030 V at ff_hot with the plain nfets' resistor at 30 um (run d_stress_ff), against 2.052 V before the driver change, when en undershot vss by 69 mV at the turn-off of code 2 of the N bank. The 3.0 ns figure rose at tt, from 0.014 to 0.023 mV, and at ss, 1.62 V, 85 C, where the bootstrapped steps are the slowest, from 7.7 to 11.6 mV (run d_ss_hot).

The ramp through the bootstrapped codes, where the outgoing switch had closed again after its refresh, is not in the settle schedule. It was run once on a copy whose settle and stress stimulus end with a ramp from code 2 through 3, 4, ... 13, one period each (signoff sim, core extracted, kit cells as drawn, runs ramp_settle_tt, ramp_settle_ss_cold, ramp_settle_ss_hot and ramp_stress_ff_hot). No switch closed again: the least dead time over the ramp was 75 ps at tt and 68 ps at ss_cold, both on the step from 2 to 3, and every step between two bootstrapped codes kept 870 to 960 ps at ss, 1.62 V, 85 C with the passives high, because the refresh pulse opens the old switch at the edge. The rows' figures over the whole schedule were those of the bench as it stands (break_before_make 48.6, 42.2 and 76.6 ps). stress at ff_hot with the ramp read stress_peak 2.036 V, against 2.030 V without it.
