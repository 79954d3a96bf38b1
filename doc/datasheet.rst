hairlineladder datasheet
========================

hairlineladder is a 4-bit differential resistor-string DAC hard macro on SKY130 for the internal DAC of a two-step subranging ADC. A 16-unit poly string between vrefh and vrefl is tapped by one transmission gate per code on each output, so code k gives a differential level of (k - 8) x 125 mV at the nominal references. The switches on taps t3 to t13 (0.59 to 1.21 V) have bootstrapped nfet gates, so their on-resistance stays near 105 ohm at every corner of supply and temperature. The level is read by the next stage at its sampling instant, 4.0 ns after the updating edge. Offset and gain error are absorbed by the ADC and are not specified.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz update clock. The code is registered on the rising edge (the updating edge).
   * - pd
     - input
     - Power-down, active high. Asserts asynchronously and must be at least one clock period wide. Must be high at power-up. Must be released 2.0 to 4.0 ns after a rising clk edge.
   * - code3 to code0
     - input
     - Offset binary. Must change at least 1.0 ns after the rising edge and be stable 1.0 ns before the next.
   * - ready
     - output
     - Low in power-down, high from the 8th rising edge after the release of pd.
   * - outp, outn
     - output
     - DAC outputs, each loaded by one sampling switch and 300 fF.
   * - vrefh, vrefl
     - input
     - String references, 1.4 V and 0.4 V.
   * - vmid
     - input
     - 0.9 V, used only by the power-down clamps.
   * - vdda
     - supply
     - Driver and clamp-gate supply, 1.62 to 1.98 V.
   * - vddd
     - supply
     - Logic supply, same range and level as vdda.
   * - vss
     - supply
     - Ground and substrate.

Operation
---------

After pd is released, two flops synchronise it. The string turns on at the 2nd rising edge, the clamps open and the first code reaches the switches at the 3rd, and ready rises at the 8th, which leaves five periods for the output to settle before ready. Every switch driver turns its switch off at once and on only after a delay of at least 100 ps, so the old switch is open before the new one closes, and the clamps are break-before-make against the banks in the same way. The clamp can close only while no select line is high.

Every bootstrapped switch is reopened and reclosed at every updating edge, whether its code changes or not, so that its boost capacitor is recharged every period. The output moves between sampling instants as a result, which the ADC does not see.

While pd is high every flop is reset, the string's foot switch is open, every bank switch is open, every boosted gate sits at vss and both outputs are tied to vmid. pd must be at least one clock period wide and high at power-up. pd reaches the flops through one internal reset, so a shorter pulse resets every flop or none, and the clamp interlock keeps it from shorting a selected tap to vmid. In the runt review run at ss_cold, a 0.1 ns pulse reset no flop and pulses of 0.2 to 1.0 ns reset every flop. After a 0.2 ns pulse ready rose at the 7th rising edge after the release instead of the 8th, which leaves the output four periods to settle instead of five.

Performance
-----------

The figures at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) are in the results table of the README, from ngspice with the core drawn and extracted (wiring capacitance, no wire resistance) and the other blocks on their schematics, beside the same rows on the schematic. The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis. Every transistor row of the specification that is built is met at the three corners, and the short benches meet their rows at the crossings of the supply, temperature and passive ranges (doc/crossings.rst).

Layout
------

.. image:: plots/layout.png

The drawn core (hll_core: string, both switch banks, clamps) is 21,613 um2 in its bounding box (hll_core.area_um2 in signoff run of signoff/hll_core.toml). The string's 16 units and two dummies stand in one row; the P bank is the row above it and the N bank the same row turned 180 degrees below it, so outp and outn see the same wiring at the same code. The drivers, hll_boot and the control logic are not drawn yet.

Plots
-----

The plots are drawn by tools/plots.py (make plots) from the run folders of the clean-clone CI run of commit e033be2. The noise spectra come from a later run of the noise bench alone, once its deck wrote the spectrum, which gave the same vn_uv as the CI run at every corner. Settling and hold are read at the sampling nodes (sp - sn), and the wake-up at the pins (outp - outn).

.. image:: plots/taper.png

.. image:: plots/levels.png

.. image:: plots/settle.png

.. image:: plots/wake.png

.. image:: plots/noise.png

.. image:: plots/hold.png
