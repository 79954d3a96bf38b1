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
 sel[15:0], clamp   -> 33 hll_bbm break-before-make drivers -> 32 bank switches and the clamps
```

## Results

Figures of the whole circuit in ngspice on the schematic (kit transistors with junction areas and estimated wire loads, no layout yet), from the `signoff run` of signoff/hairlineladder.toml. RESULTS_TABLE

The full list of rows not yet met, with their reasons and best figures, is signoff/pending, which CI prints.

## Getting started

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and the sky130A PDK in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the macro's main benches at the typical corner:

    make tt

Run the tests (the sampling-instant measurement, the netlist writer and the logic testbenches in Icarus):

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
| hll_ctrl | rtl/hll_ctrl.sv | code register, one-hot decode before 16 flops, power-down and wake-up sequencing, ready, clamp interlock |
| hairlineladder | blocks/hairlineladder.sp | hll_core, 33 hll_bbm and the synthesised hll_ctrl |
| hll_load | benches/hll_load.sp | the next stage per output: a 92 ohm sampling switch and 300 fF of cap_mim_m3_1 |

Each switch is a transmission gate of nfet_01v8_lvt and pfet_01v8, and each is sized for the voltage of the tap it touches rather than copied across the bank. Near vrefl the nfet carries the current and the pfet is kept at minimum width, near vrefh the reverse, and around mid-rail both devices share it. The N bank is sized for its own taps, so code 0 reaches vrefh through a wide pfet and code 15 reaches tap 1 through a wide nfet. The taper keeps the on-resistance between 75 and 221 ohm over all codes at tt while the capacitance on each output stays near 280 fF. The widths and the on-resistance at tt (ron bench) are plotted in doc/plots/taper.png and listed below, in um.

TAPER_TABLE

Below 1.62 V and -40 C the taper runs out of gate drive on the taps between about 0.85 and 1.05 V, where neither device of a switch conducts well (doc/failures/mid-rail-dead-zone.rst).

The control logic is synthesised by Yosys to sky130_fd_sc_hd (flow/synth.tcl) and written as a SPICE netlist of kit cells by tools/netlist_spice.py, with a clkbuf_8 as the root of the clock, so every transistor bench runs the real gates. pd resets every flop at once. After its release two flops synchronise it, the string turns on at the 2nd rising edge, the clamps open and the first code reaches the banks at the 3rd, and ready rises at the 8th. The clamp driver's input is the clamp flop AND no sel high, so a short pd pulse can never close a clamp on a selected tap.

Block netlists are SPICE subcircuits written by hand. Their diffusion areas and perimeters come from tools/mos_geometry.py, and the plots in doc/plots/ from tools/plots.py. The datasheet is doc/datasheet.rst.

## Verification

The benches are plain ngspice decks in benches/, run by `signoff` at tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), with 30 fixed-seed mismatch samples of levels at tt. Signals and clocks reach the macro through sky130_fd_sc_hd__buf_2 cells, the references through 20 ohm (vmid through 200 ohm), and each output drives one hll_load. tools/stimulus.py writes the input waveforms, and tools/sampling.py reads the output at the sampling instant of the next stage as the benches' post script.

| Bench | Runs | Prints | Run time at tt |
|---|---|---|---|
| settle | full-scale steps both ways, steps from code 0 to codes 8 to 14 and from code 15 to codes 1 to 7, 3 periods each | err_mv, err3_mv, errp_mv, errn_mv, up_mv, down_mv, t_on_ns | RUNTIME_settle |
| levels | codes 0 to 15 up, 2 periods each | inl_mv, dnl_lsb | RUNTIME_levels |
| random | 64 fixed-seed random codes at 200 MS/s | p_mw, spread_mv | RUNTIME_random |
| wake | release at 2.0, 2.5 and 4.0 ns after an edge, code 15 | err_mv, t_ready_ns | RUNTIME_wake |
| pd | power-down entered from code 15, clocks stopped | i_na, ireg_na | RUNTIME_pd |
| noise | .noise at code 8 on hll_core, the drivers and the loads, after an operating-point check | vn_uv | RUNTIME_noise |
| ron | selected switch at every code, both banks | ron_end_ohm, ron_mid_ohm | RUNTIME_ron |
| bbm | one driver into a bank switch's gate | dead_ps, leak33_na, t_on_ps | RUNTIME_bbm |

The run times are wall-clock times of `signoff sim` at tt with five other simulations sharing the machine. CI_TIME

The long benches run their transient with a 100 ps step ceiling. On the settle bench at tt this moved err_mv from 0.1076 to 0.1140 mV against a 10 ps ceiling, at 7.6 instead of 19 minutes.
