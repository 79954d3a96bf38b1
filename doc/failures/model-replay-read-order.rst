Model read one time step late
=============================

The replay driver (model/hairlineladder_replay.sv) wrote the outputs at the read instant from its own process, and the model updates its outputs every 10 ps from another process at the same instants. Icarus ran the read first, so every reading was the value of 10 ps earlier. At 4.0 ns after the edge that changed nothing visible; at 3.0 ns, 2 ns into a step with time constants of 0.1 to 0.5 ns, it is 2 to 10 % of what is left of the step. The model bench's test of a known two-pole shape read at 3.0 ns (tests/test_model_bench.py) found it: 0.857482 V against 0.857829 V. The replay now waits one delta cycle after the read instant, after the model's update, and the test reads the shape within 1 uV.
