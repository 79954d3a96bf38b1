hairlineladder
==============

4-bit differential resistor-string DAC, SKY130 (sky130A, 1.8 V devices)

hairlineladder is the internal DAC of a two-step subranging ADC. It puts one of 16 differential levels on the ADC's subtractor, and the level must be the same at every sampling instant of the next stage, 4.0 ns after the updating clock edge, at 200 MS/s. A 16-unit poly string between vrefh (1.4 V) and vrefl (0.4 V) is tapped by one transmission gate per code on each output. Code k connects outp to tap k and outn to tap 16 - k, so the differential level is (k - 8) x 125 mV at the nominal references, from -1000 mV at code 0 to +875 mV at code 15. Offset and gain error are taken out by the ADC and are not specified.

Each switch is sized for the voltage of its own tap: wide nfets near vrefl, wide pfets near vrefh, and small switches across the middle, where the nfets of taps t3 to t14 have bootstrapped gates at about the tap plus 0.9 vdda. The on-resistance therefore stays flat over the taps at every corner with a fraction of the output capacitance that uniform switches would need.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - hll_core
     - String with its dummies and foot switch, both switch banks and the two clamps. Drawn (layout/hll_core.py).
   * - hll_bbm
     - Break-before-make driver of one switch, sel to en and enb. Schematic.
   * - hll_boot
     - Bootstrapped gate of one mid-tap nfet. Schematic.
   * - hll_ctrl
     - Code register with one-hot decode, power-down and wake-up sequencing, ready and the clamp interlock. Synthesisable SystemVerilog, placed and routed by the OpenROAD flow on sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - Update clock, 200 MHz. The code is registered on the rising edge (the updating edge).
   * - pd
     - input
     - Power-down, active high. Asserted asynchronously. Must be high at power-up.
   * - code3 to code0
     - input
     - Code, offset binary.
   * - ready
     - output
     - Low in power-down, high from the 8th rising clk edge after pd is released.
   * - outp, outn
     - output
     - DAC outputs, each to one sampling switch and its capacitor.
   * - vrefh, vrefl
     - input
     - String references from the chip's reference buffers.
   * - vmid
     - input
     - Midscale, used only by the power-down clamps.
   * - vdda
     - supply
     - Drivers, bootstrapped gates and clamp gates.
   * - vddd
     - supply
     - Control logic, same level as vdda.
   * - vss
     - supply
     - Ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdda, vddd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - vrefh
     -
     - 1.4
     -
     - V
   * - vrefl
     -
     - 0.4
     -
     - V
   * - vmid
     -
     - 0.9
     -
     - V
   * - Source resistance of vrefh and vrefl, as characterised
     -
     - 20
     -
     - ohm
   * - Source resistance of vmid, as characterised
     -
     - 200
     -
     - ohm
   * - Load per output, as characterised: bootstrapped nfet sampling switch (about 100 ohm at tt) and cap_mim_m3_1
     -
     - 300
     -
     - fF

The process corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - clk period
     - 5.0
     -
     - ns
   * - code change after a rising clk edge
     - 1.0
     -
     - ns
   * - code stable before the next rising clk edge
     - 1.0
     -
     - ns
   * - pd width
     - one clk period
     -
     -
   * - pd release after a rising clk edge (launched on the falling edge)
     - 2.0
     - 4.0
     - ns
   * - ready after pd release, 8th rising edge
     - 37.0
     - 40.0
     - ns
   * - sampling instant after the updating edge (clk pin, 50 %)
     - 4.0
     -
     - ns

The register loads the code on each rising edge, and the switch of the new code closes 0.9 to 1.9 ns later, depending on the corner (clock-to-switch delay, row switch_on, which asks 1.45 ns and is missed at ss_cold; Limitations). The output is within 0.25 mV of its final level 4.0 ns after the edge (row settle). The next stage may sample from that instant until the next rising edge.

The control logic is timed by the stock OpenROAD flow with the kit's ss_n40C_1v60 and ff_100C_1v95 Liberty and a 5 % derate on every delay (rows flow_setup and flow_hold). The code window above and the pd release window are its input constraints, and each select line must rise within 1.46 ns of the clk pin, which leaves 8.9 time constants of 0.24 ns before the sampling instant.

