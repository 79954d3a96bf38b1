Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case by hand from the kit's model cards and Liberty, and the plan was fixed before the first circuit. A second reading of the plan added the cases R1 to R3. The last column names the run or test that covers each case and what it gave. Figures are from the schematic, with estimated wire loads, unless a row says otherwise. The table of the first round describes the first circuit, and the second round below the bootstrapped one that replaced it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - One bank cell sized for taps 0 to 15 and reused for the N side puts each N switch on the mirror tap. Code 0 then reaches 1.4 V through a switch sized for 0.46 V and settles with a time constant near 1.9 ns.
     - breaks settling at every corner
     - Two bank cells, hll_bank_p on taps 0 to 15 and hll_bank_n on taps 1 to 16, each switch sized for the tap it touches.
     - The ron bench prints the selected switch's on-resistance at all 16 codes for both banks (rows ron_end and ron_mid). The end codes give at most 111, 133 and 94 ohm at tt, ss_cold and ff_hot, and the other codes at most 221, 5995 and 166 ohm. settle prints outp and outn errors apart (errp_mv, errn_mv) and both directions (up_mv, down_mv). The mid-rail switches at ss_cold stay open in signoff/pending (doc/failures/mid-rail-dead-zone.rst).
   * - DR2
     - Reading the pins at the 50 % crossing of the load's gate catches the switch part-way off, and a sampling clock placed by the PWL drifts against the clk pin by 0.15 to 0.5 ns.
     - mis-measures settling, linearity, the model and the main function
     - The updating edge is the clk pin's 50 % crossing and the read instant 4.0 ns later, while the load switch is fully on. Each figure is the worse of the pins and the sampling nodes. The measurement fails if a load gate has moved before the read.
     - The measurement's tests move a load gate 50 ps before the read (must fail) and 50 ps after it (must pass), in every period and in one period alone.
   * - DR3
     - From the slow Liberty the clock-to-switch path takes 1.40 to 1.55 ns against 1.3 ns, and a Yosys netlist without a clock tree would hide the root buffer.
     - breaks settling at ss_cold
     - A budget of 1.45 ns, a settling time constant of at most 0.24 ns at ss_cold, and a clock root buffer in the transistor netlist of the logic, now the one clkbuf_16 of the routed layout.
     - settle prints t_on_ns beside err_mv (row switch_on, at most 1.45 ns), 0.863 ns at tt and 1.312 ns at ss_cold. The review run of settle at ss, 1.62 V, 85 C with res and cap high gives 1.259 ns and full-scale steps within 0.011 mV at 4.0 ns, but steps into mid codes are far off (0 to 9 by 117 mV, 15 to 1 by 1.5 mV), so that corner stays open with the settle row. The logic is now routed by the stock OpenROAD flow and the transistor benches run the routed netlist, with one clkbuf_16 as the clock root and no port buffers on sel (doc/failures/flow-clock-tree.rst). In the clean-clone CI run of b40a60e (core extracted, routed logic) settle at ss_cold reads 0.780 ns from the clk pin to sel15 (t_sel_ns) and 1.402 ns to a bootstrapped switch's drive (t_on_ns), and the flow bench puts the latest rising select line 1.391 ns after the clk pin at the slow corner (the kit's ss_n40C_1v60 Liberty with a 5 % derate), 1.8 times the transistor figure, so the flow's 1.46 ns constraint on sel is the more pessimistic check and switch_on stays the binding one. The two nand2_8 of the refresh pulse load the clk pin and added about 0.09 ns to t_sel_ns (0.690 ns before them in a signoff sim run). The clock root and flop use 0.78 ns of their 1.05 ns share at ss_cold, which covers the driver edge's 9 ps over its 0.10 ns share (bbm bench, 109 ps). Each flow row was broken once in a copy: the stock two-level clock tree gave setup_slack_ns -0.16 ns, code's minimum input delay set to 0 with hold repair turned off gave hold_slack_ns -0.081 ns, and the router stopped after its first iteration left route_violations at 2.
   * - DR4
     - .noise solves a DC point with the clock still, so the flops may leave every sel low. Both outputs then float and the integral holds almost no kT/C noise, a false pass.
     - false pass of the noise row
     - The noise deck holds hll_core, the 33 drivers and both loads, with the drivers' inputs tied as the registered code-8 word. vn_uv is printed only after every gate is within 50 mV of its rail and outp - outn within 1 mV.
     - The review run noise_all_low, a copy of the deck with sel8 tied low, fails its operating-point check at tt (pen8 sits 1800 mV from its rail). Its integral would have read 65.5 uV against 120.4 uV for the real deck. The real deck reads 108.5 to 122.9 uV over the three corners. That is below sqrt(2kT/C), because the sampling pole of the 92 ohm load switch lies near 5 to 6 GHz and the 10 GHz band cuts part of the floor, so the figure is not expected to land just under the floor.
   * - DR5
     - pd released 0.1 ns after an edge puts ready at 40.9 ns at ss_cold, and the wake figure still passes.
     - breaks and mis-measures wake-up
     - pd is released 2.0 to 4.0 ns after a rising edge. wake releases at 2.0, 2.5 and 4.0 ns, prints t_ready_ns and gives no err_mv if ready comes later than 40 ns.
     - The wake bench (three release phases) gives t_ready_ns of 38.33 to 38.62 over the three corners. The Icarus testbench around the model (tb_macro, bench logic) releases pd at every phase from 2.0 to 4.0 ns in 0.1 ns steps and checks ready from the 8th edge, the clamp until the 3rd and the code's level from the 3rd sampling instant, on the RTL and on the synthesised netlist, with no failed check. The planted fault ready_early (ready from the 7th edge) gives 198 failed checks.
   * - DR6
     - An undriven pd raises ready through the usual reset code, and a 0.40 ns pd pulse can close the clamp on a selected tap.
     - risk, mis-measures the reset test
     - The clamp's driver input is the clamp flop AND no sel high. The first synchroniser flop loads the inverse of pd, so an undriven pd leaves the outputs unknown. The datasheet states the pd pulse width.
     - Icarus reset testbench: pd undriven for 100 ns, then code undriven for three cycles, both reported as unknown, and clean after a pd pulse, on the RTL and on the netlist with the kit's cell models. The reset test around the model (tb_macro_reset, bench logic) requires NaN on outp and outn and x on ready at every sampling instant of those cases, and counts every output that is unknown or NaN after the clean pulse (row logic_reset, 0 on both views). Icarus runt testbench: the clamp never rises while a sel is high. The review run runt puts a 0.40 ns pulse on pd with code 15 selected, after ready has risen. At tt every flop resets: ready is low 5 and 30 ns after the pulse (an earlier version of the run, before the foot switch buffer, saw it rise again 37.2 ns after the pulse), and vmid carries 0.19 uA on average 5 to 10 ns after the pulse, where a tap held against the clamp would draw about 1 mA. At ss_cold the pulse is too short for some flops: ready stays high while the differential output moves by 18.4 mV within 20 ns, and vmid carries no current, so the interlock holds but the ready rule does not. That case stays open in signoff/pending.
   * - DR7
     - With clk and the sampling clock running, the register's clock power is read as leakage, and a window that cuts a period adds about 100 nA of switch charge.
     - mis-measures power-down current
     - The pd bench stops both clocks once the macro is down and averages each source's current by magnitude from 100 ns after the last edge.
     - The review run pd_shift repeats the pd bench with its window half a period later. i_na moves from 0.5828 to 0.5819 nA at tt and from 17.7426 to 17.7430 nA at ff_hot, and ireg_na is 16.3 nA at ff_hot.
   * - DR8
     - About 51 transistor runs of about 1,700 devices and 12 us of transient put CI past 30 minutes.
     - risk to CI time
     - The final level is taken after 3 held periods, and every bench is kept short.
     - The run time of the whole CI is recorded in the README. The first whole `signoff run` of the configuration took 14.8 minutes on 8 cores. Once the model bench ran steps into every code and both transistor runs took a largest time step of 20 ps, it took 15.5 minutes a corner with its runs one after another, and the clean-clone CI run of 9eb6d0e took 30.4 minutes. The bench now runs its two step runs and the whole macro's run side by side, one ngspice each, and took 5.5 minutes at ss_cold (signoff sim, beside the review run model_full_scale_shape on the same 8 cores). The model's long record of 20,000 random codes a corner runs outside CI (make model-record). The comparison of every bench on the schematic left CI for the same reason (make schematic).
   * - R1
     - Settling is judged only at the end codes, where the switches are strongest, so a slow step into a mid code would pass.
     - mis-measures settling
     - settle steps from code 0 to every code 8 to 14 and from code 15 to every code 1 to 7 besides the two full-scale steps, and err_mv is the worst of all of them.
     - The settle bench, at every corner.
   * - R2
     - With both clamp switches stuck open, the outputs float near their last levels in power-down (about 1.3 V and 0.5 V after code 15). No current rises, and the wake-up settles from any start, so every row passes with a dead clamp.
     - a clamp fault goes unseen
     - The pd bench enters power-down from code 15 and prints i_na only if outp and outn are within 5 mV of vmid when the averaging window starts.
     - The pd bench, at every corner. In the review run pd_clamp_dead, with the clamp driver's input tied low in a copy of the macro, the outputs sit at 0.861 and 0.213 V when the window starts and the bench prints no i_na (run after taps t3 and t4 were bootstrapped, with the core extracted; the first run, on the schematic, gave 1.361 and 0.463 V).
   * - R3
     - With outp and outn crossed inside the core, INL from the line through the measured end levels and DNL against the measured mean step stay near zero, and every other figure compares the output with itself. The ADC would subtract with the wrong sign.
     - a polarity fault goes unseen
     - levels prints inl_mv and dnl_lsb only if the mean step of outp - outn is +100 to +130 mV a code.
     - The measurement's tests: a reversed staircase and gains of 2 and 0.5 must fail.

