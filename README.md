# hairlineladder

hairlineladder is a 4-bit differential resistor-string DAC macro on SKY130 (sky130A, 1.8 V devices). It is the internal DAC of a two-step subranging ADC and puts a level on the ADC's subtractor that must be the same at every sampling instant. For code k the P output connects to tap k of a 16-unit poly string between vrefh (1.4 V) and vrefl (0.4 V) and the N output to tap 16 - k, so the differential level is (k - 8) x 125 mV, from -1000 mV at code 0 to +875 mV at code 15. The next stage samples 4.0 ns after each rising clk edge at 200 MS/s. In power-down the string is opened at its foot, every switch is opened and both outputs are clamped to vmid.

```
            vrefh (t16)
              |
             R16      P bank, taps 0..15          N bank, taps 1..16
              |                                   t16 -- TG(code 0) --+
              t15 ----- TG(code 15) --+           t15 -- TG(code 1) --+
              ...                     +-- outp    ...                 +-- outn
              t1  ----- TG(code 1)  --+           t1  -- TG(code 15) -+
             R1                       |
              t0  ----- TG(code 0)  --+     hll_clamp ties outp, outn to vmid in power-down
              |
           foot switch (str_en)
              |
            vrefl

 clk, pd, code[3:0] -> hll_ctrl (sky130_fd_sc_hd) -> sel[15:0], str_en, clamp, ready
 clk                -> refresh pulse (kit cells)  -> keep
 sel[15:0], clamp, keep -> 33 hll_bbm break-before-make drivers -> en, enb
 en, enb, tap       -> 24 hll_boot on taps t3 to t14 of both banks -> nfet gate at tap + about 0.9 vdda
```

## Results

Figures of the whole circuit in ngspice with the core (hll_core) drawn and extracted by Magic (wiring capacitance, no wire resistance), the kit's standard cells (the routed control logic, the refresh pulse and the buffers) as Magic extracts them from the kit's layout, the control logic's own wiring capacitance from the stock OpenROAD flow, and the drivers and hll_boot on their schematics (kit transistors with junction areas), from the `signoff run` of signoff/hairlineladder.toml made by `.ci/run` in a clean clone of commit 0947f8f, which took 28.0 minutes on 8 cores. Its verdict is SIGNOFF OPEN: it misses two rows, stress_junction_peak, with ten recorded attempts (doc/failures/boot-turn-on-undershoot.rst, doc/failures/boot-nfet-recharge.rst and doc/failures/boot-turn-on-kicks.rst), and switch_on, and one planted fault, refresh_one_nand, no longer breaks its row; all three are listed in signoff/pending. Every other planted fault was caught (five in that configuration, one in signoff/hll_core.toml). signoff/hll_core.toml passed in the same run (SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and its settle row on the extracted core). A dash is a corner that the row does not cover.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| 1. settling, 4.0 ns | settle.err_mv | at most 0.25 mV | 0.0045 | 0.037 | 0.0036 | met |
| settling, 3.0 ns (stretch) | settle.err3_mv | at most 0.25 mV | 0.023 | 4.70 | 0.0066 | stretch, missed at ss_cold |
| 2. noise (estimate) | noise.vn_uv | at most 200 uV rms | 125.7 | 104.7 | 142.9 | met |
| noise to 1 THz, the model's noise | noise.vn_full_uv | reported | 144.4 | 118.9 | 167.1 | reported |
| 3. wake-up | wake.err_mv | at most 0.25 mV | 3.4e-6 | 6.4e-6 | 1.6e-6 | met |
| 4. power-down current | pd.i_na | at most 500 nA | 2.47 | 1.79 | 82.0 | met |
| register leakage | pd.ireg_na | reported | 3.68 | 1.76 | 15.5 | reported |
| 5. INL, 30 mismatch samples | levels.inl_mv | at most 5 mV | 2.30 worst | - | - | met |
| 6. active power | random.p_mw | at most 2.6 mW | 2.47 | - | - | met |
| 7. model against transistors | model.err_mv | at most 0.3 mV | 0.026 | 0.059 | 0.025 | met |
| model against transistors, 3.0 ns | model.err3_mv | at most 1.0 mV | 0.043 | 0.438 | 0.048 | met |
| main function | random.spread_mv | at most 0.5 mV | 0.0040 | - | - | met |
| levels in order | levels.dnl_lsb | at most 0.1 LSB | 2.1e-4 | 3.2e-4 | 1.8e-4 | met |
| logic bench, reset test | logic.failures, logic.unknown_outputs | 0 | 0 and 0 | - | - | met (Icarus, RTL and synthesised netlist) |
| routing | flow.route_violations | 0 | 0 | - | - | met |
| setup slack, slow and fast Liberty, 5 % derate | flow.setup_slack_ns | at least 0 ns | 0.079 | - | - | met |
| hold slack, slow and fast Liberty, 5 % derate | flow.hold_slack_ns | at least 0 ns | 0.119 | - | - | met |
| clock to switch | settle.t_on_ns | at most 1.45 ns | 1.167 | 1.880 | 0.938 | missed at ss_cold, pending |
| break-before-make in the macro | settle.dead_ps | at least 0 ps | 48.6 | 42.2 | 79.8 | met |
| drive at the top bootstrapped tap | settle.drive_top_v | reported | 1.594 | 1.458 | 1.719 | reported |
| held code | hold.drift_mv | at most 0.25 mV | 5.6e-5 | 5.8e-4 | 1.2e-5 | met |
| refreshes missed by a held code | hold.refresh_missed | 0 | 0 | 0 | 0 | met, and 0 at ff_hot with vdd at 1.62 V |
| drive lost between refreshes | hold.droop_mv | reported | 4.91 | 8.15 | 8.21 | reported |
| lowest drive of a held code | hold.drive_v | reported | 1.547 | 1.441 | 1.648 | reported |
| end switches | ron.ron_end_ohm | at most 170 ohm | 111 | 134 | 94 | met |
| mid switches | ron.ron_mid_ohm | at most 250 ohm | 108 | 130 | 105 | met |
| output pin capacitance | outcap.cap_ff | at most 220 fF | 196 | 202 | 189 | met |
| dead time, one driver | bbm.dead_ps | at least 100 ps | 143 | 185 | 128 | met |
| dead time, bootstrapped switch | bbm.dead_boost_ps | at least 100 ps | 202 | 271 | 179 | met |
| driver leakage | bbm.leak33_na | at most 250 nA | 1.17 | 0.38 | 53.2 | met |
| device voltage, steady | stress.vmax_steady_v | at most 1.98 V | 1.800 | 1.841 | 1.980 | met |
| junction forward bias, steady | stress.junction_fwd_v | at most 0 V | 0 | 0 | 0 | met |
| device voltage, peak | stress.vpeak_v | at most 2.05 V | 1.849 | 1.939 | 2.030 | met |
| junction forward bias, peak | stress.junction_peak_v | at most 0.1 V | 0.219 | 0.220 | 0.246 | missed at every corner, pending (doc/failures/boot-turn-on-kicks.rst) |
| time above 1.99 V in one period | stress.t_over_ps | reported | 0 | 0 | 124.7 | reported |
| lowest top plate at a turn-off | stress.top_off_v | reported | 1.581 | 1.400 | 1.734 | reported |
| core alone: full-scale settling, extracted | settle.err_mv (hll_core.toml) | at most 0.25 mV | 0.0024 | 0.018 | 0.0019 | met |
| core area | hll_core.area_um2 | reported | 21,613 um2 | | | reported |