Operation
---------

Each updating edge opens the switch of the old code before the switch of the new code closes, by at least 42 ps at ss_cold, 49 ps at tt and 80 ps at ff_hot (row break_before_make, every change of switch in the settle bench, each gate timed at half vdda), and by at least 19 ps at every crossing of process, supply and temperature (doc/crossings.rst). Every driver turns its switch off at once, pulling en down and lifting enb straight from its input gate, and on only after a poly delay resistor, and the select lines rise and fall within about 50 ps of each other. The clamps open a period ahead of the first code after a wake-up and close behind the banks at power-down, and a clamp can close only while no select line is high. Every bootstrapped switch is reopened and reclosed at every updating edge, whether its code changes or not, so that its boost capacitor is recharged every period. The output therefore moves between sampling instants, which the ADC does not see.

Power-down and wake-up
----------------------

While pd is high every flop is reset, the string's foot switch is open, every bank switch is open, every boosted gate sits at vss and both outputs are tied to vmid. With clk stopped, the supply and reference current is then the leakage of the analog macro (row pd_current), and the register leaks as given in row pd_register. A clock left running in power-down draws switching current from vddd for the clock root, the flops and the refresh pulse.

pd is released through two synchroniser flops. The string turns on and the clamps open at the 2nd rising edge after the release, the registered code reaches the switches at the 3rd, and ready rises at the 8th. That leaves five periods for the output to settle before ready, and the output is within 0.25 mV of its settled level when ready rises (row wake). With pd released 2.0 to 4.0 ns after a rising edge, ready comes 37 to 40 ns after the release.

pd must be at least one clock period wide. It reaches the flops through one internal reset, so a shorter pulse resets every flop or none, and the clamp interlock keeps it from shorting a selected tap to vmid. In a review run at ss_cold a 0.1 ns pulse reset no flop and pulses of 0.2 to 1.0 ns reset every flop, and after the 0.2 ns pulse ready rose at the 7th rising edge after the release instead of the 8th.

Electrical characteristics
--------------------------

Every figure comes from ngspice with the drawn core extracted (wiring capacitance, no wire resistance), the kit's standard cells as Magic extracts them from the kit's layout, and the other blocks on their schematics with kit devices and junction areas, unless its source says otherwise. The noise figure is an estimate from .noise at code 8, since ngspice has no periodic noise analysis. INL is judged over 30 fixed-seed mismatch samples at tt. The rows below switch_on are the design's own budgets, judged beside the specification's rows. The table is written by tools/characteristics.py from the spec/values.csv of the clean-clone CI run of 0947f8f, which names it in its first line. The control logic in the transistor benches is the routed netlist of the stock OpenROAD flow with its extracted wiring capacitance. The logic rows come from Icarus, and the flow rows from OpenSTA on the routed layout. Rows switch_on and stress_junction_peak are missed and stand open (Limitations).

.. include:: characteristics.rst

settle and break_before_make are met at every corner of process, supply and temperature, and hold and stress_peak at the crossings where the bootstrap is weakest and most stressed (doc/crossings.rst). switch_on is missed at the low supply with slow or typical devices. The crossing and mismatch records of the other short benches in doc/crossings.rst were made before tap 14 was bootstrapped and the drivers changed, and are not repeated here.

Curves
------

The curves are drawn by tools/plots.py (make plots) from the run folders of the same signoff run.

.. image:: plots/levels.png

The 16 levels and their INL over the 30 mismatch samples and at the three corners.

.. image:: plots/settle.png

Settling into a mid code and across full scale at each corner, at the sampling node.

.. image:: plots/wake.png

Wake-up from the release of pd at each corner, with ready's rise.

.. image:: plots/noise.png

Output noise density at code 8, sampling switch closed.

