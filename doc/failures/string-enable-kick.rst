Code changes kicked the string
==============================

In the first whole-macro settle runs a held code read differently in its 3rd period than in its 2nd, by 0.013 mV at tt and 0.026 mV at ss_cold at the 4.0 ns read instant. The difference began 2.5 ns after the edge, when the code inputs change for the next step, and decayed over a few nanoseconds. At ss_cold it exceeded the 0.02 mV that the measurement allows between held periods, so a full-scale step gave no figure, and at 3.0 ns the same happened at tt.

str_en left its flop (a dfrtp_1) and drove both the 300 fF gate of the string's foot switch and two decode gates whose other input is code3. Each change of code3 coupled through those gates onto the weakly driven str_en net, and the foot switch passed the kick to the whole string, with a recovery time set by the flop's output resistance and the foot switch's gate.

The foot switch is now driven by its own sky130_fd_sc_hd__buf_4 in the top netlist, so the decode gates no longer share its gate net. The same settle bench then gives at most 0.001 mV between the 2nd and 3rd held periods of every code at ss_cold, and a full-scale step is within 0.025 mV of its final level at 4.0 ns there.