`signoff run --release` was not run on this commit: a release allows no open row, and switch_on and stress_junction_peak stand open. In the CI run the slowest bench was the model bench, about 10.5 minutes a corner (633 s at ff_hot, from its run folder), ahead of random at tt (532 s). The clean-clone CI run of 714c840, which changes no circuit, bench or limit, gave the same figures in every row of doc/characteristics.rst and the same verdicts, and took 38.1 minutes, over the 30 minutes that CI is to stay within: its model bench took 810 to 820 s a corner and random 753 s, 28 to 42 % longer than in the run of 0947f8f on the same decks, so the machine ran slower then.

The rows from the logic bench down are the design's own budgets, judged beside the specification's rows, except the logic and flow rows, which the specification asks for. The bbm rows come from a bench of one driver and its switch, which holds no part of the core. The flow bench printed sel_arrival_ns = 1.381 ns at the slow Liberty corner, and settle read the same path (t_sel_ns) on the transistors in 1.142 ns at ss_cold, 0.663 ns at tt and 0.489 ns at ff_hot. The full list of rows not yet met, with their reasons and best figures, is signoff/pending, which CI prints.

### Schematic against extracted core

`make schematic` was run in a clean clone of 0947f8f, whose circuits are those of this revision. It runs every bench that holds the core with `--schematic --samples 0` and then writes this table with tools/core_table.py from that run's spec/values.csv and the CI run's. Its `signoff sim` step exits with an error on the rows that stand open on the schematic too (switch_on, 1.528 ns at ss_cold, and stress_junction_peak), so make stopped before the table, and tools/core_table.py was run by hand on that run's file and on the spec/values.csv of the clean-clone CI run of 714c840, which gave the same figures as that of 0947f8f. With `--schematic`, signoff simulates the core on its schematic and the kit's standard cells from their plain SPICE netlists, so the schematic column carries neither the core's wiring nor the cells' junction areas and wiring: the select line rose 0.777 ns after the clk pin at ss_cold there (t_sel_ns), against 1.142 ns in the extracted column. Rows whose benches do not hold the core (model, logic, flow, bbm) read "not run" on the schematic. INL is judged over 30 mismatch samples, which run only on the extracted core in CI, so its row appears only in the note under the table.

