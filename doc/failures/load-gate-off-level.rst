Load gate judged as never switching
===================================

The hold bench at ff, 1.62 V, 85 C gave no figure, because the measurement took the off level of each load gate as the median of the lower half of its gate-to-input trace. The load is off for only about 0.3 ns of each period and its gate does not reach 0 V in that time at low supply, so the lower half was mostly edge samples and its median sat 144 mV above the input, which the measurement reads as a gate that never switches.

The off level is now the lowest point of the trace. The on level, which decides whether a read is valid, is still the time-weighted median of the upper half. The same run then gives a held-level drift of 0.0002 mV and a lowest drive of 1.11 V.
