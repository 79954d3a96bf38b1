Load gate check tripped by overshoot
====================================

The first whole-macro settle run at tt gave no figure. The measurement judged the load switch fully on only within 2 % of the swing from the highest value of phi (and the lowest of phib) in the whole waveform. Clock feedthrough lifts phi to 1.884 V for a few picoseconds at each updating edge, so the settled high level of 1.800 V at every read instant looked like a gate that had started to move.

The rails of phi and phib are now the medians of their high and low samples, so a short overshoot does not move them. A test with an 80 mV spike at every clock edge keeps the known answer.
