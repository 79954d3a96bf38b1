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

 clk, pd, code[3:0] -> hll_ctrl (sky130_fd_sc_hd) -> sel[15:0], str_en, clamp, refresh, ready
 sel[15:0], clamp   -> 33 hll_bbm break-before-make drivers -> 32 bank switches and the clamps
```

## Results

Figures of the whole circuit in ngspice on the schematic (kit transistors with junction areas and estimated wire loads, no layout yet), from the `signoff run` of signoff/hairlineladder.toml made by `.ci/run` in a clean clone. The verdict of that run is SIGNOFF OPEN: every row it fails is listed in signoff/pending. The table gives each row's limit and its figure at each corner. A dash is a corner that the row does not cover.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| 1. settling, 4.0 ns | settle.err_mv | at most 0.25 mV | 0.122 | no figure | 0.0004 | open at ss_cold |
| settling, 3.0 ns (stretch) | settle.err3_mv | at most 0.25 mV | 1.34 | no figure | 0.030 | stretch |
| 2. noise (estimate) | noise.vn_uv | at most 200 uV rms | 120.4 | 108.5 | 122.9 | met |
| 3. wake-up | wake.err_mv | at most 0.25 mV | 9.3e-7 | 3.3e-6 | 1.2e-7 | met |
| 4. power-down current | pd.i_na | at most 500 nA | 0.58 | 0.67 | 17.7 | met |
| register leakage | pd.ireg_na | reported | 3.7 | 4.1 | 16.3 | reported |
| 5. INL, 30 mismatch samples | levels.inl_mv | at most 5 mV | 2.72 worst | - | - | met |
| 6. active power | random.p_mw | at most 2.6 mW | 1.99 | - | - | met |
| 7. model against transistors | model.err_mv | at most 0.3 mV | | | | not built |
| main function | random.spread_mv | at most 0.5 mV | 0.112 | - | - | met |
| levels in order | levels.dnl_lsb | at most 0.1 LSB | 0.00004 | 0.305 | 0.000003 | open at ss_cold |
| clock to switch | settle.t_on_ns | at most 1.45 ns | 0.863 | no figure (1.312 printed) | 0.715 | open at ss_cold |
| end switches | ron.ron_end_ohm | at most 170 ohm | 111 | 133 | 94 | met |
| mid switches | ron.ron_mid_ohm | at most 250 ohm | 220 | 5995 | 166 | open at ss_cold |
| dead time | bbm.dead_ps | at least 100 ps | 126 | 154 | 114 | met |
| driver leakage | bbm.leak33_na | at most 250 nA | 0.56 | 0.30 | 21.1 | met |
| logic bench, reset test, flow | logic.*, flow.* | | | | | not built |

settle gives no figure at ss_cold because its steps into mid codes do not settle within three periods there (a step from code 0 to code 8 is still 184 mV off at 4.0 ns), so the row's other figures at that corner are void too. The rows from clock to switch to driver leakage are the design's own budgets, judged beside the specification's rows.

The full list of rows not yet met, with their reasons and best figures, is signoff/pending, which CI prints.

## Getting started

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and the sky130A PDK in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the macro's main benches at the typical corner:

    make tt

Run the tests (the sampling-instant measurement, the device-voltage measurement, the netlist writer and the logic testbenches in Icarus):

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make review` repeats the design-review runs of doc/design_review.rst.

## Design

| Block | File | Contents |
|---|---|---|
| hll_string | blocks/hll_string.sp | 16 res_generic_po units of 66.4 ohm (14.8 x 20.3 um), a shorted dummy at each end, nfet foot switch to vrefl |
| hll_bank_p | blocks/hll_bank_p.sp | 16 switches from taps 0 to 15 to outp |
| hll_bank_n | blocks/hll_bank_n.sp | 16 switches from taps 16 to 1 to outn, code k on tap 16 - k |
| hll_clamp | blocks/hll_clamp.sp | one switch per output to vmid |
| hll_core | blocks/hll_core.sp | string, both banks and clamps, with estimated wire loads |
| hll_bbm | blocks/hll_bbm.sp | break-before-make driver: off at once, on after a poly-resistor delay |
| hll_ctrl | rtl/hll_ctrl.sv | code register, one-hot decode before 16 flops, reset bridge, power-down and wake-up sequencing, ready, clamp interlock, refresh pulse |
| hairlineladder | blocks/hairlineladder.sp | hll_core, 33 hll_bbm and the synthesised hll_ctrl |
| hll_load | benches/hll_load.sp | the next stage per output: a 92 ohm sampling switch and 300 fF of cap_mim_m3_1 |

