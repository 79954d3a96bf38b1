Wake read while the load switch was closing
===========================================

The first whole-macro wake run at tt gave no figure. The measurement read the output at the very instant ready rose, about 0.5 ns after the 8th updating edge, when the load's sampling switch is still closing after its hold phase, and its check on the load gates rightly refused the reading. The same would happen to any reading at release + 40 ns that falls near an edge.

The next stage samples only at its read instants, 4.0 ns after each updating edge, so wake now reads each event (ready rising, and release + 40 ns) at the read instant of the period in which it falls, with the usual check on the load gates. A test puts the ready edge halfway up the load gate's closing edge and keeps the known answer.
