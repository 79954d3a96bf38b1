Wake measurement passed a cut waveform
======================================

The wake measurement took the end of the file as the end of a release window when no later power-down followed. A waveform cut 30 ns after release then reported ready as late with exit status 0, and one cut 45 ns after release took its settled level from an edge only 1.5 ns past release + 40 ns, giving 0.146 mV where the true error was 0.236 mV. Both were found by the measurement's own tests (test_wake_cut_before_ready_fails and test_wake_cut_before_power_down_fails).

Every release window must now end with pd asserted again, and the settled level is taken only when the last two held periods before it agree within 0.02 mV, as settle requires. Otherwise the measurement fails.