Each switch is a transmission gate of nfet_01v8_lvt and pfet_01v8, and each is sized for the voltage of the tap it touches rather than copied across the bank. Near vrefl the nfet carries the current and the pfet is kept at minimum width, near vrefh the reverse, and around mid-rail both devices share it. The N bank is sized for its own taps, so code 0 reaches vrefh through a wide pfet and code 15 reaches tap 1 through a wide nfet. The taper keeps the on-resistance between 74 and 220 ohm over all codes at tt. The widths (in um, l = 0.15 um) and the on-resistance of the selected switch from the ron bench are listed below and plotted in doc/plots/taper.png.

| Code | P tap (V) | P nfet | P pfet | P on-resistance, tt / ss_cold (ohm) | N tap (V) | N nfet | N pfet | N on-resistance, tt / ss_cold (ohm) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.4 | 12 | 0.5 | 80 / 88 | 1.4 | 0.5 | 48 | 111 / 133 |
| 1 | 0.4625 | 6 | 0.5 | 177 / 215 | 1.337 | 0.5 | 30 | 203 / 262 |
| 2 | 0.525 | 6 | 0.5 | 192 / 255 | 1.275 | 0.5 | 36 | 196 / 280 |
| 3 | 0.5875 | 8 | 6 | 154 / 228 | 1.212 | 5 | 48 | 178 / 300 |
| 4 | 0.65 | 8 | 8 | 172 / 310 | 1.15 | 6 | 55 | 197 / 443 |
| 5 | 0.7125 | 14 | 0.5 | 112 / 245 | 1.087 | 6 | 91 | 161 / 608 |
| 6 | 0.775 | 14 | 0.5 | 132 / 508 | 1.025 | 24 | 48 | 220 / 3470 |
| 7 | 0.8375 | 16 | 0.5 | 148 / 1899 | 0.9625 | 16 | 96 | 189 / 5995 |
| 8 | 0.9 | 36 | 2 | 86 / 3850 | 0.9 | 36 | 2 | 86 / 3850 |
| 9 | 0.9625 | 16 | 96 | 189 / 5995 | 0.8375 | 16 | 0.5 | 148 / 1899 |
| 10 | 1.025 | 24 | 48 | 220 / 3470 | 0.775 | 14 | 0.5 | 132 / 508 |
| 11 | 1.087 | 6 | 91 | 161 / 608 | 0.7125 | 14 | 0.5 | 112 / 245 |
| 12 | 1.15 | 6 | 55 | 197 / 443 | 0.65 | 8 | 8 | 172 / 310 |
| 13 | 1.212 | 5 | 48 | 178 / 300 | 0.5875 | 8 | 6 | 154 / 228 |
| 14 | 1.275 | 0.5 | 36 | 196 / 280 | 0.525 | 6 | 0.5 | 192 / 255 |
| 15 | 1.337 | 6 | 72 | 84 / 108 | 0.4625 | 14 | 8 | 74 / 90 |

The capacitance on each output pin, load excluded, came to 276 fF (P) and 291 fF (N) at ss_cold in a core-only scratch run with all switches open, above the 220 fF budget. The full-scale steps keep their margin at every corner in the settle bench.

At 1.62 V and -40 C the taper runs out of gate drive on the taps between about 0.85 and 1.05 V, where neither device of a switch conducts well (doc/failures/mid-rail-dead-zone.rst).

The control logic is synthesised by Yosys to sky130_fd_sc_hd (flow/synth.tcl) and written as a SPICE netlist of kit cells by tools/netlist_spice.py, with a clkbuf_8 as the root of the clock, so every transistor bench runs the real gates. pd reaches the reset pin of one flop only, the first of the two that synchronise its release. That flop's output resets the second, whose output is the one internal reset of every other flop, so a pd pulse resets all of them or none (doc/failures/runt-pd-ss-cold.rst). The string turns on at the 2nd rising edge after release, the clamps open and the first code reaches the banks at the 3rd, and ready rises at the 8th. The clamp driver's input is the clamp flop AND no sel high, so a short pd pulse can never close a clamp on a selected tap. refresh is high from each rising clk edge until the select flops have switched: a flop that toggles at every rising edge, a falling-edge flop that copies it, and clk ANDed with their difference, with clk taken from the pin ahead of the clock root. It stays low in power-down and first pulses at the 3rd edge after release, the first that loads a code.