Row noise integrates the differential output noise at the sampling nodes from 1 kHz to 10 GHz, the band of the specification. The noise bench integrates the same density to 1 THz as well and prints it as vn_full_uv (row noise_full, a stretch row beside it), where the integral has stopped growing: at tt it reads 143.9 uV to 300 GHz and 144.6 uV to 1 THz (signoff sim of noise at tt, the core extracted). The two differ because the sampled node's noise extends past 10 GHz: the load's sampling switch, about 100 ohm at tt, and the DAC's path into the 300 fF sampling capacitor put the noise's corner near 4 GHz, so about a quarter of the noise power lies above 10 GHz (125.5 against 144.4 uV at tt in the same run). A sampled value holds all of it, so the model's noise_uv is the 1 THz figure. Both stay below sqrt(2kT/C) of a 300 fF capacitor on each side (166 uV at 27 C) because the kit's noise model gives the lvt nfet in triode less noise than its on-resistance. A sampled value can carry up to sqrt(2kT/C), so these figures, and the model's noise_uv taken from them, are estimates on the low side.

.. image:: plots/hold.png

Level of code 9 held for 20 periods, at each sampling instant, against the first.

.. image:: plots/taper.png

Switch widths along the taps and the selected switch's on-resistance.

Real-number model
-----------------

model/hairlineladder_model.sv is a SystemVerilog model of the macro with its pins, for chip-level simulation in place of the transistors. It contains hll_ctrl itself, so the register, the sequencing and ready behave as the logic does, and it gives outp and outn as real voltages:

* When the select lines change at an updating edge to code k, each output leaves the level it is at after a delay and approaches the settled level of code k with the two-pole shape measured on the transistors,

  v(t) = target + (v(t0) - target) (a exp(-(t - t0)/tau1) + (1 - a) exp(-(t - t0)/tau2)),   t0 = edge + delay,

  where delay, tau1, tau2 and a belong to the pin, to code k and to the direction of the step (up into k from a lower code, which raises outp and lowers outn, or down from a higher code). Until t0 a pin goes on with its previous move.
* In power-down both outputs go to the clamped level, with the shape of the step into the end code in the pin's direction; the clamp's own settling is not measured.
* Each pin carries white noise, so the differential output has noise_uv rms at any instant.
* While pd, clk or code (code only while pd is low) is unknown at a clock edge, outp and outn are NaN and ready is x, until pd is driven high.

The parameters of one corner are a file of "name value" lines (level_p_k and level_n_k for k = 0 to 15, clamp_p, clamp_n, noise_uv, and delay_D_P_k, tau1_D_P_k, tau2_D_P_k and a_D_P_k for D = up or down and P = p or n), lines starting with # left out, given as +hll_params=FILE. +hll_seed=N sets the noise seed and +hll_noise=0 turns the noise off. The model bench (tools/model_bench.py, bench model of the signoff run) writes that file at each corner as params.txt in its run folder, from block runs of the transistors at that corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - level_p_k, level_n_k, clamp_p, clamp_n
     - Operating point of the extracted core with the references through 20 ohm, each code's switches on in turn, then the clamps on with the string off.
   * - delay, tau1, tau2, a of each code, direction and pin
     - Chains of steps through the routed logic, the drivers, the bootstrap cells, the extracted core and both loads that enter every code from code 0 and from code 15 (both full-scale steps, then 0, k, 15, k, 0 for k = 1 to 7 in one run and k = 8 to 14 in another), with the largest time step 20 ps, the delay taken from the updating edge at the clk pin. Each pin's step is fitted by least squares over its tail, from where it is 30 % of its step away from its final level to 4.1 ns after the clk pin, each point weighted by the inverse of its distance from the final level, and t0 is where the fitted curve leaves the old level. The old level is read at the previous period's last instant before the load opens, 0.8 ns before the edge, because the load's sampling switch closes at the edge and kicks each pin by up to 0.1 V. A step up into code 0 or down into code 15 exists only from the clamp, and takes the other direction's shape.
   * - the select lines' timing in those chains
     - The routed logic drives the select lines, the refresh pulse's cells load the clk pin and the string enable's buffer the logic's output, as in the macro, so each select line rises as far after the clk pin as in the macro; the bench prints the least and greatest of these delays (clock_to_select_min_ns, clock_to_select_max_ns).
   * - noise_uv
     - .noise at code 8 on the extracted core and both loads, integrated from 1 kHz to 1 THz, where the integral stops growing (below).