| Row | Limit | Unit | Corner | Schematic | Extracted | Difference | Over 10 % of limit |
|---|---|---|---|---|---|---|---|
| settle | at most 0.25 | mV | tt | 0.00343 | 0.004461 | 0.001031 | no |
| settle | at most 0.25 | mV | ss_cold | 0.008943 | 0.03726 | 0.02832 | yes |
| settle | at most 0.25 | mV | ff_hot | 0.002911 | 0.003566 | 0.0006548 | no |
| settle_3ns | at most 0.25 | mV | tt | 0.006806 | 0.02292 | 0.01611 | no |
| settle_3ns | at most 0.25 | mV | ss_cold | 0.1799 | 4.7 | 4.52 | yes |
| settle_3ns | at most 0.25 | mV | ff_hot | 0.005037 | 0.006592 | 0.001555 | no |
| noise | at most 200 | uV rms | tt | 127.7 | 125.7 | -2.064 | no |
| noise | at most 200 | uV rms | ss_cold | 106.2 | 104.7 | -1.512 | no |
| noise | at most 200 | uV rms | ff_hot | 145.6 | 142.9 | -2.743 | no |
| wake | at most 0.25 | mV | tt | 1.359e-07 | 3.437e-06 | 3.302e-06 | no |
| wake | at most 0.25 | mV | ss_cold | 1.057e-05 | 6.41e-06 | -4.162e-06 | no |
| wake | at most 0.25 | mV | ff_hot | 7.41e-07 | 1.632e-06 | 8.907e-07 | no |
| pd_current | at most 500 | nA | tt | 2.32 | 2.471 | 0.1518 | no |
| pd_current | at most 500 | nA | ss_cold | 1.636 | 1.791 | 0.1556 | no |
| pd_current | at most 500 | nA | ff_hot | 81.83 | 81.98 | 0.147 | no |
| pd_register | reported | nA | tt | 2.164 | 3.68 | 1.516 |  |
| pd_register | reported | nA | ss_cold | 0.992 | 1.765 | 0.7726 |  |
| pd_register | reported | nA | ff_hot | 13.54 | 15.45 | 1.917 |  |
| power | at most 2.6 | mW | tt | 2.273 | 2.473 | 0.2 | no |
| model | at most 0.3 | mV | tt | not run | 0.02569 |  |  |
| model | at most 0.3 | mV | ss_cold | not run | 0.05854 |  |  |
| model | at most 0.3 | mV | ff_hot | not run | 0.02493 |  |  |
| function_tt | at most 0.5 | mV | tt | 0.003077 | 0.003994 | 0.0009171 | no |
| function | at most 0.1 | LSB | tt | 0.0001918 | 0.0002085 | 1.667e-05 | no |
| function | at most 0.1 | LSB | ss_cold | 0.0002479 | 0.0003164 | 6.849e-05 | no |
| function | at most 0.1 | LSB | ff_hot | 0.0001746 | 0.0001847 | 1.008e-05 | no |
| logic_bench | at most 0 |  | tt | not run | 0 |  |  |
| logic_reset | at most 0 |  | tt | not run | 0 |  |  |
| flow_routing | at most 0 |  | tt | not run | 0 |  |  |
| flow_setup | at least 0 | ns | tt | not run | 0.0794 |  |  |
| flow_hold | at least 0 | ns | tt | not run | 0.1193 |  |  |
| switch_on | at most 1.45 | ns | tt | 0.9685 | 1.167 | 0.1989 | yes |
| switch_on | at most 1.45 | ns | ss_cold | 1.528 | 1.88 | 0.3523 | yes |
| switch_on | at most 1.45 | ns | ff_hot | 0.7905 | 0.9383 | 0.1478 | yes |
| break_before_make | at least 0 | ps | tt | 88.15 | 48.61 | -39.54 | yes |
| break_before_make | at least 0 | ps | ss_cold | 81.95 | 42.17 | -39.78 | yes |
| break_before_make | at least 0 | ps | ff_hot | 80.32 | 79.84 | -0.481 | yes |
| hold | at most 0.25 | mV | tt | 9.828e-06 | 5.586e-05 | 4.603e-05 | no |
| hold | at most 0.25 | mV | ss_cold | 0.0007665 | 0.00058 | -0.0001866 | no |
| hold | at most 0.25 | mV | ff_hot | 0.0003718 | 1.216e-05 | -0.0003596 | no |
| hold_drive | reported | V | tt | 1.528 | 1.547 | 0.0185 |  |
| hold_drive | reported | V | ss_cold | 1.424 | 1.441 | 0.01736 |  |
| hold_drive | reported | V | ff_hot | 1.604 | 1.648 | 0.04412 |  |
| refresh | at most 0 |  | tt | 0 | 0 | 0 | no |
| refresh | at most 0 |  | ss_cold | 0 | 0 | 0 | no |
| refresh | at most 0 |  | ff_hot | 0 | 0 | 0 | no |
| droop | reported | mV | tt | 6.218 | 4.914 | -1.304 |  |
| droop | reported | mV | ss_cold | 11.95 | 8.153 | -3.799 |  |
| droop | reported | mV | ff_hot | 7.18 | 8.208 | 1.028 |  |
| model_settling | at most 1 | mV | tt | not run | 0.04255 |  |  |
| model_settling | at most 1 | mV | ss_cold | not run | 0.4376 |  |  |
| model_settling | at most 1 | mV | ff_hot | not run | 0.0483 |  |  |
| noise_full | reported | uV | tt | 144.4 | 144.4 | -0.045 |  |
| noise_full | reported | uV | ss_cold | 118.9 | 118.9 | -0.008 |  |
| noise_full | reported | uV | ff_hot | 167.2 | 167.1 | -0.089 |  |
| drive_top | reported | V | tt | 1.61 | 1.594 | -0.01603 |  |
| drive_top | reported | V | ss_cold | 1.472 | 1.458 | -0.01403 |  |
| drive_top | reported | V | ff_hot | 1.737 | 1.719 | -0.01812 |  |
| output_capacitance | at most 220 | fF | tt | 102.5 | 196 | 93.41 | yes |
| output_capacitance | at most 220 | fF | ss_cold | 108.4 | 201.8 | 93.4 | yes |
| output_capacitance | at most 220 | fF | ff_hot | 95.91 | 189.3 | 93.41 | yes |
| ron_end | at most 170 | ohm | tt | 110.6 | 110.6 | -0.016 | no |
| ron_end | at most 170 | ohm | ss_cold | 133.1 | 133.5 | 0.369 | no |
| ron_end | at most 170 | ohm | ff_hot | 93.71 | 93.57 | -0.143 | no |
| ron_mid | at most 250 | ohm | tt | 107.2 | 108.1 | 0.978 | no |
| ron_mid | at most 250 | ohm | ss_cold | 129.7 | 130.1 | 0.469 | no |
| ron_mid | at most 250 | ohm | ff_hot | 104.4 | 105.1 | 0.641 | no |
| dead_time | at least 100 | ps | tt | not run | 142.8 |  |  |
| dead_time | at least 100 | ps | ss_cold | not run | 184.6 |  |  |
| dead_time | at least 100 | ps | ff_hot | not run | 128.1 |  |  |
| dead_time_boosted | at least 100 | ps | tt | not run | 201.8 |  |  |
| dead_time_boosted | at least 100 | ps | ss_cold | not run | 271.3 |  |  |
| dead_time_boosted | at least 100 | ps | ff_hot | not run | 179.3 |  |  |
| driver_leakage | at most 250 | nA | tt | not run | 1.174 |  |  |
| driver_leakage | at most 250 | nA | ss_cold | not run | 0.3846 |  |  |
| driver_leakage | at most 250 | nA | ff_hot | not run | 53.2 |  |  |
| stress_steady | at most 1.98 | V | tt | 1.8 | 1.8 | 0 | no |
| stress_steady | at most 1.98 | V | ss_cold | 1.846 | 1.841 | -0.005 | no |
| stress_steady | at most 1.98 | V | ff_hot | 1.98 | 1.98 | 0 | no |
| stress_junction | at most 0 | V | tt | 0 | 0 | 0 | no |
| stress_junction | at most 0 | V | ss_cold | 0 | 0 | 0 | no |
| stress_junction | at most 0 | V | ff_hot | 0 | 0 | 0 | no |
| stress_peak | at most 2.05 | V | tt | 1.879 | 1.849 | -0.03087 | no |
| stress_peak | at most 2.05 | V | ss_cold | 1.96 | 1.939 | -0.02019 | no |
| stress_peak | at most 2.05 | V | ff_hot | 2.024 | 2.03 | 0.00632 | no |
| stress_junction_peak | at most 0.1 | V | tt | 0.2302 | 0.2192 | -0.01096 | yes |
| stress_junction_peak | at most 0.1 | V | ss_cold | 0.2103 | 0.2199 | 0.009633 | no |
| stress_junction_peak | at most 0.1 | V | ff_hot | 0.2891 | 0.2463 | -0.0428 | yes |
| stress_time_over | reported | ps | tt | 0 | 0 | 0 |  |
| stress_time_over | reported | ps | ss_cold | 0 | 0 | 0 |  |
| stress_time_over | reported | ps | ff_hot | 78.02 | 124.7 | 46.73 |  |
| stress_top_turn_off | reported | V | tt | 1.57 | 1.581 | 0.01093 |  |
| stress_top_turn_off | reported | V | ss_cold | 1.41 | 1.4 | -0.0099 |  |
| stress_top_turn_off | reported | V | ff_hot | 1.691 | 1.734 | 0.04272 |  |

