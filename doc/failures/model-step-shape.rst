Model steps fitted from the full-scale steps and one pole
========================================================

The model took one time constant for a rising and one for a falling pin from the full-scale steps, fitted from each pin's 50 % and 90 % crossings, and one delay for every code. At ss_cold a full-scale step settles with about 0.17 ns, while the step from 0 to 14 leaves 5.0e-3 of its 867 mV on outp 3.0 ns after the edge and the step from 15 to 2 leaves 4.9e-3 of 813 mV on outn; the steps into the bootstrapped codes start about 0.1 to 0.2 ns later than the full-scale steps. The comparison with the macro read only at 4.0 ns, where all of this has died, so the model passed (design review, DR18).

A first step run entered every code from code 0 and from code 15 and fitted one pole to each pin's tail, between 5 % and 0.5 % of its step. On that run itself, with each step's own fit, the model still missed by up to 0.81 mV at 3.0 ns (step 0 to 8, scratch analysis of the step run at ss_cold): on the steps from 0 into codes 6 to 11 the p pin overshoots by up to 0.9 % and comes back with a slower second pole, which one pole cannot follow.

The shape is now two poles per code, direction and pin, r(t) = a exp(-(t - t0)/tau1) + (1 - a) exp(-(t - t0)/tau2), fitted by least squares over the tail with each point weighted by its inverse size, so that the part near 3.0 ns counts as much as the start. The first such fit left both amplitudes free and, for the full-scale step, chose a negative fast term whose curve never rose back to the old level, so that the pin had no instant to leave it; the fit now keeps only shapes that reach the old level after the edge. On the same step run at ss_cold every step is then followed within 0.09 mV at 3.0 ns.
