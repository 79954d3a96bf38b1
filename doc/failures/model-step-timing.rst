Model steps driven apart from the logic
=======================================

The first two-pole step run drove the select lines itself: a piecewise-linear clock into buf_4 cells, one per line, so that every code could be entered from code 0 and from code 15 without the register. Its select lines rose 0.59 ns after the clk pin at ss_cold, where the routed logic raises them 0.78 ns after it, and with edges of 71 ps where the logic's are 122 to 146 ps. The macro run that the model is compared with drives the banks through the routed logic, so every fitted delay was about 0.2 ns short and model.err3_mv read 3.58 mV at code 14 (signoff sim of model at ss_cold, the core extracted). Matching the buf_4 lines' 50 % crossing to the logic's brought it to 1.55 mV, still at code 14: the slower edge of the logic's lines opens a bootstrapped switch later than its crossing says. A first logic-driven run without the refresh cells on the clock measured 0.64 to 0.66 ns from the clk pin to the lines, since the clock pin then carried a smaller load.

A second cause was the time step. The macro and step runs had a 100 ps largest step; at ss_cold, 3.0 ns after the step from 0 to 14, a run with 100 ps read 1.5 mV away from the same run with 20 ps, so the comparison at 3.0 ns measured the solver as much as the model.

Fix: the step run now drives the banks through the routed logic (build/logic/hll_ctrl.sp) with the refresh cells and the string wake buffer on the same lines as in the macro, and each step is taken from the code sequence that the register presents, the edges read at the clk pin; both the step run and the model bench's macro run use a largest step of 20 ps. With 100 ps in both runs and the logic-driven step run, model.err3_mv read 0.882 mV at ss_cold, and with 20 ps in both 0.236 mV (signoff sim of model at ss_cold, the core extracted).
