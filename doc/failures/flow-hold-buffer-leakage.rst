Register leakage of the flow's hold buffers
===========================================

The first routed netlist of hll_ctrl held two dlygate4sd3_1 cells that the flow's hold repair had put on the synchroniser's and the internal reset's paths. In the clean-clone CI run of d40a79f the pd bench read the register's leakage (pd_register) as 0.52 nA at tt, 16.7 nA at ff_hot and 37.3 nA at ss_cold, where the Yosys netlist before it had given 1.3 nA at ss_cold. In a pd run at ss_cold with buf_1 in place of the two delay cells it read 1.1 nA, so the kit's SPICE model of dlygate4sd3_1 draws about 18 nA a cell at ss, 1.62 V, -40 C. The same run showed the trapezoidal rule ringing by about 100 uA from step to step on vddd once the macro was still.

The flow now excludes the delay cells (dlygate, dlymetal and clkdlybuf), as synthesis already did, so hold repair uses plain buffers. The pd bench integrates with gear, which removes the ringing. pd_register then reads 1.17 nA at ss_cold (signoff sim).