inl: worst of 30 mismatch samples on the extracted core 2.301 mV (tt sample 6)

These rows move by more than 10 % of their limit:

- switch_on rises by 0.15 to 0.35 ns, and settle at ss_cold from 0.009 to 0.037 mV, still within 0.25 mV. Most of it is the kit cells as drawn: the select line rises 0.37 ns later at ss_cold, and the slowest steps, 15 to 1 and the bootstrapped ones, keep less of the period to settle.
- settle_3ns (stretch) at ss_cold rises from 0.18 to 4.7 mV for the same reason. The schematic meets the stretch's 0.25 mV; the extracted macro does not.
- break_before_make falls from 88 and 82 ps to 49 and 42 ps at tt and ss_cold, still above 0 ps; which edge moves with the cells as drawn was not traced. At ff_hot it moves by 0.5 ps, which counts as over 10 % only because the row's limit is 0.
- output_capacitance rises by 93 fF on each output at every corner. This is the drawn wiring of the core: the output bus, 290 um of second metal across the 17 columns, coupled to the substrate and to the n-well, and the coupling between the drain and source strips inside each multi-finger switch, which grows with the switch's width. 202 fF at ss_cold is within the 220 fF budget (doc/failures/core-output-wiring.rst).
- stress_junction_peak is lower on the extracted macro, by 0.011 V at tt and 0.043 V at ff_hot; the row is missed on both (signoff/pending). The cause of the difference was not traced.

## Getting started

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, a Python with the klayout module in `$PYTHON_EXE` (for the layout script), and the sky130A PDK in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the macro's main benches at the typical corner:

    make tt

