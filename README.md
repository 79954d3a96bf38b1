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
 en, enb, tap       -> 18 hll_boot on taps t5 to t13 of both banks -> nfet gate at tap + about 0.9 vdda
```

## Results

Figures of the whole circuit in ngspice on the schematic (kit transistors with junction areas and estimated wire loads, no layout yet), from the `signoff run` of signoff/hairlineladder.toml made by `.ci/run` in a clean clone of commit cae153e, which took 26.1 minutes on 8 cores. The verdict of that run is SIGNOFF OPEN: the rows it fails are the model, the logic bench and the flow, which are not built yet and are listed in signoff/pending. Both planted circuit faults were caught. A dash is a corner that the row does not cover.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| 1. settling, 4.0 ns | settle.err_mv | at most 0.25 mV | 0.0025 | 0.063 | 0.0021 | met |
| settling, 3.0 ns (stretch) | settle.err3_mv | at most 0.25 mV | 0.0085 | 3.03 | 0.0044 | stretch, missed at ss_cold |
| 2. noise (estimate) | noise.vn_uv | at most 200 uV rms | 126.7 | 105.4 | 144.4 | met |
| 3. wake-up | wake.err_mv | at most 0.25 mV | 4.2e-6 | 1.6e-5 | 4.7e-6 | met |
| 4. power-down current | pd.i_na | at most 500 nA | 1.96 | 1.42 | 66.3 | met |
| register leakage | pd.ireg_na | reported | 3.9 | 1.3 | 20.5 | reported |
| 5. INL, 30 mismatch samples | levels.inl_mv | at most 5 mV | 2.10 worst | - | - | met |
| 6. active power | random.p_mw | at most 2.6 mW | 2.13 | - | - | met |
| 7. model against transistors | model.err_mv | at most 0.3 mV | | | | not built |
| main function | random.spread_mv | at most 0.5 mV | 0.0027 | - | - | met |
| levels in order | levels.dnl_lsb | at most 0.1 LSB | 4.2e-5 | 2.7e-5 | 3.1e-5 | met |
| clock to switch | settle.t_on_ns | at most 1.45 ns | 0.884 | 1.369 | 0.710 | met |
| drive at the top bootstrapped tap | settle.drive_top_v | reported | 1.586 | 1.452 | 1.705 | reported |
| held code | hold.drift_mv | at most 0.25 mV | 3.9e-5 | 4.1e-4 | 5.3e-5 | met |
| lowest drive of a held code | hold.drive_v | reported | 1.332 | 1.348 | 1.394 | reported |
| end switches | ron.ron_end_ohm | at most 170 ohm | 111 | 133 | 94 | met |
| mid switches | ron.ron_mid_ohm | at most 250 ohm | 153 | 210 | 124 | met |
| output pin capacitance | outcap.cap_ff | at most 220 fF | 141 | 148 | 134 | met |
| dead time | bbm.dead_ps | at least 100 ps | 122 | 148 | 111 | met |
| dead time, bootstrapped switch | bbm.dead_boost_ps | at least 100 ps | 133 | 202 | 133 | met |
| driver leakage | bbm.leak33_na | at most 250 nA | 0.66 | 0.28 | 21.9 | met |
| device voltage, steady | stress.vmax_steady_v | at most 1.98 V | 1.800 | 1.721 | 1.980 | met |
| junction forward bias, steady | stress.junction_fwd_v | at most 0 V | 0 | 0 | 0 | met |
| device voltage, peak | stress.vpeak_v | reported | 2.045 | 1.946 | 2.194 | reported |
| time above 1.98 V | stress.t_over_ps | reported | 10 | 0 | 1598 | reported |
| logic bench, reset test, flow | logic.*, flow.* | | | | | not built |

The rows from clock to switch down are the design's own budgets, judged beside the specification's rows. The core's own configuration (signoff/hll_core.toml) has no layout yet, so its settle row holds the schematic (0.0107 mV worst over the three corners in the same CI run) and stands open until the core is drawn. The full list of rows not yet met, with their reasons and best figures, is signoff/pending, which CI prints.

## Getting started

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, a Python with the klayout module in `$PYTHON_EXE` (for the layout script), and the sky130A PDK in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the macro's main benches at the typical corner:

    make tt

Run the tests (the sampling-instant measurement, the device-voltage measurement, the netlist writers, the table of schematic against extracted figures, and the logic testbenches in Icarus):

    make test

`.ci/run` installs what it uses, builds everything (`make all`: the logic netlist, the bench stimulus and the core's GDS), runs `make test`, then `signoff run` on every configuration in signoff/ and, beside it, `make schematic`, which runs every bench that holds the core on the schematic at its rows' corners. It prints the table of schematic against extracted figures (tools/core_table.py) and signoff/pending. Runs outside CI have their own targets: `make review` repeats the design-review runs of doc/design_review.rst, `make crossings` and `make mismatch` the runs of doc/crossings.rst, and `make plots` draws doc/plots/ from the run folders of the last `signoff run` and the core's GDS (it installs matplotlib with pip).

## Design

| Block | File | Contents |
|---|---|---|
| hll_string | blocks/hll_string.sp | 16 res_generic_po units of 66.4 ohm (14.8 x 20.3 um), a shorted dummy at each end, nfet foot switch to vrefl |
| hll_bank_p | blocks/hll_bank_p.sp | 16 switches from taps 0 to 15 to outp |
| hll_bank_n | blocks/hll_bank_n.sp | 16 switches from taps 16 to 1 to outn, code k on tap 16 - k |
| hll_clamp | blocks/hll_clamp.sp | one switch per output to vmid |
| hll_core | blocks/hll_core.sp | string, both banks and clamps, with estimated wire loads, and the taps t5 to t13 brought out |
| hll_bbm | blocks/hll_bbm.sp | break-before-make driver: off at once, on after a poly-resistor delay, opened by keep low |
| hll_boot | blocks/hll_boot.sp | bootstrapped gate driver of one mid-tap switch |
| hll_analog | blocks/hll_analog.sp | hll_core, 33 hll_bbm and 18 hll_boot |
| hll_ctrl | rtl/hll_ctrl.sv | reset bridge, code register, one-hot decode before 16 flops, power-down and wake-up sequencing, ready, clamp interlock |
| hairlineladder | blocks/hairlineladder.sp | hll_analog, the synthesised hll_ctrl, the refresh pulse and the foot switch buffer |
| hll_load | benches/hll_load.sp | the next stage per output: a bootstrapped 8 um sampling switch with its own hll_boot, and 300 fF of cap_mim_m3_1 |

### Switches

Each switch is a transmission gate of nfet_01v8_lvt and pfet_01v8, sized for the voltage of the tap it touches rather than copied across the bank. Near vrefl the nfet carries the current and the pfet is kept at 0.5 um, near vrefh the reverse. On the taps between about 0.7 and 1.25 V neither device has gate drive at 1.62 V, so the nfet of every switch on taps t5 to t13, in both banks, has a bootstrapped gate that sits about 0.9 vdda above its tap. With a drive that does not fall with the tap voltage, 8 um gives the same on-resistance on every such tap, and the pfet beside it stays at 0.5 um. The N bank is sized for its own taps, so code 0 reaches vrefh through a wide pfet and code 15 reaches tap 1 through a wide nfet. The widths (in um, l = 0.15 um) and the on-resistance of the selected switch from the ron bench (signoff sim, schematic) are listed below and plotted in doc/plots/taper.png.

| Code | P tap (V) | P nfet | P pfet | P on-resistance, tt / ss_cold (ohm) | N tap (V) | N nfet | N pfet | N on-resistance, tt / ss_cold (ohm) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.4 | 12 | 0.5 | 80 / 88 | 1.4 | 0.5 | 48 | 111 / 133 |
| 1 | 0.4625 | 10 | 0.5 | 102 / 121 | 1.337 | 0.5 | 40 | 153 / 196 |
| 2 | 0.525 | 10 | 0.5 | 110 / 143 | 1.275 | 0.5 | 48 | 147 / 210 |
| 3 | 0.5875 | 12 | 0.5 | 102 / 143 | 1.212 | 8 boot | 0.5 | 107 / 107 |
| 4 | 0.65 | 16 | 0.5 | 86 / 154 | 1.15 | 8 boot | 0.5 | 107 / 107 |
| 5 | 0.7125 | 8 boot | 0.5 | 105 / 103 | 1.087 | 8 boot | 0.5 | 107 / 106 |
| 6 | 0.775 | 8 boot | 0.5 | 105 / 103 | 1.025 | 8 boot | 0.5 | 107 / 106 |
| 7 | 0.8375 | 8 boot | 0.5 | 106 / 104 | 0.9625 | 8 boot | 0.5 | 106 / 105 |
| 8 | 0.9 | 8 boot | 0.5 | 106 / 105 | 0.9 | 8 boot | 0.5 | 106 / 105 |
| 9 | 0.9625 | 8 boot | 0.5 | 106 / 105 | 0.8375 | 8 boot | 0.5 | 106 / 104 |
| 10 | 1.025 | 8 boot | 0.5 | 107 / 106 | 0.775 | 8 boot | 0.5 | 105 / 103 |
| 11 | 1.087 | 8 boot | 0.5 | 107 / 106 | 0.7125 | 8 boot | 0.5 | 105 / 103 |
| 12 | 1.15 | 8 boot | 0.5 | 107 / 107 | 0.65 | 16 | 0.5 | 86 / 154 |
| 13 | 1.212 | 8 boot | 0.5 | 107 / 107 | 0.5875 | 12 | 0.5 | 102 / 143 |
| 14 | 1.275 | 0.5 | 48 | 147 / 210 | 0.525 | 10 | 0.5 | 110 / 143 |
| 15 | 1.337 | 0.5 | 60 | 101 / 130 | 0.4625 | 14 | 0.5 | 74 / 90 |

The ron bench turns each bootstrapped switch on through its own hll_boot, so its figures hold at the drive that hll_boot reaches on a first turn-on. The capacitance on each output pin with every switch open, load excluded, is 141 fF at tt and 148 fF at ss_cold (outcap bench, signoff sim), against a 220 fF budget.

### Bootstrapped gate

hll_boot holds a 12 x 12 um cap_mim_m3_1 of about 295 fF, ten times the load of the gate node it drives. While its switch is off, the bottom plate sits on vss and a pfet_01v8_hvt charges the top plate to vdda. When en rises, an nfet pulls the gate of the pass pfet down to the bottom plate, the pass pfet joins the top plate to the switch gate, and the gate lifts the bottom plate onto the tap through an nfet_01v8_lvt, so the switch gate rides about 0.9 vdda above its tap. When en falls, a pfet pulls the pass gate to vdda at once, the bottom plate returns to vss and a cascoded pair takes the switch gate to vss with no device above vdda. Both pfets that touch the boosted node have their n-well on it, so no junction is forward-biased (stress bench).

Leakage would drain a held boost, so every bootstrapped switch is reopened and reclosed at every updating edge. A pulse made from clk by three kit cells (clkdlybuf4s25_1, clkinv_1, nand2_4) takes keep low from each rising edge for about 0.15 ns at ff_hot to 0.57 ns at ss_cold, and ends before the select flops switch. hll_bbm's input is the NAND of sel and keep, so the selected bootstrapped switch opens at once and closes again after the driver's delay, with its capacitor recharged. The drivers of plain switches have keep tied to vdda. Because hll_boot adds its own turn-on delay, the drivers of bootstrapped switches use a 12 um delay resistor instead of 32 um, which keeps at least 100 ps of dead time (bbm bench) and the clock-to-switch delay within 1.45 ns.

### Control logic

The control logic is synthesised by Yosys to sky130_fd_sc_hd (flow/synth.tcl) and written as a SPICE netlist of kit cells by tools/netlist_spice.py, with a clkbuf_8 as the root of the clock, so every transistor bench runs the real gates. The 16 select flops are dfrtp_4. pd reaches the reset pin of one flop only, the first of the two that synchronise its release. That flop's output resets the second, whose output is the one internal reset of every other flop, so a pd pulse resets all of them or none (doc/failures/runt-pd-ss-cold.rst). The string turns on at the 2nd rising edge after release, the clamps open and the first code reaches the banks at the 3rd, and ready rises at the 8th. The clamp driver's input is the clamp flop AND no sel high, so a short pd pulse can never close a clamp on a selected tap.

### Layout

![hll_core layout](doc/plots/layout.png)

hll_core (the string, both switch banks and the clamps) is drawn by layout/hll_core.py, a KLayout script run by `make layout` with `$PYTHON_EXE`, which writes build/gds/hll_core.gds; doc/plots/layout.png is drawn from it by tools/layout_plot.py. The 16 units and two end dummies stand in one row, each drawn at its schematic size, with current upward in every unit and each tap a first-metal line in the gap after its unit. The P bank is the row above the string with code c beside tap c, and the N bank is the same row turned 180 degrees about the string's centre, so outp and outn at the same code see the same wiring, turned. Each row holds a substrate-tie strip, the nfets, the output bus, the pfets in an n-well with its tie strip, and the gate lines out to the row's outer edge. The clamp is the last column of each row. The matching choices are in doc/design_review.rst. signoff/hll_core.toml runs the kit's DRC (KLayout on one thread, and Magic) and LVS on it, and every bench that holds the core simulates it as Magic extracts it, with wiring capacitance and no wire resistance.

### Netlists

hll_string, both banks, hll_clamp, hll_bbm, hll_boot and hll_load are SPICE subcircuits written by hand, with diffusion areas and perimeters from tools/mos_geometry.py. hll_core, hll_analog, hairlineladder and the noise and stress benches are regular netlists typed out by tools/netlists.py, which a test compares with the committed files. The plots in doc/plots/ come from tools/plots.py.

## Verification

The benches are plain ngspice decks in benches/, run by `signoff` at tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), with 30 fixed-seed mismatch samples of levels at tt. Signals and clocks reach the macro through sky130_fd_sc_hd__buf_2 cells, the references through 20 ohm (vmid through 200 ohm), and each output drives one hll_load. tools/stimulus.py writes the input waveforms, and tools/sampling.py reads the output at the sampling instant of the next stage as the benches' post script. Each load switch must be fully on at every read: its gate-to-input voltage must be within 7 % of the clock swing of its on level, the time-weighted median of the upper half of that trace. wake reads the output at the sampling instant of the period in which ready rises and of the period that holds release + 40 ns.

| Bench | Runs | Prints |
|---|---|---|
| settle | full-scale steps both ways, steps from code 0 to codes 8 to 14 and from code 15 to codes 1 to 7, 3 periods each; the step back to code 0 or 15 between them is held one period and not measured, since the full-scale step into the same end is measured | err_mv, err3_mv, errp_mv, errn_mv, up_mv, down_mv, t_on_ns (the slower of a plain and a bootstrapped switch, to 90 % of its final drive), drive_top_v |
| levels | codes 0 to 15 up, one period each, each read at its first sampling instant, one LSB after the code below, as the ADC reads it (code 0 is selected from the wake-up) | inl_mv, dnl_lsb |
| random | 64 fixed-seed random codes at 200 MS/s | p_mw, spread_mv |
| wake | release at 2.0, 2.5 and 4.0 ns after an edge with code 15, and at 2.5 ns with code 9, each case 10 periods from its release | err_mv, t_ready_ns |
| pd | power-down entered from code 15, clocks stopped, currents averaged over 100 ns from 100 ns after the last edge, with a 1 ns step ceiling | i_na, ireg_na |
| hold | code 9 held for 20 periods with both clocks running | drift_mv, drive_v |
| noise | .noise at code 8 on hll_analog and both loads, after an operating-point check, repeated with the forcing resistors ten times lower and higher | vn_uv |
| ron | selected switch at every code, both banks of hll_core with every tap forced from outside and the string's foot open, each bootstrapped switch through its hll_boot | ron_end_ohm, ron_mid_ohm |
| bbm | one driver into a bank switch's gate, and a driver of a bootstrapped switch with its hll_boot | dead_ps, dead_boost_ps, leak33_na |
| outcap | every switch open, small signal on each output | cap_ff |
| stress | steps from code 0 to 13 and from code 15 to 3, full-scale steps both ways, 3 periods each | vmax_steady_v, junction_fwd_v, vpeak_v, t_over_ps |

The other long benches run their transient with a 100 ps step ceiling, and all of them with the KLU solver, which gave the same figures as the default solver on levels at tt and settle at ss_cold and took about 20 % less time.

In the noise deck each bootstrapped gate that is on is set through 100 Mohm from a source at its input plus vdd, because a bootstrap capacitor holds no charge at an operating point, and the check compares each such gate with its own source (doc/failures/noise-forcing-leakage.rst).

stress judges every MOSFET of the 18 hll_boot drivers and of both banks, which tools/stress.py finds by flattening the macro's netlist. At every read instant from the edge that first connects a code, vmax_steady_v is the largest |Vgs|, |Vgd| or |Vds|, with |Vgb| counted only while the channel is off (Vgs and Vgd both below a fixed 0.3 V in the sense of the device's type). junction_fwd_v is the largest forward bias of a source or drain junction, 0 when all are reverse-biased. Both are rounded to 1 mV, about what ngspice's default tolerance resolves, so the microvolts across the source junction of a pfet that is still recharging a bootstrap capacitor at the read instant do not count. At ff_hot vmax_steady_v is vdda itself, 1.98 V, across the off devices of hll_boot. vpeak_v and t_over_ps (the longest time one terminal pair spends above 1.98 V) cover the whole transient after release.

Three planted faults run in every `signoff run`, each a patch applied to a copy of the project (tests/faults/). Two are in circuits: the boost capacitor's bottom plate drawn onto vss, which the ron_mid row catches, and one string unit 12.3 um long for 20.3 um, which the function row (levels.dnl_lsb, 0.175 LSB) catches. The layout script draws each unit at its schematic size, so the fault rebuilds the layout and reaches the extracted core (doc/failures/string-fault-behind-layout.rst). A unit only 15 % short moves dnl_lsb by 0.065 LSB, under the row's 0.1 LSB, because the differential step averages one unit of each bank's tap pair. The third is in the layout, in signoff/hll_core.toml: the low dummy's bottom head drawn like every other unit's, reaching left to a tap line that is not there, so the dummy is no longer shorted, which LVS refuses.

The crossings of the specification's ranges and the mismatch runs of settle and hold are recorded in doc/crossings.rst.

## Documents

The datasheet is doc/datasheet.rst. doc/design_review.rst holds the review of the plan, each case with the run or test that covers it, doc/crossings.rst the runs outside CI, and doc/failures/ a short note on each design failure met so far, with its cause and fix.