Second round: gate drive
------------------------

The first circuit missed at ss_cold because the mid-tap switches had no gate drive. The plan was changed to bootstrapped mid-tap gates and read again by a reviewer who had only the specification and the changed plan. DR9 and DR15 come from the first circuit's own runs. Figures named "signoff sim" come from runs of one bench at the named corners of signoff/hairlineladder.toml, and crossings from tests/cases/crossings/crossings.toml (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR9
     - At ss_cold a plain transmission gate on a tap near 0.9 V measures about 6 kohm, so a step from code 0 to 8 is 184 mV short at 4.0 ns. ss at 85 C and ff at 1.62 V and 85 C are weak at mid-rail too.
     - breaks settling and the function row at ss_cold and at the crossings
     - The nfet of every switch on taps t5 to t13 of both banks has a bootstrapped gate from hll_boot, and the pfet is kept at 0.5 um. Taps t3 and t4 were added once the core was drawn (Layout of the core, below). The load's sampling switch is bootstrapped too.
     - ron (signoff sim at tt, ss_cold, ff_hot): the bootstrapped switches measure 103 to 107 ohm at every corner, the end codes at most 111, 133 and 94 ohm, the other plain switches at most 147, 210 and 114 ohm. settle, with steps into every mid code, gives err_mv of 0.0025, 0.063 and 0.0021 mV. At the four crossings ron_mid is at most 210 ohm and settle at most 0.127 mV (ss, 1.62 V, 85 C, passives high).
   * - DR10
     - A bootstrapped load gate follows its input, so a rail check on it fails every step, and a boosted gate forced in the noise deck fails a rail check too.
     - rows 1, 2 and 7 give no figure
     - The measurement judges each load switch by its gate-to-input voltage. The noise deck compares each forced gate with its own source. The forcing resistors are 30 Mohm rather than 1 Tohm, because the boosted node leaks enough to hold a gate forced through 1 Tohm near vdda, and 100 Mohm stopped being enough once the recharge pfet was widened to 10 um (doc/failures/noise-forcing-leakage.rst).
     - Measurement tests: a load gate turning off 50 ps before the read fails, and a gate that tracks a 0.94 V step at constant drive passes with the known figure. The noise bench gives 126.7, 105.4 and 144.4 uV at tt, ss_cold and ff_hot, and moves by less than 1 % with the resistors ten times lower and higher. The review run noise_boost_vss, with the P bank's code-8 gate forced toward vss, fails its check (2059 mV from its source).
   * - DR11
     - With a boost capacitor of four times the gate node's load, charge sharing leaves only 1.05 V of drive at t13 and 1.62 V, so a 6 um switch reaches 460 ohm at ss, 1.62 V, 85 C.
     - breaks settling at ss, 85 C
     - The boost capacitor is a 12 x 12 um cap_mim_m3_1 (about 295 fF, ten times the gate node's load), and the bootstrapped nfets are sized from the drive reached at ss, 1.62 V, 85 C (8 um for 170 ohm there).
     - settle prints drive_top_v at the top bootstrapped tap t13: 1.586, 1.452 and 1.705 V at tt, ss_cold and ff_hot. hold at ss, 1.62 V, 85 C (crossings) keeps at least 1.215 V at every read instant, and ron at that corner is at most 205 ohm.
   * - DR12
     - Without steps into bootstrapped taps, no bench closes a bootstrapped switch, so the stress bench, t_on_ns and the worst gate-to-drain voltage never see hll_boot.
     - mis-measures stress and the clock-to-switch budget
     - settle keeps its steps into every mid code and reads t_on_ns on the slower of a plain switch and a bootstrapped one (the drive above its tap, since the tap sags during the step). stress steps from code 0 to 13 and from 15 to 3. wake adds a release with code 9.
     - settle (signoff sim): t_on_ns of 0.884, 1.369 and 0.710 ns at tt, ss_cold and ff_hot against 1.45 ns. To meet it at ss_cold the select flops are dfrtp_4 and the drivers of bootstrapped switches have a 12 um delay resistor, and the bbm bench shows at least 132 ps of dead time for them (row dead_time_boosted). wake with code 9 among its cases: 4.2e-6, 2.2e-5 and 4.7e-6 mV.
   * - DR13
     - A held code lets leakage drain the boost until the switch cannot settle the load's kick, and a keeper at vdda passes a hold rule while breaking the main function.
     - breaks the main function for held codes
     - Every bootstrapped switch is reopened and reclosed through its hll_bbm at each updating edge, so its capacitor is recharged every period. The keep pulse is made from clk by kit cells (clkdlybuf4s15_1, clkinv_2 and one nand2_8 per bank) and ends before the select lines rise, and hll_bbm's input is a NAND of sel and keep. hold counts the held edges at which a selected switch is not reopened or not recharged (row refresh, and refresh_low_supply at ff, 1.62 V, 85 C).
     - hold, code 9 for 20 periods: drift_mv of 3.9e-5, 4.1e-4 and 5.3e-5 mV at tt, ss_cold and ff_hot (CI run), 8.5e-4 mV at ss, 1.62 V, 85 C and 5.3e-4 mV at ff, 1.62 V, 85 C (crossings), with at least 1.01 V of drive at every read instant. Over 10 mismatch samples at tt the drift stays below 3.4e-4 mV.
   * - DR14
     - With the body on vss a rule on every terminal pair can never be met, while a charging pfet with its n-well on vdda is forward-biased and clamps the boost.
     - an unmeetable row, and a real hazard unchecked
     - Vgs, Vgd and Vds within 1.98 V at every read instant, gate to bulk only while the channel is off, every junction checked by sign. Both pfets of hll_boot that touch the boosted node have their n-well on it.
     - stress (signoff sim): vmax_steady_v of 1.800, 1.721 and 1.980 V at tt, ss_cold and ff_hot, where 1.980 V is vdda itself across the off devices of hll_boot, and junction_fwd_v of 0 at every corner, both to 1 mV. The transient peak is 2.045, 1.946 and 2.194 V, above 1.98 V for at most 10, 0 and 1598 ps.
   * - DR15
     - At ss_cold a 0.40 ns pd pulse resets some flops and not others, so ready stays high while the output moves.
     - breaks the defined wake-up state
     - pd reaches the reset pin of one flop alone, and the second synchroniser flop is the one reset of every other flop (doc/failures/runt-pd-ss-cold.rst). The datasheet states the least pd width.
     - The Icarus runt testbench applies pulses of 0.1 to 1.0 ns on the RTL and the synthesised netlist, and every one resets every flop. The review run runt on the whole macro at ss_cold applies the same pulses with code 15 selected: the 0.1 ns pulse resets no flop, and every pulse from 0.2 to 1.0 ns resets every flop, so no pulse leaves a mixed state. vmid carries at most 14 uA on average 5 to 10 ns after a pulse (21 uA in the repeat of the run after taps t3 and t4 were bootstrapped, with the core extracted, which gave the same flop states and ready edges), the outputs being pulled from the code-15 levels, where a tap held against the clamp would draw about 1 mA. After the 0.2 ns pulse ready comes back at the 7th rising edge instead of the 8th, because that pulse pulls the first synchroniser flop's output low without flipping the flop, so the internal reset is released one edge early. That pulse is five times shorter than the least pd width of the datasheet (one period), every flop is reset as this case requires, and ready at the 7th edge still leaves four periods for an output that is within 0.25 mV 4.0 ns after a full-scale step (row settle), so the case is closed by this analysis and stated in the datasheet.


Third round: the built circuit
------------------------------

The bootstrapped circuit was built, drawn and extracted, and a reviewer who had the specification, the plan and the project read its netlists, benches and model and ran nominal simulations of its own at ff_hot and at ff, 1.62 V, 85 C. DR16, DR17 and DR19 concern the circuit and its checks, DR18 and DR20 the model. Figures named "signoff sim" come from runs of one bench at one corner with the core extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR16
     - keep came from one nand2_4 into the 22 driver inputs. With code 9 held at ff_hot it bottomed at 0.63 V (0.46 V at ff, 1.62 V, 85 C), so no held bootstrapped switch was reopened and the boost decayed by leakage, and under mismatch at tt some switches half reopened and lost charge every period.
     - breaks the main function for long-held codes
     - keep is made by a clkdlybuf4s15_1 and a clkinv_2, and each bank has its own nand2_8 into its 11 driver inputs. No delay of the kit's cells both ended the pulse before a new select line at ss_cold and recharged the capacitor at ff_hot with the 5 um recharge pfet, so that pfet is now 10 um (doc/failures/refresh-pulse-runt.rst).
     - signoff sim of hold: keepp falls to -0.005, -0.007, 0.039 and 0.020 V at tt, ss_cold, ff_hot and ff, 1.62 V, 85 C, and refresh_missed is 0 at all four (runs hold_tt_f, hold_ss_cold_f, hold_ff_hot_f). At ss_cold the pulse ends 0.69 ns after the clk pin and the select line rises at 0.78 ns, and t_on_ns is 1.402 ns (settle_ss_cold_f). The planted fault refresh_one_nand puts the single nand2_4 back and misses all 20 held edges at ff_hot. In the clean-clone CI run of b40a60e refresh_missed is 0 at tt, ss_cold and ff_hot and at ff_hot with vdd at 1.62 V, with the fault caught, and over 10 mismatch samples at tt and at ff_hot no held edge misses its refresh (make mismatch, doc/crossings.rst).
   * - DR17
     - hold read only the level drift and the lowest drive over 20 periods, which a dead refresh does not move (0.0001 mV and 1.1 mV at ff_hot with no switch reopened).
     - a check that cannot fail
     - hold counts the held edges at which a selected bootstrapped switch is not reopened (en not below 10 % of vdda) or not recharged (top plate not back within 5 % of vdda as the switch starts to reclose), as row refresh at every corner and refresh_low_supply at ff, 1.62 V, 85 C, and reports droop_mv, the drive lost between two refreshes.
     - The measurement's tests in tests/test_sampling.py. On the circuit before the fix, hold at ff_hot gave refresh_missed 20 of 20 (run hold_ff_hot_built).
   * - DR18
     - The model took one time constant per direction from the full-scale steps (0.185 ns at ss_cold) and one delay for every code, and was compared with the macro only 4.0 ns after each updating edge, where every settling error has died. The slowest steps, from 0 into code 14 and from 15 into code 2, settle with about 0.25 ns at ss_cold and leave several millivolts 3.0 ns after the edge, which the model showed as a few microvolts.
     - a chip simulation with the model sees a DAC that settles faster than the silicon
     - The model bench drives steps into every code from code 0 and from code 15 through the routed logic and both banks (the plain end switches and the bootstrapped mid switches), and fits a delay and a two-pole shape to each step, pin and direction; the model moves each pin with the shape of its code and direction (doc/failures/model-step-shape.rst, model-step-timing.rst, model-replay-read-order.rst). The comparison with the macro also reads at 3.0 ns over a sequence that holds 0 to 14, 15 to 2 and steps into bootstrapped codes, as row model_settling (model.err3_mv, at most 1.0 mV, every corner).
     - signoff sim of model with the core extracted and a largest time step of 20 ps: err3_mv 0.012, 0.236 and 0.014 mV at tt, ss_cold and ff_hot, the worst at code 14 at ss_cold, where the step from 0 leaves 5428 ppm 3.0 ns after the edge. Two earlier versions of the step run, which drove the select lines apart from the logic, read 3.58 and 1.55 mV at ss_cold, both at code 14 (doc/failures/model-step-timing.rst). The review run model_full_scale_shape (tests/cases/review/, make review) gives every code the full-scale step's shape, as the model did before, and reads err3_mv 4.51 mV at ss_cold (signoff sim). The tests of the fit and of the model's equations are in tests/test_model_bench.py. The clean-clone CI run of 7e4491a gave the same err3_mv at all three corners, and err_mv 0.0049, 0.067 and 0.0059 mV.
   * - DR19
     - At each turn-on the top plate drops when the pass pfet joins it to the gate, the floating bottom plate and the pass gate follow it below vss, and 2.22 V stands across the release pfet at ff_hot. The recharge pfet's source junction, with its n-well on the top plate, is forward-biased whenever the top plate is below vdda.
     - reliability
     - Not fixed. Four changes were tried (doc/failures/boot-turn-on-undershoot.rst): the bottom plate held on vss until the gate rises, the gate node precharged from vdda, a wider recharge pfet with a weaker bottom-plate pull-down, and a well switch on the recharge pfet with a pull-up on the cascode's middle node. The best lowered the peak to 2.12 V and the forward bias to 0.18 V, met neither row, and the last broke stress_junction. The rows stress_peak (at most 2.05 V) and stress_junction_peak (at most 0.1 V) stand open in signoff/pending.
     - stress prints junction_peak_v and counts t_over_ps above 1.99 V per period and device. Before the refresh change, vpeak_v read 1.983, 1.936 and 2.221 V and junction_peak_v 0.241, 0.418 and 0.307 V at tt, ss_cold and ff_hot (signoff sim, runs stress_*_before).
   * - DR20
     - Row noise integrates from 1 kHz to 10 GHz, and the noise at the sampled node extends past 10 GHz, so the row reads 125.5 uV at tt, below what a sample holds. The model took that figure as its noise.
     - the model understates a specified quantity
     - The row keeps its band. The noise bench also integrates to 1 THz, where the integral stops growing, and prints vn_full_uv (row noise_full, beside the row); the model bench takes its noise_uv from the same integral. The datasheet gives both figures and why they differ, and why both stay below sqrt(2kT/C).
     - signoff sim of noise with the core extracted: vn_uv 125.48, 104.51 and 142.61 uV and vn_full_uv 144.4, 118.87 and 167.1 uV at tt, ss_cold and ff_hot; at tt the integral reads 143.9 uV to 300 GHz. The model bench's noise_uv is 144.39, 118.87 and 167.11 uV (signoff sim of model). The tests in tests/test_sampling.py fail a noise run whose 1 THz integral is missing or below the band's. The clean-clone CI run of 7e4491a gave the same figures, and make model-record on its parameters sampled an error of 144.1, 118.8 and 166.7 uV rms at tt, ss_cold and ff_hot with the model's noise on.

The planted fault short_string_unit (tests/faults/, the ninth string unit drawn 12.3 um long for 20.3 um) moves the model's parameters as well as the function row. The model bench run on a copy of the project with that patch applied and the layout drawn again (signoff sim of model at tt, the core extracted) gives these levels against the clean run, in mV:

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 6
     - 7
     - 8
     - 9
     - 10
     - 15
   * - Clean
     - -958.83
     - -838.97
     - -239.71
     - -119.85
     - 0
     - 119.85
     - 239.71
     - 838.97
   * - short_string_unit
     - -957.83
     - -835.08
     - -221.32
     - -98.564
     - 0
     - 98.564
     - 221.32
     - 835.08

Every code but 8 spans the short unit between its P tap and its N tap, so every differential level moves, by 21.3 mV at codes 7 and 9 and by 1.0 mV at code 0, where the whole string lies between the taps. The model's own rows stay met on the faulty copy (err_mv 0.0060 mV, err3_mv 0.013 mV), since the model follows the transistors it was fitted on; the fault is caught by row function. The model's rows are failed instead by the review run model_full_scale_shape (DR18).

The reviewer left one case to the designers: the dead time between a bootstrapped switch turning off and the clamp closing at power-down entry. The review run pd_boosted (tests/cases/review/pd_boosted.sp, make review) enters power-down from code 9, whose switches are bootstrapped in both banks, and takes a switch as off once its gate is within 0.3 V of its tap and the clamp as on once either of its devices has 0.3 V of gate drive from vmid. The clamp comes on 395 ps after both bootstrapped switches are off at ff_hot (signoff sim with the present refresh pulse and hll_boot; 387 ps before the refresh change, and then 533 ps at tt and 950 ps at ss_cold).

Fourth round: the bootstrap within the device limits
----------------------------------------------------

A reader of the stress run at ff_hot and of the plan for a new recharge path found DR21 to DR26. The nfet recharge path that DR21, DR22 and DR26 call for was built in five versions and not taken (doc/failures/boot-nfet-recharge.rst), so the recharge pfet of the third round stands and these cases stay open where the table says so. The turn-on of hll_boot was then changed without it (doc/failures/boot-turn-on-kicks.rst), which covers DR22 by another fix. Figures named "signoff sim" come from runs of one bench at one corner with the core extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR21
     - A recharge nfet whose gate is pumped to 2 vdda meets a top plate at the held drive at each refresh, 2.38 V from gate to source at ff_hot. After a long power-down with every node empty the first pumps overstress it, and a drive plate left high in power-down pulls an empty doubler node below vss.
     - breaks stress_peak and stress_junction_peak, and an unchecked wake case
     - Planned: a second recharge nfet gated by vdda, a doubler lift of about 0.6 vdda, drive plates low in power-down. Built in the versions of the failure note, with fill nfets that keep both doubler nodes within a threshold of vdda, and not taken, because no version kept switch_on within 1.45 ns at ss_cold. The stress and wake benches now start every boost capacitor at 0 V (benches/empty_boot.sp, written by tools/netlists.py).
     - Not covered: the circuit is not built. With empty capacitors the present hll_boot keeps stress_steady and stress_junction (signoff sim, 1.98, 1.80 and 1.724 V, 0 V forward at ff_hot, tt and ss_cold), and wake still meets its row.
   * - DR22
     - enb's falling edge kicks the cascode's middle node below vss, 2.10 V from gate to source at ff_hot, and with the bottom plate held that cascode became the worst pair.
     - breaks stress_peak at ff_hot
     - Planned: the middle node held at vdda by a small hvt pfet gated by enb with about 20 fF to vss. In the versions tried, 2 x 2 um let the node reach 2.06 V and a 3 x 3 um capacitor held it, but slowed the gate's pull-down enough to forward-bias the pass pfet's drain at turn-off.
     - Covered by another fix: about 8 fF on the middle node (xcstack) and no pull-up, since a pull-up gated by enb meets enb's undershoot of 87 mV at ff_hot. The bottom plate is fed from its tap by an nfet gated by en, and the gate's first rise comes from vdda, rather than the plate being held on vss (doc/failures/boot-turn-on-kicks.rst). stress at every corner: stress_peak 2.041, 1.895 and 1.866 V at ff_hot, tt and ss_cold (clean-clone CI run of 4503049), and 2.055 V at ff, 1.98 V, -40 C (`make boot-crossings`, not yet met), every junction on the bottom plate within 0.06 V (signoff sim), and the planted fault kick_cap_on_en is caught by stress_peak (2.185 V at ff_hot in the same run).
   * - DR23
     - keep ends before the selects move, so an outgoing switch recloses for about 50 ps next to the incoming one.
     - breaks the dead-time budget, adds a stress event
     - keep to end from a replica of the select flops.
     - The replica is not built. Row break_before_make counts an outgoing switch that recloses beside the incoming one as an overlap, and none does (DR29).
   * - DR24
     - t_on of 1.0 ns and a time constant of 0.22 ns still leave 0.56 mV at 3.0 ns, and 150 fF of pin capacitance is out of reach.
     - the 3.0 ns stretch would be missed with every budget met
     - Budget t_on + 0.23 ns + 8.85 tau within 3.0 ns, pin capacitance toward 170 fF, bootstrapped switches on the slowest steps.
     - Not yet covered: part of the 3.0 ns work.
   * - DR25
     - Running a command bench's simulations one after another took CI to 30.4 minutes, and new benches and configurations add to it.
     - breaks the 30-minute CI aim
     - The model's runs stay side by side, each new bench states its minutes, and one whole clean-clone .ci/run is timed at each landing.
     - The README names the clean-clone run, its time and its slowest bench.
   * - DR26
     - At every turn-off and refresh the pass pfet is still on when the cascode pulls the gate down, so about 100 fC of the top plate is drained.
     - wastes the refresh window and sets the turn-off stress
     - Planned: the pass device off before the pull-down starts. The versions tried released it from a local enable one inverter ahead of the pull-down, which cut the drain (lowest top plate at a turn-off 1.84 V at ff_hot, signoff sim) and met refresh at ff_hot, and were not taken for the reasons of DR21.
     - Not covered: whatever the pass device does, the top plate comes down to the drive level at each turn-off, 0.2 to 0.5 V below vdda, which forward-biases the recharge pfet, so DR26 does not decide stress_junction_peak (doc/failures/boot-turn-on-kicks.rst). stress prints the lowest top plate at a turn-off (row stress_top_turn_off): 1.650, 1.501 and 1.353 V at ff_hot, tt and ss_cold (clean-clone CI run of 4503049). refresh stays met.

Fifth round: the turn-on of the bootstrap
-----------------------------------------

A reader of the stress and settle runs of the changed turn-on found DR27.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR27
     - The front end in the benches' load took its bootstrap from hll_boot, so every change to the macro's drivers changed the load as well. With the precharge in it, the load's gate fell from 1.09 to 0.75 V above the output before the read instant, and settle could not be read at ss_cold.
     - makes the settling rows judge a different load after every driver change
     - The load keeps its own copy of the bootstrap as it was before the change (hll_load_boot in benches/hll_load.sp).
     - settle at ss_cold reads 0.1048 mV and switch_on 1.4123 ns with the changed hll_boot (clean-clone CI run of 4503049).

Sixth round: the kit cells as drawn
-----------------------------------

A reader of the whole macro with the kit's standard cells simulated as Magic extracts them found DR28 and DR29; a reader of the documents found DR30.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR28
     - Drawn kit cells delay the select lines 0.39 ns at ss_cold, so steps onto tap 14's pfet miss settle.
     - breaks row 1
     - Tap 14 bootstrapped, tap 2's nfet widened, extracted kit cells.
     - settle steps 0 to 14, 14 to 2.
   * - DR29
     - In the macro the new switch closed first, by up to 391 ps at ss_cold.
     - breaks break-before-make
     - dfrtp_1 select flops, clamps open at the 2nd edge, faster driver turn-off.
     - Row break_before_make in settle.
   * - DR30
     - Three datasheet statements claimed more than they held.
     - misleads users
     - Power-up junction bias, power-down clock current and the noise estimate restated.
     - None; documents only.

Layout of the core
------------------

hll_core is drawn by layout/hll_core.py. The choices that matching rests on:

* The 16 string units and the two end dummies stand in one row, every unit the same poly rectangle (14.8 x 20.3 um under the resistor marker) with the same heads, one row of contacts in each head 0.48 um from the body, and the same neighbours: a 3 um gap and a tap line on either side. The dummies are drawn exactly like the units and shorted on tap 0 and on vrefh, so the first and last units see the same surroundings as the middle ones.
* The current runs upward in every unit, not in a serpentine. Each tap is a 2 um first-metal line in the gap after its unit, joining the top head of that unit to the bottom head of the next, so every unit carries the same head, contact and line resistance, and no unit differs from its neighbours by the direction of its current or the side its tap leaves from.
* The P bank is a row above the string with code c beside tap c. The N bank is the same row turned 180 degrees about the centre of the string, with code c beside tap 16 - c. The string is point-symmetric about that centre, so outp at code c and outn at code c reach their taps through the same wiring, turned, and their output buses, gate lines and clamps are drawn alike. The switch sizes still differ between the banks where their taps do.
* Each output bus runs between the nfets and the pfets of its row, and the drain strips of both devices reach it directly. A tap line narrows to 0.6 um once it leaves the string, where it carries no current, so it crosses the bus with little overlap (doc/failures/core-output-wiring.rst).
* The clamps are the last column of each row, beside tap 16 in the P row and, turned, beside tap 0 in the N row. Their gates, vmid and vdda of the two rows are joined over the string in fourth metal.
* Each row has a substrate-tie strip along its nfets and an n-well-tie strip along its pfets, the row long, and the foot switch has a substrate tie on each side.

Metal resistance is not extracted (the kit's notes: extract capacitance only), so the extracted netlist holds the wiring capacitance and no wire resistance. The bus is 0.8 um of second metal, about 45 ohm from one end of the row to the other; a tap line over one unit's length is about 1.4 ohm, the same for every unit.

Extraction changed one choice of the circuit. The drawn wiring added about 99 fF to each output, and at ss, 1.62 V, 85 C with the passives high the steps into codes 3, 4, 12 and 13, which land on taps t3 and t4 through plain nfets, missed settle (0.301 mV, make crossings). The switches on t3 and t4 are now bootstrapped in both banks, which gives 0.108 mV there and takes 8 fF off each output (doc/failures/plain-switches-on-taps-3-and-4.rst). The architecture bootstraps at least t5 to t13, so this stays within it.