The same bench runs the whole macro in ngspice and the model in Icarus over one code sequence (both full-scale steps, every code one period after the code below it, then 15 to 2, 2 to 0, 0 to 14, 14 to 15, 15 to 6, 6 to 0, 0 to 8, 8 to 15, 15 to 11, 11 to 0, 0 to 9 and code 9 held for three periods), with the model's noise off. It prints err_mv, the largest difference of the differential level at the sampling instants at the pins and at the sampling nodes (row model), and err3_mv, the largest difference at the pins 3.0 ns after each updating edge, where a step into code 14 or 2 still has several millivolts to go at ss_cold (row model_settling). The model does not show mismatch, the kick of the refresh pulse or of the load's sampling switch, or the supply current.

To use it in Icarus::

   iverilog -g2012 -o sim.vvp model/hairlineladder_model.sv rtl/hll_ctrl.sv YOUR_BENCH.sv
   vvp sim.vvp +hll_params=build/signoff/hairlineladder/spec/model/tt/params.txt

model/hairlineladder_replay.sv plays a code list into the model with the benches' clock and power-down timing and writes the outputs at each sampling instant. `make model-record` uses it for a record of 20,000 random codes at each corner.

With the parameters of the model bench in the clean-clone CI run of 0947f8f, `make model-record` gave this record (seed 20261224, the model's noise on). The sampled error is the sampled level less the code's settled level, so its rms is the model's noise and its spread shows no settling left at the sampling instant.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise parameter (uV rms)
     - Sampled error rms (uV)
     - Largest error (uV)
     - Largest spread of one code (mV)
   * - tt
     - 144.4
     - 144.1
     - 593.3
     - 1.035
   * - ss_cold
     - 118.9
     - 118.7
     - 486.0
     - 0.859
   * - ff_hot
     - 167.1
     - 166.7
     - 688.7
     - 1.196

.. image:: plots/model_record.png

Layout
------

.. image:: plots/layout.png

The drawn core (hll_core: string, both switch banks, clamps) is 21,613 um2 in its bounding box (row area). The string's 16 units and two dummies stand in one row; the P bank is the row above it and the N bank the same row turned 180 degrees below it, so outp and outn see the same wiring at the same code. The drivers, hll_boot and the control logic are not drawn into the macro yet. The control logic is placed and routed on its own by the stock OpenROAD flow (flow/) in a block of 52.4 x 52.4 um (2,745 um2).

Limitations
-----------

The open items of the sign-off are listed in signoff/pending, which CI prints. The known limitations are these:

* The drivers, hll_boot and the control logic are not drawn into the macro.
* The clock-to-switch delay at ss_cold is 1.88 ns against the design's own budget of 1.45 ns (row switch_on, open). With the kit's standard cells as drawn the select line alone rises 1.14 ns after the clk pin, and each driver's turn-on waits out its delay resistor so that the old switch opens first. The output still settles within its rows at the sampling instant at every corner.
* At each turn-off of a bootstrapped switch the top plate of hll_boot's capacitor comes down to the drive level, below vdda, and the source junction of the recharge pfet, whose n-well is the top plate, is forward-biased by up to 0.25 V until the refresh has recharged it (row stress_junction_peak, open, clean-clone CI run of 0947f8f). At power-up, until the recharge pfet conducts, that junction alone charges the boost capacitor and is forward-biased further. An nfet recharge path that removes that junction was built in five versions and not taken, because none kept the clock-to-switch delay within 1.45 ns at ss_cold, and its doubler must stay up on a driver that is idle for a long time (doc/failures/boot-nfet-recharge.rst, doc/failures/boot-turn-on-kicks.rst).
* The model's step shapes are fitted on the nominal circuit at each corner: it shows no mismatch, neither the kick of the refresh pulse nor that of the load's sampling switch, and no supply current. Its noise is white on each pin at the 1 THz figure of the noise bench, with no spectrum of its own.