Run the tests (the sampling-instant measurement, the device-voltage measurement, the netlist writers, the model bench's fit, the table of schematic against extracted figures, and the logic testbenches in Icarus, alone and around the real-number model):

    make test

`.ci/run` installs what it uses, builds everything (`make all`: the logic, its routed layout from the stock OpenROAD flow, the bench stimulus, the core's GDS and the extracted netlists of the kit cells), runs `make test` and, beside it, `signoff run` on every configuration in signoff/, and prints signoff/pending. Runs outside CI have their own targets, each recorded in the documents:

| Target | Runs |
|---|---|
| `make schematic` | every bench that holds the core, on the schematic at its rows' corners, and the table of schematic against extracted figures (tools/core_table.py) against the last `signoff run` (RUNS) |
| `make review` | the design-review runs of doc/design_review.rst |
| `make crossings`, `make settle-crossings`, `make boot-crossings`, `make mismatch` | the runs of doc/crossings.rst |
| `make model-record` | the real-number model over 20,000 random codes at each corner, with the parameters of the last `signoff run`'s model bench |
| `make plots` | doc/plots/ from the run folders of the last `signoff run` and the core's GDS |

`make plots` and `make model-record` install matplotlib with pip. NOISE_RUNS can name the spec folder of another run of the noise bench, and `make plots` fails when a folder or data file is missing.

## Design

| Block | File | Contents |
|---|---|---|
| hll_string | blocks/hll_string.sp | 16 res_generic_po units of 66.4 ohm (14.8 x 20.3 um), a shorted dummy at each end, nfet foot switch to vrefl |
| hll_bank_p | blocks/hll_bank_p.sp | 16 switches from taps 0 to 15 to outp |
| hll_bank_n | blocks/hll_bank_n.sp | 16 switches from taps 16 to 1 to outn, code k on tap 16 - k |
| hll_clamp | blocks/hll_clamp.sp | one switch per output to vmid |
| hll_core | blocks/hll_core.sp, layout/hll_core.py | string, both banks and clamps, and the taps t3 to t14 brought out; drawn by the layout script |
| hll_bbm | blocks/hll_bbm.sp | break-before-make driver: off at once, on after a poly-resistor delay whose length each kind of switch sets, opened by keep low |
| hll_boot | blocks/hll_boot.sp | bootstrapped gate driver of one mid-tap switch |
| hll_analog | blocks/hll_analog.sp | hll_core, 33 hll_bbm and 24 hll_boot |
| hll_ctrl | rtl/hll_ctrl.sv | reset bridge, code register, one-hot decode before 16 flops, power-down and wake-up sequencing, ready, clamp interlock |
| hairlineladder | blocks/hairlineladder.sp | hll_analog, the synthesised hll_ctrl, the refresh pulse and the foot switch buffer |
| hll_load | benches/hll_load.sp | the next stage per output: a bootstrapped 8 um sampling switch with its own bootstrap (hll_load_boot, the circuit hll_boot had before its turn-on was changed), and 300 fF of cap_mim_m3_1 |

### Switches

Each switch is a transmission gate of nfet_01v8_lvt and pfet_01v8, sized for the voltage of the tap it touches rather than copied across the bank. Near vrefl the nfet carries the current and the pfet is kept at 0.5 um, near vrefh the reverse. On the taps between about 0.7 and 1.25 V neither device has gate drive at 1.62 V, so the nfet of every switch on taps t5 to t13, in both banks, has a bootstrapped gate that sits about 0.9 vdda above its tap. Taps t3, t4 and t14 are bootstrapped too. With the core drawn, the plain 12 and 16 um nfets on t3 and t4 left the steps into codes 3, 4, 12 and 13 the slowest, 0.301 mV at 4.0 ns at ss, 1.62 V, 85 C with the passives high (doc/failures/plain-switches-on-taps-3-and-4.rst). With the kit cells as drawn, the 48 um pfet on t14 left the steps from code 0 to 14 and from 14 to 2 0.5 mV short at ss_cold, and tap 2's nfet, the other side of those steps, grew from 10 to 14 um (doc/failures/steps-into-tap-14-with-drawn-cells.rst). With a drive that does not fall with the tap voltage, 8 um gives the same on-resistance on every such tap, and the pfet beside it stays at 0.5 um. The N bank is sized for its own taps, so code 0 reaches vrefh through a wide pfet and code 15 reaches tap 1 through a wide nfet. Code 1 of the N bank has a 60 um pfet on tap 15, as code 15 of the P bank has, so that the step from 15 to 1 keeps pace at 3.0 ns with the drivers' later turn-on (doc/failures/switches-overlap-in-the-macro.rst). The widths (in um, l = 0.15 um) and the on-resistance of the selected switch, from the ron bench of the same CI run with the core extracted, are listed below and plotted in doc/plots/taper.png.

| Code | P tap (V) | P nfet | P pfet | P on-resistance, tt / ss_cold (ohm) | N tap (V) | N nfet | N pfet | N on-resistance, tt / ss_cold (ohm) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.4 | 12 | 0.5 | 80 / 88 | 1.4 | 0.5 | 48 | 111 / 133 |
| 1 | 0.4625 | 10 | 0.5 | 102 / 122 | 1.3375 | 0.5 | 60 | 101 / 130 |
| 2 | 0.525 | 14 | 0.5 | 81 / 107 | 1.275 | 8 boot | 0.5 | 108 / 108 |
| 3 | 0.5875 | 8 boot | 0.5 | 103 / 101 | 1.2125 | 8 boot | 0.5 | 108 / 108 |
| 4 | 0.65 | 8 boot | 0.5 | 104 / 102 | 1.15 | 8 boot | 0.5 | 108 / 107 |
| 5 | 0.7125 | 8 boot | 0.5 | 104 / 103 | 1.0875 | 8 boot | 0.5 | 107 / 107 |
| 6 | 0.775 | 8 boot | 0.5 | 105 / 103 | 1.025 | 8 boot | 0.5 | 107 / 106 |
| 7 | 0.8375 | 8 boot | 0.5 | 106 / 104 | 0.9625 | 8 boot | 0.5 | 106 / 105 |
| 8 | 0.9 | 8 boot | 0.5 | 106 / 105 | 0.9 | 8 boot | 0.5 | 106 / 105 |
| 9 | 0.9625 | 8 boot | 0.5 | 106 / 105 | 0.8375 | 8 boot | 0.5 | 106 / 104 |
| 10 | 1.025 | 8 boot | 0.5 | 107 / 106 | 0.775 | 8 boot | 0.5 | 105 / 103 |
| 11 | 1.0875 | 8 boot | 0.5 | 107 / 107 | 0.7125 | 8 boot | 0.5 | 104 / 103 |
| 12 | 1.15 | 8 boot | 0.5 | 108 / 107 | 0.65 | 8 boot | 0.5 | 104 / 102 |
| 13 | 1.2125 | 8 boot | 0.5 | 108 / 108 | 0.5875 | 8 boot | 0.5 | 103 / 101 |
| 14 | 1.275 | 8 boot | 0.5 | 108 / 108 | 0.525 | 14 | 0.5 | 81 / 107 |
| 15 | 1.3375 | 0.5 | 60 | 101 / 130 | 0.4625 | 14 | 0.5 | 74 / 91 |

The ron bench turns each bootstrapped switch on through its own hll_boot, so its figures hold at the drive that hll_boot reaches on a first turn-on.

### Bootstrapped gate

hll_boot holds a 14.5 x 14.5 um cap_mim_m3_1 of about 440 fF. While its switch is off, the bottom plate sits on vss and a pfet_01v8_hvt charges the top plate to vdda. When en rises, an nfet pulls the gate of the pass pfet down to the bottom plate, the pass pfet joins the top plate to the switch gate, and the gate lifts the bottom plate onto the tap through an nfet_01v8_lvt, so the switch gate rides about 0.9 vdda above its tap. Four parts hold nodes that would otherwise float past a rail at that moment: an nfet gated by en feeds the bottom plate from its tap, an nfet gated by en with a cascode lifts the switch gate from vdda so that the boost shares less charge, about 2 fF from the pass gate to enb cancels the kick of en's edge, and about 8 fF holds the cascode's middle node against enb's edge. When en falls, a pfet pulls the pass gate to vdda at once, the bottom plate returns to vss and a cascoded pair takes the switch gate to vss with no device above vdda. Both pfets that touch the boosted node have their n-well on it, so no junction is forward-biased in steady state (stress bench). At each turn-off, though, the bottom plate's fall brings the top plate down to the drive level, below vdda, and the recharge pfet's source junction is forward-biased until the refresh has recharged the capacitor (doc/failures/boot-turn-on-kicks.rst).

Leakage would drain a held boost, so every bootstrapped switch is reopened and reclosed at every updating edge. hll_bbm's input is the NAND of sel and keep, so the selected bootstrapped switch opens at once when keep falls and closes again after the driver's delay, with its capacitor recharged in between. The drivers of plain switches have keep tied to vdda. keep is a pulse made from clk by a clkdlybuf4s15_1 and a clkinv_2, and each bank has its own nand2_8 into the keep inputs of its 12 drivers, so both banks see the same edge. The table gives keepp as measured at the half swing in the hold runs of the clean-clone CI run of 0947f8f (extracted core, kit cells as drawn, other blocks on their schematics), with the boost capacitor's top plate at the instant the switch starts to reclose. The N bank's pulse comes from an identical gate into an identical load and was not probed.

| Corner | keep low (V) | Width (ns) | Ends after the clk pin (ns) | Top plate at reclose (of vdda) |
|---|---|---|---|---|
| tt | -0.009 | 0.41 | 0.53 | 0.985 |
| ss_cold | -0.023 | 0.71 to 0.72 | 0.90 to 0.91 | 0.984 |
| ff_hot | 0.000 | 0.31 to 0.32 | 0.40 | 0.989 |
| ff, 1.62 V, 85 C | -0.006 | 0.40 | 0.53 | 0.976 |

The width is set by both ends. At ss_cold the pulse must end before a new select line rises (1.14 ns after the clk pin in the same run), since a keep still low holds back that switch's turn-on. At ff_hot it must last until the top plate is back within 5 % of vdda. With the 5 um recharge pfet that hll_boot first had, no delay of the kit's cells met both ends, so the recharge pfet is now 10 um (doc/failures/refresh-pulse-runt.rst). A refresh shares the capacitor's charge with the gate node once more every period, so the held drive settles below the drive of a first turn-on (1.547 V at tt, 1.441 V at ss_cold and 1.648 V at ff_hot in the same run, row hold_drive). Each driver turns its switch off at once and on only after its poly delay resistor has let its slow node rise. On turn-off an nfet pulls en down and another lifts enb to a threshold below vdda straight from the driver's nand, two stages and one stage ahead of the output stages, so the old switch opens before the new one closes in the macro, where the select lines rise and fall within about 50 ps of each other. The length of the resistor is set for each kind of switch against the slowest switch that can be opening as it closes: 22 um for the bootstrapped switches, whose hll_boot adds its own turn-on delay, 38 um for the plain nfets on taps 0 to 2, and 26 um for the wide plain pfets on taps 15 and 16, whose drivers also widen enb's pull-up to 10 um (doc/failures/switches-overlap-in-the-macro.rst). Row break_before_make holds the result on the whole macro; the bbm bench holds each driver's own dead time.

### Control logic

The control logic is synthesised by Yosys to sky130_fd_sc_hd (flow/synth.tcl), placed and routed by the stock OpenROAD flow on sky130hd (`make flow`, which runs flow/run.sh with flow/config.mk and flow/constraint.sdc), and written as a SPICE subcircuit of kit cells by tools/netlist_spice.py, with each net's extracted capacitance lumped to vss. Every transistor bench runs that routed netlist. The flow's clock tree synthesis would put two levels of clkbuf_16 between the clk pin and the 24 flops, so flow/clock_root.tcl places one clkbuf_16 on clk before it and the tree builder leaves that net alone (doc/failures/flow-clock-tree.rst). Ports are not buffered, so each select line runs from its dfrtp_1 straight to its two drivers. The select flops are dfrtp_1 because its output rises and falls within about 50 ps of each other at ss_cold with the kit cells as drawn, where the falling output of dfrtp_4 lags its rising one by 0.22 ns and held the old switch closed after the new one had closed (doc/failures/switches-overlap-in-the-macro.rst). The code is decoded in two halves, a one-hot word of code[1:0] and one of code[3:2], ANDed before the 16 select flops, so that each code pin drives a few gates only and meets its setup window at the slow corner (doc/failures/code-setup-slow-corner.rst).

pd reaches the reset pin of one flop only, the first of the two that synchronise its release. That flop's output resets the second, whose output is the one internal reset of every other flop, so a pd pulse resets all of them or none (doc/failures/runt-pd-ss-cold.rst). The string turns on and the clamps open at the 2nd rising edge after release, the first code reaches the banks at the 3rd, and ready rises at the 8th. The clamps open a period ahead of the first code because a clamp released at the 3rd edge, behind the first code's select line, still conducted when the first switch closed. The clamp driver's input is the internal reset AND no sel high, so a short pd pulse can never close a clamp on a selected tap.

The flow times the logic at a slow corner (the kit's ss_n40C_1v60 Liberty) and a fast one (ff_100C_1v95) with a 5 % derate on every delay, and flow/timing.tcl repeats that on the routed layout with its extracted wiring. The constraints are these:

| Path | Constraint |
|---|---|
| clk | 5.0 ns period, driven by a buf_2 |
| code[3:0] | changes 1.0 ns after a rising edge at the earliest and settles 1.0 ns before the next |
| pd | asserts asynchronously, so only its release is timed, 2.0 to 4.0 ns after a rising edge, by the recovery and removal checks of the first synchroniser flop |
| sel rising | at most 1.46 ns after the clk pin, which leaves 8.9 time constants of 0.24 ns after the driver's 0.40 ns before the 4.0 ns read instant |
| sel falling, str_en, clamp, ready | within the period |
| every output | 15 fF of load, two driver inputs and their wiring |

### Layout

![hll_core layout](doc/plots/layout.png)

hll_core (the string, both switch banks and the clamps) is drawn by layout/hll_core.py, a KLayout script run by `make layout` with `$PYTHON_EXE`, which writes build/gds/hll_core.gds; doc/plots/layout.png is drawn from it by tools/layout_plot.py. The 16 units and two end dummies stand in one row, each drawn at its schematic size, with current upward in every unit and each tap a first-metal line in the gap after its unit. The P bank is the row above the string with code c beside tap c, and the N bank is the same row turned 180 degrees about the string's centre, so outp and outn at the same code see the same wiring, turned. Each row holds a substrate-tie strip, the nfets, the output bus, the pfets in an n-well with its tie strip, and the gate lines out to the row's outer edge. The clamp is the last column of each row. The matching choices are in doc/design_review.rst. signoff/hll_core.toml runs the kit's DRC (KLayout on one thread, and Magic) and LVS on it, and every bench that holds the core simulates it as Magic extracts it, with wiring capacitance and no wire resistance.

### Netlists

hll_string, both banks, hll_clamp, hll_bbm, hll_boot and hll_load are SPICE subcircuits written by hand, with diffusion areas and perimeters from tools/mos_geometry.py. hll_core, hll_analog, hairlineladder, the noise and stress benches and the initial conditions that empty the boost capacitors (benches/empty_boot.sp) are regular netlists typed out by tools/netlists.py, which a test compares with the committed files. hll_ctrl's SPICE subcircuit is generated into build/logic by tools/netlist_spice.py from the flow's routed netlist and its extracted wiring, and is not committed. The plots in doc/plots/ come from tools/plots.py.

## Verification

The benches are plain ngspice decks in benches/, run by `signoff` at tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), with 30 fixed-seed mismatch samples of levels at tt. Signals and clocks reach the macro through sky130_fd_sc_hd__buf_2 cells, the references through 20 ohm (vmid through 200 ohm), and each output drives one hll_load. tools/stimulus.py writes the input waveforms, and tools/sampling.py reads the output at the sampling instant of the next stage as the benches' post script. Each load switch must be fully on at every read: its gate-to-input voltage must be within 7 % of the clock swing of its on level, the time-weighted median of the upper half of that trace. wake reads the output at the sampling instant of the period in which ready rises and of the period that holds release + 40 ns.

| Bench | Runs | Prints |
|---|---|---|
| settle | full-scale steps both ways, steps from code 0 to codes 8 to 14, from code 15 to codes 1 to 7 and from 14 to 2, 3 periods each; the step back to code 0 or 15 between them, and to 14, is held one period and not measured, since the step from the far end is the harder one; then power-down after the last read | err_mv, err3_mv, errp_mv, errn_mv, up_mv, down_mv, t_on_ns (the slower of a plain and a bootstrapped switch, to 90 % of its final drive), t_sel_ns (clk pin to sel15 at half the supply), drive_top_v, dead_ps (every change of switch in each bank, from switches.dat) |
| levels | codes 0 to 15 up, one period each, each read at its first sampling instant, one LSB after the code below, as the ADC reads it (code 0 is selected from the wake-up) | inl_mv, dnl_lsb |
| random | 64 fixed-seed random codes at 200 MS/s | p_mw, spread_mv |
| wake | release at 2.0, 2.5 and 4.0 ns after an edge with code 15, and at 2.5 ns with code 9, each case 10 periods from its release, every boost capacitor empty at the start | err_mv, t_ready_ns |
| pd | power-down entered from code 15, clocks stopped, currents averaged over 100 ns from 100 ns after the last edge, with a 1 ns step ceiling | i_na, ireg_na |
| hold | code 9 held for 20 periods with both clocks running | drift_mv, drive_v, refresh_missed (held edges at which a selected bootstrapped switch was not reopened, en below 10 % of vdda, or its capacitor's top plate was not back within 5 % of vdda as the switch started to reclose), droop_mv (largest drive lost from its highest after a reclose to the next edge) |
| noise | .noise at code 8 on hll_analog and both loads, after an operating-point check, from 1 kHz to 10 GHz (the row's band) and to 1 THz, where the integral stops growing, and the first repeated with the forcing resistors ten times lower and higher | vn_uv, vn_full_uv |
| ron | selected switch at every code, both banks of hll_core with every tap forced from outside and the string's foot open, each bootstrapped switch through its hll_boot | ron_end_ohm, ron_mid_ohm |
| bbm | one driver into a bank switch's gate, and a driver of a bootstrapped switch with its hll_boot | dead_ps, dead_boost_ps, leak33_na |
| outcap | every switch open, small signal on each output | cap_ff |
| stress | steps from code 0 to 14 and from code 15 to 2, full-scale steps both ways, 3 periods each, every boost capacitor empty at the start | vmax_steady_v, junction_fwd_v, vpeak_v, junction_peak_v, t_over_ps, top_off_v |
| model | command (tools/model_bench.py): block runs for the model's parameters at the corner, the whole macro over both full-scale steps, every code one period after the code below it, the slowest steps (15 to 2, 0 to 14), steps into bootstrapped codes from both ends and code 9 held three periods, and the model in Icarus over the same codes, read at the sampling instant and 3.0 ns after each updating edge | err_mv, worst_code, err3_mv, worst_code3, clock_to_select_min_ns, clock_to_select_max_ns, delay_min_ns, delay_max_ns, left3_ppm, left3_code, noise_uv, level0_mv to level15_mv |
| logic | command (tests/logic/run.sh), no corners: the Icarus testbenches of hll_ctrl alone and around the model, on the RTL and on the synthesised netlist with the kit's cell models | failures, unknown_outputs |
| flow | command (flow/figures.sh), no corners: the routed layout of `make flow`, its detailed router's last violation count and flow/timing.tcl at the slow and fast corners | route_violations, setup_slack_ns, hold_slack_ns, sel_arrival_ns (latest rising select line at the slow corner) |

The other long benches run their transient with a 100 ps step ceiling, and all of them with the KLU solver, which gave the same figures as the default solver on levels at tt and settle at ss_cold and took about 20 % less time.

The kit's standard cells in every bench (the routed control logic, the refresh pulse, the foot-switch buffer and the input buffers) are simulated as Magic extracts them from the kit's layout, with junction areas and the cell wiring, and not from the kit's plain SPICE netlist: signoff/include/kit_cells.toml lists them for both configurations, tests/test_kit_cells.py checks that it names exactly the cells that the netlists, benches and planted faults use, and the model bench takes the same netlists from `make kit-cells`. With the plain netlists the select line rose 0.39 ns sooner at ss_cold.

settle also writes the gates of every bank switch and of the clamps to switches.dat, and `tools/sampling.py switches` reads from it, for each bank, the time from the last opening of the old switch to the closing of the new one at every change of switch, the clamps at wake and at power-down entry included. A gate counts as on from half vdda: a plain nfet's gate above it, a pfet's gate below it, and a bootstrapped nfet's drive above its tap. An outgoing switch that its refresh closes again while the new one conducts counts as an overlap, negative, and the measurement fails when a bank shows fewer changes than the schedule, entered from the clamp and left to it, needs. The per-change figures go to the post's log.

In the noise deck each bootstrapped gate that is on is set through 30 Mohm from a source at its input plus vdd, because a bootstrap capacitor holds no charge at an operating point, and the check compares each such gate with its own source (doc/failures/noise-forcing-leakage.rst).

stress judges every MOSFET of the 24 hll_boot drivers and of both banks, which tools/stress.py finds by flattening the macro's netlist. At every read instant from the edge that first connects a code, vmax_steady_v is the largest |Vgs|, |Vgd| or |Vds|, with |Vgb| counted only while the channel is off (Vgs and Vgd both below a fixed 0.3 V in the sense of the device's type). junction_fwd_v is the largest forward bias of a source or drain junction, 0 when all are reverse-biased. Both are rounded to 1 mV, about what ngspice's default tolerance resolves, so the microvolts across the source junction of a pfet that is still recharging a bootstrap capacitor at the read instant do not count. At ff_hot vmax_steady_v is vdda itself, 1.98 V, across the off devices of hll_boot. vpeak_v, junction_peak_v (the largest forward bias of a source or drain junction, 0 when none) and t_over_ps cover the whole transient after release. t_over_ps is the longest time that one terminal pair of one device spends above 1.99 V within one period, from an updating edge to the next, so that the millivolts of supply ringing on an idle driver at ff_hot do not count and repeated short excursions in one switch event add up. top_off_v is the lowest top plate of any hll_boot from one of its turn-offs (enb rising through half of vdda) to its next turn-on or 1 ns later, which shows how much of the boost the pull-down drains at a turn-off. Both stress and wake start with both plates of every boost capacitor at 0 V (benches/empty_boot.sp, written by tools/netlists.py), as after a power-down long enough to drain them, so the pd interval before release charges only what the recharge path reaches.

Seven planted faults run in every `signoff run`, each a patch applied to a copy of the project (tests/faults/). Three are in circuits: the boost capacitor's bottom plate drawn onto vss, which the ron_mid row catches; hll_boot's 2 fF pass-gate capacitor drawn onto en instead of enb, which stress_peak catches (2.061 V at ff_hot in a `signoff sim` of the patched copy); and one string unit 12.3 um long for 20.3 um, which the function row (levels.dnl_lsb) catches. The layout script draws each unit at its schematic size, so the fault rebuilds the layout and reaches the extracted core (doc/failures/string-fault-behind-layout.rst). A unit only 15 % short moves dnl_lsb by 0.065 LSB, under the row's 0.1 LSB, because the differential step averages one unit of each bank's tap pair. The fourth is in the layout, in signoff/hll_core.toml: the low dummy's bottom head drawn like every other unit's, reaching left to a tap line that is not there, so the dummy is no longer shorted, which LVS refuses. The fifth is in the logic: ready taken from the 7th edge of the wake-up chain instead of the 8th, which the logic bench catches. The sixth and seventh are in the refresh pulse. refresh_one_nand puts it back as it was first built, one nand2_4 after a clkdlybuf4s25_1 and a clkinv_1 into all 24 driver inputs; with the kit cells as drawn and the present drivers it pulls keep down only to 0.42 V at ff_hot and still reopens and recharges every held switch, so it no longer breaks the refresh row and is listed in signoff/pending. keep_tied_high ties the P bank's keep input to vddd, and the refresh row catches it (20 of 20 held edges missed at ff_hot in a `signoff sim` of the patched copy).

The model bench takes the model's parameters from block runs of the transistors at its corner, not from a table. The 16 levels of each output and the clamped level come from operating points of the extracted core with the references through 20 ohm and each code's switches on in turn. The shape of a step into each code, for each pin and direction, comes from two chains of steps through the routed logic, the drivers, the core and both loads that enter every code from code 0 and from code 15, which ngspice runs side by side with the whole macro's run: a delay from the clk pin and two poles, fitted by weighted least squares over each pin's tail (model/hairlineladder_model.sv gives the equation). The noise comes from .noise at code 8 on the core and both loads, integrated to 1 THz. The comparison runs the model with its noise off, since ngspice's devices are silent in a transient, and both transistor runs bound the time step at 20 ps, since at 100 ps the readings 3.0 ns after a slow step moved by 1.5 mV. left3_ppm is the largest share of a step that the fitted shapes leave 3.0 ns after the edge, at left3_code.

The logic testbenches around the model (tests/logic/tb_macro.sv and tb_macro_reset.sv) read a parameter file of the architecture's nominal levels (tests/cases/logic/nominal_params.txt), since they check the logic and not a corner's accuracy. tb_macro releases pd at every phase from 2.0 to 4.0 ns after an edge in 0.1 ns steps, steps through all 240 ordered pairs of different codes, applies 18 runt pd pulses, and checks the clamp interlock, one-hot selection, ready from the 8th edge and every code at its sampling instant within 0.25 mV plus six times the model's noise. tb_macro_reset drives pd undriven, then code undriven, and requires the model to show NaN and x there, then counts every output that is unknown or NaN after a clean pd pulse.

The crossings of the specification's ranges and the mismatch runs of settle and hold are recorded in doc/crossings.rst.

## Documents

The datasheet is doc/datasheet.rst. doc/design_review.rst holds the review of the plan, each case with the run or test that covers it, doc/crossings.rst the runs outside CI, and doc/failures/ a short note on each design failure met so far, with its cause and fix.