Block netlists are SPICE subcircuits written by hand, with their long regular groups of lines (wire loads, driver instances) typed out by short one-off scripts. Their diffusion areas and perimeters come from tools/mos_geometry.py, and the plots in doc/plots/ from tools/plots.py.

## Verification

The benches are plain ngspice decks in benches/, run by `signoff` at tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), with 30 fixed-seed mismatch samples of levels at tt. Signals and clocks reach the macro through sky130_fd_sc_hd__buf_2 cells, the references through 20 ohm (vmid through 200 ohm), and each output drives one hll_load. tools/stimulus.py writes the input waveforms, and tools/sampling.py reads the output at the sampling instant of the next stage as the benches' post script. The load switch must be fully on at every read, with both of its gates within 2 % of the clock's rails. wake reads the output at the sampling instant of the period in which ready rises and of the period that holds release + 40 ns.

| Bench | Runs | Prints | Run time at tt |
|---|---|---|---|
| settle | full-scale steps both ways, steps from code 0 to codes 8 to 14 and from code 15 to codes 1 to 7, 3 periods each | err_mv, err3_mv, errp_mv, errn_mv, up_mv, down_mv, t_on_ns | 10.1 min |
| levels | codes 0 to 15 up, 2 periods each | inl_mv, dnl_lsb | 1.7 min |
| random | 64 fixed-seed random codes at 200 MS/s | p_mw, spread_mv | 4.6 min |
| wake | release at 2.0, 2.5 and 4.0 ns after an edge, code 15 | err_mv, t_ready_ns | 3.5 min |
| pd | power-down entered from code 15, clocks stopped | i_na, ireg_na | 1.4 min |
| noise | .noise at code 8 on hll_core, the drivers and the loads, after an operating-point check | vn_uv | 3 s |
| ron | selected switch at every code, both banks | ron_end_ohm, ron_mid_ohm | 3 s |
| bbm | one driver into a bank switch's gate | dead_ps, leak33_na, t_on_ps | 3 s |
| stress | steps from code 0 to 13 and from code 15 to 3, full-scale steps both ways, 3 periods each | vmax_steady_v, junction_fwd_v, vpeak_v, t_over_ps | 1.8 min |

The run times are wall-clock times of `signoff sim` at tt, each with up to five other simulations sharing the machine, levels without its mismatch samples. The whole of `.ci/run` in a clean clone took 13.4 minutes on 8 cores, the 30 mismatch samples of levels and the three corners of every bench included.

The long benches run their transient with a 100 ps step ceiling. In runs of the settle bench at tt on an earlier netlist (before the foot switch had its own buffer), this moved err_mv from 0.1076 to 0.1140 mV against a 10 ps ceiling, at 7.6 instead of 19 minutes.

stress judges every MOSFET of the 18 hll_boot drivers and of both banks, which tools/stress.py finds by flattening the macro's netlist. At every read instant from the edge that first connects a code, vmax_steady_v is the largest |Vgs|, |Vgd| or |Vds|, with |Vgb| counted only while the channel is off (Vgs and Vgd both below a fixed 0.3 V in the sense of the device's type). junction_fwd_v is the largest forward bias of a source or drain junction, 0 when all are reverse-biased. Both are rounded to 1 mV, about what ngspice's default tolerance resolves, so the microvolts across the source junction of a pfet that is still recharging a bootstrap capacitor at the read instant do not count. vpeak_v and t_over_ps (the longest time one terminal pair spends above 1.98 V) cover the whole transient after release. The deck saves only the nets of the judged devices, and tools/netlists.py writes it from the same flattening, so benches/stress.sp must be written again whenever a block changes. A test compares it with its generator.

## Documents

The datasheet is doc/datasheet.rst. doc/design_review.rst holds the review of the plan, each case with the run or test that covers it, and doc/failures/ holds a short note on each design failure met so far, with its cause and fix.
