Mid-rail switches at the slow cold corner
=========================================

At ss_cold (1.62 V, -40 C) neither device of a transmission gate conducts usefully on taps between about 0.85 and 1.05 V. The nfet_01v8_lvt has 0.72 V of gate drive against a threshold raised by about 0.9 V of source-to-body bias, and the pfet_01v8 has its body on vdda. A 10 um switch there measures 14 to 116 kohm, and the worst selected switch in the ron bench is 6.0 kohm against the 250 ohm budget (code 7 of the P bank and code 9 of the N bank). Large steps into codes 6 to 10 therefore stall, and a step from code 0 to code 8 is still about 300 mV short 2.55 ns after switch-on in a core-only run with ideal gate steps.

Widening does not close the gap, because a subthreshold switch needs hundreds of micrometres and its capacitance then slows every other code, and a body tied to the tap still leaves 15 kohm um.

The nfet of every switch on taps t5 to t13 of both banks now has a bootstrapped gate from hll_boot, about 0.9 vdda above its tap at every corner (taps t3 and t4 joined them once the core was drawn: doc/failures/plain-switches-on-taps-3-and-4.rst). An 8 um nfet then measures 103 to 107 ohm at every one of those taps at tt, ss_cold and ff_hot (ron bench), and the steps into mid codes settle within 0.063 mV at ss_cold (settle bench).
