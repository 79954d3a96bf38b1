Model missed switch changes during its delay
============================================

The model first waited delay_ns inside the process that follows the switch state, and read the state again at the end of the wait. A change that came during the wait was taken only at its end, so a pd pulse 0.5 ns after an updating edge sent the outputs to the clamp 0.5 ns after pd instead of delay_ns, and an unknown input seen during the wait turned the outputs to NaN late. A parameter file with one name twice and another missing also passed its count.

Each change of the switch state now starts its own delayed move with the state it was set to, and an unknown input cancels every move still on its way. On the synthesised netlist the short states between two flops' outputs then reached the outputs, among them a select line still high after the string had turned off, which gave NaN for 0.1 ns. A pin on a string that is off now holds its level, as the real pin would for that long, and only the clamp on a selected tap gives NaN. The parameter file is read name by name, and a name given twice or not known stops the run.
