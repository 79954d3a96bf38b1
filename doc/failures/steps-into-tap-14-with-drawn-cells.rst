Steps into tap 14 too slow with the kit cells as drawn
=====================================================

Every transistor bench ran the kit's standard cells (the control logic, the refresh pulse, the foot-switch buffer and the input buffers) from the kit's plain SPICE netlist, which has no junction areas and no cell wiring. Simulated as Magic extracts them from the kit's layout (signoff/include/kit_cells.toml), the same cells put the select line 1.170 ns after the clk pin at ss_cold instead of 0.780 ns, and the clock-to-switch delay rose to 1.792 ns. The steps that land on tap 14 then missed settle at 4.0 ns: 0.534 mV from code 0 to 14 and 0.477 mV from 15 to 2 at ss_cold, and 0.393 mV from 0 to 14 at ss, 1.62 V, 85 C with the passives high (signoff sim of settle, core extracted, drivers and hll_boot on their schematics, runs base_ss_cold and base_ss_hot). Tap 14 carries code 14 of the P bank and code 2 of the N bank, and its switch was a plain 48 um pfet of 211 ohm at ss_cold, the slowest plain switch. The steps from 0 to 12 and 13 read 0.015 mV in the same run.

The switch on tap 14 is now bootstrapped in both banks, an 8 um nfet with its own hll_boot and a 0.5 um pfet, like those on taps 3 to 13. With it alone the steps into tap 14 met the row at ss_cold (0.025 mV), but at ss, 1.62 V, 85 C the step from 0 to 14 read 0.299 mV: its other output lands on tap 2 through a plain 10 um nfet, 205 ohm there (ron bench at that corner) against 155 to 166 ohm for the bootstrapped switches. That nfet is now 14 um in both banks (code 2 of the P bank, code 14 of the N bank). With both changes, and still before the changes to the switch timing, settle read 0.0465 mV at ss_cold, 0.107 mV at ss, 1.62 V, 85 C, 0.0039 mV at tt and 0.0031 mV at ff_hot (runs ap_ss_cold, ap_ss_hot, ap_tt and ap_ff_hot), and the worst step at 4.0 ns became 15 to 1 at ss_cold and 0 to 12 at ss, 1.62 V, 85 C.

The clock-to-switch delay is not mended by this: the select line still rises 1.17 ns after the clk pin at ss_cold, and a bootstrapped switch reaches 90 % of its drive 1.78 ns after it, over the 1.45 ns of row switch_on, which stays listed.
