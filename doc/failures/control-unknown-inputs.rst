Control logic hid unknown inputs
================================

Two faults of hll_ctrl were caught by its reset testbench. With the first synchroniser flop loading a constant 1, an undriven pd was taken as a release and ready rose eight edges later. The select register, written as an if and else-if on the wake-up state, treated an unknown state as 0 in simulation and so showed known outputs that the gates would not give.

The first synchroniser flop now loads the inverse of pd, so an undriven pd keeps every output unknown until a clean pulse, and the select register uses a conditional operator so that an unknown propagates.
